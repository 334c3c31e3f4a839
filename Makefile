PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := kahtra_fbr kahtra_rosc kahtra_tmux kahtra_clkgen kahtra_cp_stage
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/kahtra.toml
BENCH ?= halfcycle
CORNER ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlist sim test unit signoff clean

all: netlist

netlist: $(CELLS:%=build/%.spice) build/kahtra_counter.vvp

# xschem keeps its top cell as a comment unless top_is_subckt is set
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build -N $*.spice $<
	@test -s $@

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

unit:
	tclsh tests/run.tcl

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

build/kahtra_counter.vvp: rtl/kahtra_counter.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<
