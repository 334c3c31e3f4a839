# Kahtra

Kahtra is a fully integrated clocked AC-DC charge pump for IHP SG13G2. It is fed by an
electromagnetic or magnetostrictive vibration harvester (a sine of 0.55 to 0.7 V amplitude
behind 500 ohm) and charges the storage capacitor of a batteryless sensor chip at 1.0 V,
with no external capacitor. A cross-coupled CMOS bridge rectifies the harvester into a
rail that is not smoothed at the vibration frequency. A current-starved ring oscillator on
that rail clocks a four-stage cross-coupled charge pump at about 1.8 MHz with a 50 %
duty, far above the input frequency, so the pump draws its charge straight from the
rectified half-waves. A lockout stops the clock while the rail is too low for the output
voltage, where the reversible pump would carry the stored charge back into the rail.

```
 harvester  AC1 ──┐                                        TEST_EN  TCLK   VDD_T (1.2 V test domain)
 sine, 500R AC2 ──┤                                            │      │
            ┌─────┴─────┐ RAIL  ┌────────┐ OSC    ┌────────────┴──────┴─┐ CK  ┌───────────┐ CLK, CLKB ┌──────────────┐
            │ fbr       ├──┬───►│ rosc   ├───────►│ tmux                ├────►│ clkgen    ├──────────►│ 4 x cp_stage ├──┬─► VOUT
            │ + C_RAIL  │  │    └────────┘        │ mux, level shifter, │     │ non-overl.│           │ MIM flying C │  │
            └───────────┘  │    ┌──────────┐ RUN  │ CK held while RUN=0 │     └───────────┘           └──────────────┘  │
                           ├───►│ lockout  ├─────►│                     │                                               │
                           │    └────▲─────┘      └─────────┬───────────┘                                               │
                           │         └─────────────────────────────────────── VOUT ─────────────────────────────────────┘
                           └─ supplies rosc, lockout, the rail side of tmux, clkgen and the stages
                                                            └─► OSC_T ─► counter (SystemVerilog, VDD_T) ◄─ WIN, RST_N

 VOUT (store) ──► ldo: reference, error amplifier, buffered pMOS pass device, divider ──► VREG (0.90 V, sensor chip)
                   ▲
 EN (VIN domain) ──┘
```

## Results

Every figure below was made by the CI run `.ci/run` of this tree on a fresh clone with
an empty HOME on 2026-12-24, which runs `signoff run` on the seven configurations in
`signoff/`. Every leaf cell of the core is drawn, and every whole-circuit run
(`signoff/kahtra.toml`) simulates the six extracted netlists (capacitance only), as
the run's notes say ("Configured netlists"); the LDO is simulated from its schematic.
Each drawn cell's own row is on its extracted netlist alone. The model rows come from
the real-number model (`model/kahtra_model.sv`), fitted at each corner by the `model`
bench from runs of the same netlists. The six drawn cells' configurations end in
SIGNOFF PASS; `signoff/kahtra.toml` ends in SIGNOFF OPEN, with every row of the
specification met and the open own rows listed in `signoff/pending`: the lockout's
rows, its margin above the clock driver's start, a dead-clock level of `weak` at
slow_cold that follows from that margin, the LDO's off current and the run's wall
time. The run took 30 min 12 s wall and 177 CPU-minutes on 8 cores (`time`'s user
time; 174 summed over the run folders), within the 200 CPU-minutes that CI aims at
but 12 s over its 30 minutes (`signoff/pending`, run_budget). The
column "Schematic leaves" gives the CI run of the clock-chain work, where the bridge,
ring, lockout and mux were still simulated from their schematics with estimated wire
loads.

| Row | Limit | Corner | Figure | Schematic leaves | Bench | Status |
|---|---|---|---|---|---|---|
| iout_typ | at least 1.0 uA | tt | 1.58 uA | 1.54 | halfcycle | met |
| iout | at least 0.2 uA | every corner | 0.507 uA at slow_cold (1.58 tt, 4.27 fast_hot) | 0.558 (1.54, 4.08) | halfcycle | met |
| rail_peak | at least 0.40 V | slow_cold, 10 samples | 0.543 V worst (0.543 to 0.546) | 0.543 | halfcycle | met |
| osc_start | at most 0.30 V | slow_cold, 20 samples | 0.27 V worst (0.26 in some samples) | 0.26 | osc_start | met |
| osc_startup | at most 0.30 V | every corner | 0.27 V at slow_cold (0.18 tt, 0.16 fast_hot) | 0.26 (0.16, 0.15) | osc_start | met |
| pin | at most 10 uW | tt | 6.25 uW | 6.07 | halfcycle | met |
| leak | at most 20 nA | fast_hot | 7.77 nA | 7.77 | leak | met |
| cosim_count | at most 1 count | every corner | 0 at every corner | 0 | cosim | met |
| efficiency (stretch) | at least 15 % | tt | 25.3 % | 25.4 | halfcycle | met |
| iout_1v5 (stretch) | at least 1.0 uA | tt | 1.18 uA | 1.16 | halfcycle | met |
| model_iout | at least 0.2 uA | every corner | 0.547 uA at slow_cold (1.60 tt, 4.33 fast_hot) | 0.560 (1.56, 4.16) | model | met (model) |
| model_agree | at most 15 % | tt | 1.35 % | 1.71 | model | met |
| logic_bench | no failed check | RTL | 0 checks | 0 | logic | met |
| logic_reset | no unknown bit | RTL | 0 | 0 | logic | met |
| flow_violations | none | slow and fast Liberty | 0 | 0 | flow | met |
| flow_setup | at least 0 ns | slow and fast Liberty, 5 % derate | 3.95 ns | 3.95 | flow | met |
| flow_hold | at least 0 ns | slow and fast Liberty, 5 % derate | 0.11 ns | 0.11 | flow | met |

Own rows, beside the specification's:

| Row | Limit | Corner | Figure | Schematic leaves | Bench | Status |
|---|---|---|---|---|---|---|
| leak_samples | at most 20 nA | fast_hot, 10 samples | 8.48 nA worst (7.44 to 8.48) | 8.18 | leak | met |
| leak_balanced, leak_settled | no stage; at most 1 % | fast_hot | 0 stages; 0.0001 % | same | leak | met |
| reverse_share | at most 5 % | tt | 2.61 % | 2.67 | halfcycle | met |
| cosim_rail | 0.47 to 0.53 V | every corner | 0.485 to 0.514 V | 0.487 to 0.513 | cosim | met |
| cosim_count_slow | at most 1 count | slow_cold | 0 | 0 | cosim | met |
| model_iout_slow | at least 0.2 uA | slow_cold | 0.547 uA | 0.560 | model | met (model) |
| model_agree_slow | at most 15 % | slow_cold | 12.4 % | 3.57 | model | met |
| model_agree_fast | at most 15 % | fast_hot | 1.21 % | 1.79 | model | met |
| clock_duty | 45 to 55 % | every corner | 47.3 % at fast_hot (47.3 to 47.8) | 48.4 | clock_duty | met |
| weak | at least -20 nA | every corner, V_OUT 1.0 V | -4.95 nA at tt (-0.054 slow_cold, -2.43 fast_hot) | -4.90 (-0.52, -2.45) | weak | met |
| weak_1v5 | at least -20 nA | every corner, V_OUT 1.5 V | -3.86 nA at tt (-3.16 slow_cold, -3.40 fast_hot) | -4.19 (-3.18, -3.40) | weak | met |
| weak_drift, _1v5 | at most 1 nA | every corner, both outputs | 0.049 nA worst | 0.093 | weak | met |
| weak_toggles, _1v5 | at most 1 a level | every corner, both outputs | 1 | 1 | weak | met |
| weak_dead_clock, _1v5 | no level | every corner, both outputs | 1 level at slow_cold into 1.0 V, 0 elsewhere | 0 | weak | open (`signoff/pending`) |
| chain_start | at most 0.30 V | slow_cold, 20 samples | 0.27 V in every sample | 0.28 worst | osc_start | met |
| run_margin | at least 10 mV | slow_cold, 20 samples | 0.72 mV worst (4.41 nominal, 9.82 best) | -5.7 (26.0) | osc_start | open (`signoff/pending`) |
| lockout rows | N_OFF 4.0 to 4.3, 30 to 45 mV, 1 us and others | every corner | N_OFF 3.83 at tt and 3.95 at fast_hot at most, 38 to 96 mV; no figure at slow_cold | N_OFF 3.69 to 4.02 | lockout_dc, lockout | open (`signoff/pending`) |
| lockout_vout_draw | at most 2 nA | fast_hot | 1.64 nA | 1.64 | lockout_dc | met |
| lockout_rail_power | at most 0.05 uW | tt | 0.103 uW | 0.103 | lockout_dc | open |
| coldstart | at most 300 us | every corner | 163 us at slow_cold (61.4 tt, 18.0 fast_hot) | 161 | coldstart | met |
| ldo_vreg_low, _high | 0.81 to 0.99 V | every corner | 0.881 to 0.937 V | (new) | ldo_dc | met |
| ldo_vreg_low_samples, _high_samples | 0.81 to 0.99 V | tt, 10 samples | 0.857 to 0.934 V | (new) | ldo_dc | met |
| ldo_dropout | 0.81 to 0.99 V | slow_cold, V_IN 1.0 V, 10 uA | 0.927 V | (new) | ldo_dc | met |
| ldo_line, ldo_load | at most 10 mV each | every corner | 9.57 and 8.85 mV at fast_hot | (new) | ldo_dc | met |
| ldo_quiescent | at most 100 nA | every corner | 88.5 nA at fast_hot (46.7 tt, 33.9 slow_cold) | (new) | ldo_dc | met |
| ldo_off | at most 2 nA | fast_hot, 1.5 V | 2.23 nA | (new) | ldo_dc | open (`signoff/pending`) |
| ldo_phase_margin, ldo_gain_margin | at least 45 degrees, 10 dB | every corner, 0.1 and 10 uA, 1 and 10 nF | 60.9 degrees, 13.6 dB worst | (new) | ldo_loop | met |
| ldo_phase_margin_fast_load | at least 45 degrees | tt, 10 uA, 1 nF | 77.3 degrees | (new) | ldo_loop | met |
| ldo_undershoot, ldo_settling | at most 35 mV; 50 us to 1 % | every corner | 8.1 mV worst; within 1 % at once | (new) | ldo_step | met |
| ldo_startup | at most 5 % | every corner | 0.27 % worst | (new) | ldo_start | met |
| ldo_enable | 0.81 to 0.99 V | every corner | 0.888 to 0.945 V | (new) | ldo_start | met |
| ldo_reenable_low, _high | 0.81 to 0.99 V | every corner, EN low for 300 us, V_IN 1.0 and 1.5 V | 0.885 to 0.950 V | (new) | ldo_reenable | met |
| top_charge | at least 0 pC | every corner | 12.2 pC at slow_cold (38.8 tt, 105 fast_hot) | (new) | top_halfcycle | met |
| top_vreg_low, _high | 0.81 to 0.99 V | every corner | 0.886 to 0.894 V | (new) | top_halfcycle | met |
| stage_leak | at most 10 nA | every corner | 7.05 nA at fast_hot | 7.05 | stage_leak, the stage alone | met |
| clk_gap | above 0 ns | every corner | 1.4 ns at fast_hot | 1.4 | clkgen_gap, the driver with four stages | met |
| fbr_rail_peak | at least 0.40 V | slow_cold | 0.544 V | (new) | fbr_rail, the bridge alone | met |
| rosc_freq_slow | at least 0.2 MHz | slow_cold | 0.768 MHz | (new) | rosc_freq, the ring with the mux | met |
| tmux_pass_slow | at least 3 periods | slow_cold | 3 | (new) | tmux_pass, the mux alone | met |
| lockout_cell_draw | at most 2 nA | fast_hot | 1.64 nA | (new) | lockout_draw, the lockout alone | met |

The drawn cells are KLayout DRC clean and netgen LVS clean. The runs catch the eight
planted faults: the stage pMOS bulk on VSS (spec:leak), the missing n-well tap contact
(lvs of `kahtra_cp_stage`), the level shifter's input cut and the mux's TCLK input
tied to VSS in the schematic and the layout of `kahtra_tmux` (spec:cosim_count_slow),
the ring's bias rhigh ten times too long in the schematic and the layout of
`kahtra_rosc` (spec:model_iout_slow), the mux's RUN wired to the rail (spec:weak_fast),
the counter's window edge detector on the first synchroniser flop (spec:logic_bench),
and the LDO's buffer device XPD left out (spec:ldo_phase_margin_fast_load, -85 degrees
at tt). Under the RUN fault `weak` reads -64.3 nA at fast_hot, under the rhigh fault the
model's ring never reaches full swing at slow_cold and it delivers 0 uA, and under the
bulk fault the chain leaks 26 mA (CI run). The datasheet is `doc/datasheet.rst`, with its curves drawn by `make curves`,
`make sweep` and `make ldo-curves` and the absolute maximum ratings by `make overrange`.

| Curve | |
|---|---|
| ![half-cycle](doc/curve_halfcycle.png) | Rail and output current over the two half-cycles of the landed `halfcycle` deck at tt (extracted, `make curves` before the lead-in of this tree) |
| ![output against V_OUT](doc/curve_iout_vout.png) | Output current against V_OUT at three corners (model), with the transistor figures at tt (`make curves`) |
| ![output against harvester frequency](doc/curve_frequency.png) | Output current against the harvester's frequency, 10 Hz to 100 kHz, at tt (model, `make sweep`) |
| ![LDO ripple rejection](doc/curve_ldo_psrr.png) | The LDO's ripple rejection from V_IN to VREG at tt, 10 uA, 1 nF (schematic, `make ldo-curves`) |
| ![LDO load step](doc/curve_ldo_step.png) | VREG for a load step from 0.1 to 10 uA at tt, 1 nF (schematic, `make ldo-curves`) |

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `kahtra_fbr` | AC1 AC2 RAIL VSS | Cross-coupled CMOS full bridge and the 101 pF rail reservoir C_RAIL (twelve 75 x 75 um MIM devices) |
| `kahtra_rosc` | RAIL OSC VSS | Five-stage current-starved ring, starving current set by an rhigh resistor from RAIL; stage 5 unstarved for a 50 % duty |
| `kahtra_lockout` | RAIL VOUT RUN VSS | Reverse-pumping lockout: RUN falls when the rail drops below V_OUT/N_OFF, with N_OFF at most 4.3, and rises at least 30 mV higher; V_OUT/4 from four pMOS diodes with their own wells and a 1:3 MIM divider, compared with the rail by a two-stage comparator on the rail |
| `kahtra_tmux` | RAIL OSC RUN TEST_EN TCLK VDD_T CK OSC_T VSS | Clock mux on the rail (TEST_EN high selects TCLK), CK held low while RUN is low through a latch that is transparent while the selected clock is low, and level shifter from OSC to OSC_T |
| `kahtra_clkgen` | RAIL CK CLK CLKB VSS | Non-overlapping two-phase clock (NAND latch with parallel pMOS pull-ups, each NAND fed by the other, so that it switches from the ring's start) and tapered plate drivers |
| `kahtra_cp_stage` | IN OUT CLK CLKB VSS | Cross-coupled CMOS pump stage (nMOS 3.5 um, pMOS 8 um, L = 0.5 um) with two 4 pF MIM flying capacitors, pMOS well on OUT |
| `kahtra_core` | AC1 AC2 VOUT VSS VDD_T TEST_EN TCLK OSC_T | The six blocks wired, four stages in a chain (`spice/kahtra_core.spice`) |
| `kahtra_ldo` | VIN VREG EN VSS | Output LDO, 0.90 V from the store for the sensor chip: an rhigh beta-multiplier reference (`kahtra_ldo_ref`), an error amplifier with a buffered 5.5/0.5 um pMOS pass device (`kahtra_ldo_amp`) and a divider of seven pMOS diodes (`kahtra_ldo_fb`); EN in the VIN domain |
| `kahtra_top` | AC1 AC2 VOUT VREG EN VSS VDD_T TEST_EN TCLK OSC_T | The core and the LDO on one VOUT (`spice/kahtra_top.spice`) |
| `kahtra_counter` | clk rst_n win count[15:0] | Self-test counter of oscillator cycles in a tester window (`rtl/kahtra_counter.sv`) |

Leaf cells are xschem schematics under `xschem/`, netlisted into `build/` by `make`.
Every leaf cell is drawn by a Magic script under `layout/` with the kit's device
generators, and every whole-circuit bench simulates the six extracted netlists
(capacitance only). Each drawn cell has its own configuration in `signoff/` with one row
on the cell alone. Benches are plain ngspice decks under `bench/`.
The real-number model, its fit and the decks that the fit runs are under `model/`, and
the counter's testbenches are beside its RTL under `rtl/`.

| Layout | Size |
|---|---|
| ![kahtra_fbr](doc/kahtra_fbr.png) | `kahtra_fbr`, 83740 um², of which C_RAIL's twelve MIM devices take 67500 |
| ![kahtra_rosc](doc/kahtra_rosc.png) | `kahtra_rosc`, 3183 um², with the 2000 um rhigh as forty segments above the stages |
| ![kahtra_lockout](doc/kahtra_lockout.png) | `kahtra_lockout`, 4674 um², with the four 100 um divider diodes below the comparator |
| ![kahtra_tmux](doc/kahtra_tmux.png) | `kahtra_tmux`, 1689 um² |
| ![kahtra_clkgen](doc/kahtra_clkgen.png) | `kahtra_clkgen`, 4497 um² |
| ![kahtra_cp_stage](doc/kahtra_cp_stage.png) | `kahtra_cp_stage`, 8411 um² |

The pictures are drawn from the built GDS by `make plots` (`doc/render_layout.py`).

## Running

Sign-off needs the command `signoff`, which is installed on the project's machines
together with ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`.

On a fresh machine, the first command checks the tools and the kit, netlists the
schematics, draws the six layouts and runs the whole circuit (`halfcycle`) at the
typical corner, printing its figures; the second runs every test and the whole sign-off
over all corners, and prints `signoff/pending`:

    .ci/setup && make sim
    .ci/run

`make sim BENCH=leak CORNER=fast_hot` runs one other bench at one corner. `.ci/run`
calls `make test`, which netlists, draws the layouts, runs the tests of the project's own
measurement code (`tests/`), runs `signoff run` on the configuration of each drawn cell
and then on `signoff/kahtra.toml`, and prints the pending list. `make flow` runs the counter through the stock OpenROAD flow in `build/flow` and
prints its violations and worst setup and hold slack, and `make logic` runs the
counter's testbench and reset test in Icarus. `make curves` runs the model bench at the
three corners, the transistor runs at tt that the datasheet cites (the half-cycle, the
output sweep, the clock duty at each corner, the power by block and the n-well
estimate) and the model's sweeps, and draws the datasheet's curves with gnuplot (22
minutes wall on 8 cores beside a CI run, outside CI). `make sweep` fits the model at tt
through the `model` bench, runs it at harvester frequencies from 10 Hz to 100 kHz into
1.0 V at 0.6 V amplitude, writes the table to `build/sweep/iout_frequency.dat` and draws
`doc/curve_frequency.png` (outside CI). `make overrange` runs the whole circuit at
fast_hot with the harvester above its range, into 1.5 V and 1.0 V and into a bare
store, and prints the largest gate, gate-to-bulk and drain-source voltage of any
transistor (outside CI). `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges and writes its table into
`doc/design_notes.rst` (outside CI). `make ldo-curves` draws the LDO's ripple
rejection and load step at tt, and `make top-coldstart` starts `kahtra_top` from an
empty 100 pF store with the LDO on 1 nF and 0.2 uA at tt (both outside CI; the start
from empty runs over 30 minutes and has no recorded result yet).
`signoff sim signoff/kahtra.toml tmux_gate --corner tt --samples 0` runs the mux's
gating with its real load and RUN toggling at phases that do not line up with the
clock.
