PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LDO_PARTS := kahtra_ldo_ref kahtra_ldo_amp kahtra_ldo_fb
CELLS := kahtra_fbr kahtra_rosc kahtra_lockout kahtra_tmux kahtra_clkgen kahtra_cp_stage kahtra_ldo $(LDO_PARTS)
DRAWN := kahtra_cp_stage kahtra_clkgen kahtra_fbr kahtra_rosc kahtra_tmux kahtra_lockout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/kahtra.toml
CONFIGS := signoff/kahtra_cp_stage.toml signoff/kahtra_clkgen.toml signoff/kahtra_fbr.toml \
	signoff/kahtra_rosc.toml signoff/kahtra_tmux.toml signoff/kahtra_lockout.toml signoff/kahtra.toml
BENCH ?= halfcycle
CORNER ?= tt
PYTHON_EXE ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlist layout sim logic flow test unit signoff crossings plots curves sweep overrange ldo-curves top-coldstart clean

all: netlist layout

netlist: $(CELLS:%=build/%.spice) build/kahtra_counter.vvp

layout: $(DRAWN:%=build/layout/%.gds)

# xschem keeps its top cell as a comment unless top_is_subckt is set; the LDO's
# netlist holds its three parts, whose symbols lie beside it
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build -N $*.spice $<
	@test -s $@

build/kahtra_ldo.spice: $(LDO_PARTS:%=xschem/%.sch) $(LDO_PARTS:%=xschem/%.sym)

# magic writes rhigh without nSD and EXTBlock, which the kit's decks need
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_implants.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_implants.py $@
	@test -s $@

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

logic:
	tclsh bench/logic.tcl

unit:
	tclsh tests/run.tcl

# the counter through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/run.tcl

# every configuration runs even when one fails, and any failure fails the target
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: netlist layout unit signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

# once, outside CI: each block's shortest bench at the crossings of the ranges
crossings: netlist layout
	tclsh bench/crossings.tcl run

# layout pictures for the README, drawn from the built GDS
plots: layout
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) doc/render_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# datasheet curves, outside CI: the model bench at every corner, transistor runs at
# tt and the model's sweeps (about 6 minutes on 8 cores)
curves: netlist layout
	command -v gnuplot >/dev/null || apt-get install -y -qq gnuplot-nox
	tclsh doc/plots.tcl

# the model's harvester-frequency sweep at tt, outside CI: the model bench's fit,
# then the model from 10 Hz to 100 kHz (about 18 minutes)
sweep: netlist layout
	command -v gnuplot >/dev/null || apt-get install -y -qq gnuplot-nox
	tclsh doc/sweep.tcl

# the LDO's ripple rejection and load-step curves, outside CI (under a minute)
ldo-curves: netlist layout
	command -v gnuplot >/dev/null || apt-get install -y -qq gnuplot-nox
	tclsh doc/ldo_plots.tcl

# the core and the LDO from an empty store, outside CI (over 30 minutes at tt)
top-coldstart: netlist layout
	signoff sim $(CONFIG) top_coldstart --corner tt --samples 0

# absolute maximum ratings, outside CI: the whole circuit at fast_hot with the harvester
# above its range, into the clamp at 1.0 and 1.5 V and into a bare 100 pF store from empty
overrange: netlist layout
	for case in "amp=0.7,0.8,0.9,1.0 --at vout=1.5 -j 4" "amp=1.0 --at vout=1.0" \
			"amp=0.7,1.0 --at vout=0 --at rclamp=1e12 -j 2"; do \
		signoff sim $(CONFIG) overrange --corner fast_hot --samples 0 --at $$case > build/overrange.log \
			|| { cat build/overrange.log; exit 1; }; \
		grep "^overrange" build/overrange.log || exit 1; \
		cat build/signoff/kahtra.sim.overrange/spec/overrange/*/command.log | grep "^note"; \
	done

clean:
	rm -rf build

build/kahtra_counter.vvp: rtl/kahtra_counter.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<
