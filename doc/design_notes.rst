Design notes
============

Each design failure met while building the first cut, with its cause and its fix.
Figures name the run that made them; all are from the schematic netlists (no block is
drawn yet). "signoff sim" runs are ``signoff sim signoff/kahtra.toml BENCH --corner C
--samples 0``; "the full run" is ``signoff run signoff/kahtra.toml`` on the same tree.

Clock generator: a dead output driver
-------------------------------------

The first taper of ``kahtra_clkgen`` drew its last pMOS as one finger of 384 um. In
ngspice with the kit's PSP model the device gave almost no current, and the pump ran on a
clock that never reached the rail. Cause: a single finger that wide is outside the
geometry the model is fitted for. Fix: every wide device is split into fingers of at most
8 um (``ng``), so each finger stays within 10 um. ``tests/test_netlist_rules.tcl`` checks
every netlisted transistor for this rule, and for its as, ad, ps and pd.

Pump: the first stand-in ran weak
---------------------------------

The first bench of the pump drove CLK only and left CLKB undriven, so one flying
capacitor of each stage never pumped and the output current was about half. Cause: a
bench fault, not a circuit fault. Fix: every bench drives the pump through
``kahtra_clkgen``, which makes both phases.

Ring oscillator: a DC-started ring does not oscillate
-----------------------------------------------------

Started from a DC operating point at a fixed rail, the ring sits on its metastable point
and only numerical noise would start it. Cause: a ring has a valid DC solution with every
node at mid-rail. Fix: ``osc_start``, ``cosim`` and ``halfcycle`` start the ring from rest
with a rail that rises through 500 ohm with a real edge, as in the field; no bench uses
``.ic`` or ``uic``.

Ring oscillator: frequency spread
---------------------------------

The ring runs near 1.7 to 2 MHz at a 0.55 V rail at tt and near 1 MHz at ss and a
0.45 V rail in sandbox runs of ``kahtra_rosc`` alone (earlier runs, not kept); in
``cosim`` at a 0.5 V rail it gives 94 rising edges in the 65 us window at tt and 57 at
slow_cold, about 0.88 MHz (full run). The ratio of slow to typical,
about 0.5, is below the 0.6 that the first-cut budgets aim at. It costs output current at
slow_cold (0.62 uA there, against the 0.2 uA of the specification) but no row fails.
No fix in the first cut.

Rail dip over its budget at tt
------------------------------

``halfcycle`` at tt (signoff sim) gives rail_dip_v = 0.066 V near the rail's peak,
over the 50 mV that the first-cut budgets give for a 101 pF C_RAIL. At fast_hot it is
0.105 V and at slow_cold 0.047 V. No row of the specification bounds it; iout_typ is met
at tt with it. Cause: the clock generator's last inverters and the pump draw their charge
at each clock edge. No fix in the first cut; a larger C_RAIL costs area and a slower
last taper costs the non-overlap.

Leak: the balance rule and the lightly loaded stages
----------------------------------------------------

At rest at fast_hot, latched, the stages do not share V_OUT evenly: stages 1 and 2 hold
about 0.076 V each, stage 3 0.176 V and stage 4 0.666 V (``leak``, signoff sim). A stage
that holds less than 0.1 V is always within 0.1 V of balance by the difference of its
plates, so the rule as first written printed nothing in any state. Fix: a stage counts as
balanced when it holds more than 0.1 V between IN and OUT while its two top plates are
within 0.1 V of each other. With the nodesets removed, every stage holds 0.20 to 0.28 V
with its plates equal, the current is 190.7 nA, and the rule prints nothing, which
``tests/test_leak.tcl`` checks. Latched, the figure is 19.29 nA in both polarities,
against the 20 nA of the specification: met, with little margin.

Leak: the n-well fault is caught by a missing figure
----------------------------------------------------

With the stage pMOS bulk on VSS (``tests/faults/pmos_bulk_vss.patch``), the forward
junctions clamp every stage and ``leak`` reads 31 mA with all plates balanced, so the
bench prints no ileak_na and spec:leak fails as not measured. The fault is caught, but by
the balance rule rather than by the figure.

Osc_start: the first search never ended
---------------------------------------

The first bisection of ``osc_start`` kept its bounds as voltages and rounded the midpoint
back onto a bound, so at slow_cold it alternated between 0.26 V and 0.27 V without end.
Cause: the stop test compared a width of voltages after rounding. Fix: the search runs on
the integer grid index (10 to 40), tests 0.40 V and then 0.10 V, and stops when the two
bounds are adjacent. At slow_cold it took seven runs and printed vfull_v = 0.27 V
(signoff sim).

Cosim: every rising edge counted twice
--------------------------------------

The first ``cosim`` read 262 counts against 131 reference edges at tt. Cause: the
adc_bridge that feeds the counter had an unknown band between 0.3 and 0.7 of VDD_T, and
a rising input passing 0 to x to 1 is two posedges in Verilog. Fix: the bridge switches at
half of VDD_T with no band, as a CMOS gate does; the count then equals the reference.

Cosim: run time and the pump load
---------------------------------

The first ``cosim`` carried the four pump stages and took 226 s of CPU per run at tt,
against a budget of 1 min. The rail also sagged to 0.45 V through its 500 ohm because
the stages pumped into V_OUT. Fix: the stages are replaced by their load on each clock
phase (four 4 pF flying capacitors and their 200 fF bottom-plate parasitics), which is
what the ring, the mux and the clock generator see. The bench is still over budget (see
the run times below): about 600 time points per ring period are spent after each clock
edge while the clock generator's output settles, with reltol = 1e-4. A try at reltol =
1e-3 stopped with "timestep too small" on the rail at the window's closing edge, so the
tolerance stays.

Cosim: too few edges at slow_cold
---------------------------------

With a 45 us window the ring gave 39 reference edges at slow_cold (signoff sim), under
the 50 that the bench needs before it prints count_err. Fix: the window is 65 us, which
gave 57 edges at slow_cold in the full run.

Run times
---------

Wall time of each run in the full run ``signoff run signoff/kahtra.toml`` of 2026-12-22
on this machine (8 cores, up to 8 runs at once), read from the run folders' file times
(deck written to log or post script done); the CI log gives the check totals only (spec
562 s, faults 303 s, 866 s in all, 4126 CPU-seconds). With 8 runs sharing the cores a
run's wall time is near its CPU time. The budget is the architecture's CPU budget per
run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Per run
     - Budget per run
     - Status
   * - halfcycle
     - 14 (3 corners, vout 1.5 at tt, 10 samples at slow_cold)
     - 29 s slow_cold, 47 s tt, 92 s fast_hot; mean 36 s
     - 3 min
     - within
   * - osc_start (a search of seven runs)
     - 23 (3 corners, 20 samples at slow_cold)
     - 88 s slow_cold, 126 s tt, 277 s fast_hot; mean 100 s
     - 1 min
     - over: the ring is loaded by the clock generator and the four stages, as the
       bench table asks, and every level runs 100 us
   * - leak
     - 1, and 1 under the n-well fault
     - 1 s
     - 10 s
     - within
   * - cosim
     - 3, and 6 under the two cosim faults
     - 110 s slow_cold, 161 s tt, 247 s fast_hot
     - 1 min
     - over: see "Cosim: run time and the pump load"

Cosim: no margin at slow_cold
-----------------------------

``cosim`` at slow_cold gives count_err = 1 (full run: 56 counts against 57 reference
edges), at the limit of 1 count. The counter reads OSC_T, which lags OSC through the
test mux and the level shifter, so an OSC edge close to either end of the window can
reach the counter on the other side of it. At tt and
fast_hot the error is 0. The ±1 is the nature of the measurement, not a fault of the
counter; no fix.
