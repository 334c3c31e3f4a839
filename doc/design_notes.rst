Design notes
============

Each design failure met while building Kahtra, with its cause and its fix, in the order
met. Figures name the run that made them and whether they come from the schematic or
the extracted layout. "signoff sim" runs are ``signoff sim signoff/kahtra.toml BENCH
--corner C --samples 0`` on the tree of that section; "the full run" is ``signoff run``
on every configuration in ``signoff/``.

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

At rest at fast_hot, latched, the stages do not share V_OUT evenly. With the first-cut
stage, stages 1 and 2 held about 0.076 V each, stage 3 0.176 V and stage 4 0.666 V
(``leak``, signoff sim). A stage that holds less than 0.1 V is always within 0.1 V of
balance by the difference of its plates, so the rule as first written printed nothing in
any state. The first fix counted a stage as balanced when it held more than 0.1 V with its
plates within 0.1 V, which in turn fired on a correctly latched stage that holds 0.10 to
0.11 V. The rule is now relative: a stage that holds more than 0.1 V is balanced when its
plates end closer than half of what it holds. Without the latched start every stage holds
0.20 to 0.28 V with its plates equal, the current is 190.7 nA, and the bench prints
nothing, which ``tests/test_leak.tcl`` checks.

Leak: where Newton's method lands
---------------------------------

The first ``leak`` took one operating point per polarity from ``.nodeset`` values. A
resized stage, or one with inner nodes that get no nodeset, could land on the balanced
solution, and 20 operating points (10 samples in two polarities) all had to land
latched. Fix: ``.ic`` (without ``uic``) starts every stage latched and a transient with
nothing switching settles the chain, because the latched state is the stable one. The
first transient of 1 ms was too short for the narrowed stage: its current still moved by
3.8 % over the last 100 us, because the stages share V_OUT through currents of a few nA
on 4 pF plates. The transient is 10 ms, and the bench prints no figure when the current
moves by more than 1 % over its last 1 ms (0.00005 % at fast_hot, signoff sim).

Leak: margin on the stage switches
----------------------------------

The first-cut stage (nMOS 8 um, pMOS 16 um, both L = 0.5 um) leaked 19.29 nA at fast_hot
against the 20 nA limit. The switches run in weak inversion even at tt, because a
cross-coupled stage drives each gate from the opposite plate, which is only 0.1 to 0.3 V
beyond the switch's source while charge moves. The plates therefore do not settle within
a half period, and every cut in width costs output current, unlike the 10 ns settling
that the plan assumed. The attempts, all on the schematic with signoff sim (leak at
fast_hot; halfcycle at tt and slow_cold with the clock driver of the next section):

.. list-table::
   :header-rows: 1

   * - Stage switches (nMOS; pMOS)
     - leak, nA
     - iout tt, uA
     - iout slow_cold, uA
     - reverse share tt
   * - 8 um; 16 um, L = 0.5 um (first cut)
     - 19.29
     - 1.72
     - 0.62
     - 4.1 %
   * - 4 um, L = 0.2 um; 8 um, L = 0.2 um
     - 6.1
     - 1.32
     - 0.41
     - 24.5 % (first clock driver)
   * - 8 um, L = 0.13 um; 16 um, L = 0.5 um
     - 5.4
     - 1.25
     - not run
     - 16.8 %
   * - two 16 um nMOS in series, L = 0.5 um; 16 um
     - 23.2
     - not run
     - not run
     - not run
   * - 4 um; 8 um, L = 0.5 um
     - 9.7
     - 1.58
     - 0.57
     - 2.3 %
   * - 3 um; 8 um, L = 0.5 um
     - 7.3
     - 1.52
     - 0.54
     - 3.5 %
   * - 3.5 um; 8 um, L = 0.5 um (kept, two fingers each), schematic
     - 7.5
     - 1.52
     - not run
     - 3.7 %
   * - the same, drawn and extracted (CI run)
     - 7.51
     - 1.52
     - 0.54
     - 4.3 %

Short nMOS leak less at Vgs = 0 because of the reverse short-channel effect, but drive
less still. A stacked nMOS leaks more, because the pair acts as one longer device with a
lower threshold. The nMOS carries most of the latched current (halving it took the first
cut from 19.3 to 11.3 nA, halving the pMOS to 16.2 nA), while the pMOS sets the current
that flows back in the non-overlap gap, so the kept stage narrows both. Over 10
fixed-seed mismatch samples at fast_hot the kept stage leaks 7.41 to 7.98 nA (``signoff
sim ... leak --samples 10``).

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
and the first cut then replaced the stages by two ideal 16.8 pF capacitors, which never
draw the pump's charge at the edges. The stages are back in the bench. Fed as the first
cut fed it, from a 0.55 V source straight onto the rail with each AC pin on 500 ohm to
VSS, the rail sat at 0.44 V at fast_hot and 0.48 V at tt (signoff sim at the three
corners). Cause: with the AC pins held low the bridge's pMOS conduct from the forced
rail into the two 500 ohm resistors, 100 to 200 uA, which no tester connection makes.
Fix: the rail has no pin, so the bench supplies a fixed 0.53 V level across AC1 and AC2
behind 500 ohm and the bridge rectifies it. The rail then sits at 0.503 V at tt,
0.512 V at slow_cold and 0.485 V at fast_hot, held by the own row ``cosim_rail``
(0.47 to 0.53 V). One cosim run with the stages took 146 s at tt.

Cosim: the transient ran twice
------------------------------

The first deck with a top-level ``.meas`` for rail_mean_v ran its transient twice,
once from the ``.control`` block and once more after it, and the second run stopped
d_cosim ("This VVP simulation has already run and can not be reused"), so the run
printed no count. Fix: the mean is measured inside the ``.control`` block after
``run``.

Cosim: too few edges at slow_cold
---------------------------------

With a 45 us window the ring gave 39 reference edges at slow_cold (signoff sim), under
the 50 that the bench needs before it prints count_err. Fix: the window is 65 us, which
gave 57 edges at slow_cold in the full run.

Clock driver: the gap conducts back
-----------------------------------

In the first cut each NOR of the non-overlap latch took the far clock phase (CLK or
CLKB), so the gap spanned the NOR and the whole four-stage taper, about 9 ns at tt. In
the gap both plates of every stage sit low, and both pMOS conduct from V_OUT: about
40 uA for the length of the gap, 9 % of the delivered charge. A first repair took the
far phase two taper stages earlier (Y12 and Y22), which left a gap of 5.5 ns and still
18.6 % with the shorter stage switches then tried (signoff sim, halfcycle at tt). Fix:
each NOR takes the other NOR's output, so the gap is one NOR's delay plus the
difference of the two tapers, which are drawn as mirror images. On the extracted
driver with four extracted stages the gap is 2.60 ns at tt, 6.50 ns at slow_cold and
1.32 ns at fast_hot (``signoff/kahtra_clkgen.toml`` in the CI run), and the share of
charge returned at tt is 4.3 % with both blocks extracted (CI run).

C_RAIL and the kit's MIM rule
-----------------------------

C_RAIL was four cap_cmim of 130 x 130 um, over the 5,625 um² that the kit's deck allows
per MIM device (MIM.g), so the rectifier could not be drawn. Fix: twelve devices of
75 x 75 um, 101.4 pF in all against 101.5 pF before (area 1.5 fF/um² and edge
0.04 fF/um from the kit's model).

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges (``bench/crossings/corners.toml``): ss at 0 C with 0.55 V and
VDD_T 1.08 V (ss_cold_lowt); ff at 70 C with 0.55 V (ff_hot_low); ss at 0 C and
0.55 V with bcs passives (ss_bcs); ff at 70 C and 0.7 V with wcs passives (ff_wcs);
and sf and fs at 27 C and 0.6 V for each drawn cell's own bench. Every row is
judged at every crossing, so rows that the specification sets at one corner alone
(leak at fast_hot, rail_peak at slow_cold) show here at the others too. The table
below is written by the script from its run of 2026-12-23 on the tree with every leaf
cell drawn and extracted, failures included. Against the run before, on schematic
leaves with wire-load estimates, the output at ss_cold_lowt fell from 0.551 to
0.507 uA, the ring's start at ss_cold_lowt and ss_bcs rose from 0.26 to 0.27 V, and
``weak``'s worst level at ss_cold_lowt rose from -12.3 to -0.12 nA and at ss_bcs into
1.5 V from -15.0 to -0.33 nA. ``weak`` was run again at the four crossings after its
stopped levels were held for up to 100 us (design notes, "Weak: a slow phase swap
below the ring's start"), and its lines in the table are from that run; the 60 us hold
had read a drift of 12.7 nA at ss_cold_lowt. The LDO's ``ldo_dc`` was run at tt 0 C
and 70 C, ss 70 C and ff 0 C, the crossings that the locked corners do not pair.

.. crossings table, written by bench/crossings.tcl

.. list-table::
   :header-rows: 1

   * - Bench or row
     - Corner
     - Printed
   * - halfcycle
     - ss_cold_lowt
     - rail_peak_v 0.54435, rail_dip_v 0.037902, iout_ua 0.5071, pin_uw 2.2854, eff_pct 22.189, reverse_share_pct 4.9895
   * - halfcycle
     - ss_cold_lowt vout=1.5
     - rail_peak_v 0.54447, rail_dip_v 0.030038, iout_ua 0.36769, pin_uw 1.689, eff_pct 32.654, reverse_share_pct 9.5355
   * - halfcycle
     - ff_hot_low
     - rail_peak_v 0.52379, rail_dip_v 0.046628, iout_ua 2.2403, pin_uw 8.7144, eff_pct 25.708, reverse_share_pct 3.9003
   * - halfcycle
     - ff_hot_low vout=1.5
     - rail_peak_v 0.52596, rail_dip_v 0.042998, iout_ua 1.3804, pin_uw 6.3153, eff_pct 32.786, reverse_share_pct 8.7009
   * - halfcycle
     - ss_bcs
     - rail_peak_v 0.54161, rail_dip_v 0.035934, iout_ua 0.58447, pin_uw 2.5493, eff_pct 22.927, reverse_share_pct 3.5842
   * - halfcycle
     - ss_bcs vout=1.5
     - rail_peak_v 0.54255, rail_dip_v 0.030501, iout_ua 0.39763, pin_uw 1.9899, eff_pct 29.973, reverse_share_pct 10.581
   * - halfcycle
     - ff_wcs
     - rail_peak_v 0.67617, rail_dip_v 0.074176, iout_ua 3.9417, pin_uw 16.936, eff_pct 23.273, reverse_share_pct 2.9097
   * - halfcycle
     - ff_wcs vout=1.5
     - rail_peak_v 0.6769, rail_dip_v 0.070556, iout_ua 3.2336, pin_uw 15.066, eff_pct 32.194, reverse_share_pct 5.2923
   * - osc_start
     - ss_cold_lowt
     - vfull_v 0.27, fosc_mhz 0.065456, vchain_v 0.27, vchain_rail_v 0.26985, vrise_v 0.27426, run_margin_mv 4.4092
   * - osc_start
     - ff_hot_low
     - vfull_v 0.16, fosc_mhz 0.736, vchain_v 0.16, vchain_rail_v 0.13855, vrise_v 0.32492, run_margin_mv 186.37
   * - osc_start
     - ss_bcs
     - vfull_v 0.27, fosc_mhz 0.067408, vchain_v 0.27, vchain_rail_v 0.26984, vrise_v 0.27443, run_margin_mv 4.594
   * - osc_start
     - ff_wcs
     - vfull_v 0.16, fosc_mhz 0.66542, vchain_v 0.15, vchain_rail_v 0.14875, vrise_v 0.32444, run_margin_mv 175.69
   * - cosim
     - ss_cold_lowt
     - rail_mean_v 0.51357, counter_count 51, count_err 0
   * - cosim
     - ff_hot_low
     - rail_mean_v 0.48549, counter_count 52, count_err 0
   * - cosim
     - ss_bcs
     - rail_mean_v 0.51038, counter_count 51, count_err 0
   * - cosim
     - ff_wcs
     - rail_mean_v 0.49128, counter_count 52, count_err 0
   * - leak
     - ss_cold_lowt
     - ileak_na 0.0022178, drift_pct 0.5224
   * - leak
     - ff_hot_low
     - ileak_na 7.7657, drift_pct 0.00014165
   * - leak
     - ss_bcs
     - ileak_na 0.0022271, drift_pct 0.59321
   * - leak
     - ff_wcs
     - ileak_na 7.7656, drift_pct 0.00016741
   * - clock_duty
     - ss_cold_lowt
     - period_ns 964.5, osc_duty_pct 51.561, clk_high_ns 460.88, clkb_high_ns 495.9, clk_duty_pct 47.78, clkb_duty_pct 51.416
   * - clock_duty
     - ff_hot_low
     - period_ns 341.26, osc_duty_pct 51.222, clk_high_ns 163.2, clkb_high_ns 174.11, clk_duty_pct 47.821, clkb_duty_pct 51.021
   * - clock_duty
     - ss_bcs
     - period_ns 682.24, osc_duty_pct 51.455, clk_high_ns 325.76, clkb_high_ns 348.36, clk_duty_pct 47.731, clkb_duty_pct 51.064
   * - clock_duty
     - ff_wcs
     - period_ns 409.38, osc_duty_pct 53.108, clk_high_ns 189.79, clkb_high_ns 217.23, clk_duty_pct 46.362, clkb_duty_pct 53.063
   * - weak
     - ss_cold_lowt
     - iout_min_na -0.11656, level_min_v 0.3, drift_max_na 0.039278
   * - weak
     - ss_cold_lowt vout=1.5
     - iout_min_na -3.1498, level_min_v 0.14, drift_max_na 0.049971
   * - weak
     - ff_hot_low
     - iout_min_na -2.4569, level_min_v 0.14, drift_max_na 0.049038
   * - weak
     - ff_hot_low vout=1.5
     - iout_min_na -3.405, level_min_v 0.14, drift_max_na 0.049095
   * - weak
     - ss_bcs
     - iout_min_na -0.32869, level_min_v 0.14, drift_max_na 0.02671
   * - weak
     - ss_bcs vout=1.5
     - iout_min_na -3.2367, level_min_v 0.14, drift_max_na 0.049761
   * - weak
     - ff_wcs
     - iout_min_na -2.4724, level_min_v 0.14, drift_max_na 0.047175
   * - weak
     - ff_wcs vout=1.5
     - iout_min_na -3.4192, level_min_v 0.14, drift_max_na 0.049092
   * - stage_leak
     - ss_cold_lowt
     - stage_ileak_na 0.022474
   * - stage_leak
     - ff_hot_low
     - stage_ileak_na 7.0524
   * - stage_leak
     - ss_bcs
     - stage_ileak_na 0.022475
   * - stage_leak
     - ff_wcs
     - stage_ileak_na 7.0524
   * - stage_leak
     - sf
     - stage_ileak_na 0.21086
   * - stage_leak
     - fs
     - stage_ileak_na 0.49057
   * - clkgen_gap
     - ss_cold_lowt
     - gap_clk_ns 3.4, gap_clkb_ns 4.09, gap_ns 3.4
   * - clkgen_gap
     - ff_hot_low
     - gap_clk_ns 2.49, gap_clkb_ns 2.11, gap_ns 2.11
   * - clkgen_gap
     - ss_bcs
     - gap_clk_ns 3.44, gap_clkb_ns 4.13, gap_ns 3.44
   * - clkgen_gap
     - ff_wcs
     - gap_clk_ns 1.91, gap_clkb_ns 1.38, gap_ns 1.38
   * - clkgen_gap
     - sf
     - gap_clk_ns 2.32, gap_clkb_ns 2.14, gap_ns 2.14
   * - clkgen_gap
     - fs
     - gap_clk_ns 2.34, gap_clkb_ns 2.15, gap_ns 2.15
   * - fbr_rail
     - ss_cold_lowt
     - rail_peak_v 0.54413
   * - fbr_rail
     - ff_hot_low
     - rail_peak_v 0.54547
   * - fbr_rail
     - ss_bcs
     - rail_peak_v 0.54416
   * - fbr_rail
     - ff_wcs
     - rail_peak_v 0.69526
   * - fbr_rail
     - sf
     - rail_peak_v 0.59532
   * - fbr_rail
     - fs
     - rail_peak_v 0.59516
   * - rosc_freq
     - ss_cold_lowt
     - fosc_mhz 0.76773
   * - rosc_freq
     - ff_hot_low
     - fosc_mhz 2.7442
   * - rosc_freq
     - ss_bcs
     - fosc_mhz 1.0873
   * - rosc_freq
     - ff_wcs
     - fosc_mhz 1.9853
   * - rosc_freq
     - sf
     - fosc_mhz 1.5808
   * - rosc_freq
     - fs
     - fosc_mhz 1.3813
   * - tmux_pass
     - ss_cold_lowt
     - osct_periods 3, ck_duty_pct 50.841
   * - tmux_pass
     - ff_hot_low
     - osct_periods 3, ck_duty_pct 50.883
   * - tmux_pass
     - ss_bcs
     - osct_periods 3, ck_duty_pct 50.839
   * - tmux_pass
     - ff_wcs
     - osct_periods 3, ck_duty_pct 50.883
   * - tmux_pass
     - sf
     - osct_periods 3, ck_duty_pct 50.294
   * - tmux_pass
     - fs
     - osct_periods 3, ck_duty_pct 51.501
   * - lockout_draw
     - ss_cold_lowt
     - run_v 0.45, ivout_na 0.033083
   * - lockout_draw
     - ff_hot_low
     - run_v 0.44995, ivout_na 1.6398
   * - lockout_draw
     - ss_bcs
     - run_v 0.45, ivout_na 0.033083
   * - lockout_draw
     - ff_wcs
     - run_v 0.44995, ivout_na 1.6398
   * - lockout_draw
     - sf
     - run_v 0.45, ivout_na 0.71812
   * - lockout_draw
     - fs
     - run_v 0.44999, ivout_na 0.16219
   * - ldo_dc
     - tt_cold
     - vreg_nom_v 0.88641, vreg_min_v 0.88187, vreg_max_v 0.89094, vreg_drop_v 0.88187, line_mv 6.0631, load_mv 4.5473, iq_na 39.916, ioff_na 0.10007, vreg_off_v 0.00032068
   * - ldo_dc
     - tt_hot
     - vreg_nom_v 0.91505, vreg_min_v 0.90861, vreg_max_v 0.92168, vreg_drop_v 0.90861, line_mv 8.5454, load_mv 6.4419, iq_na 61.509, ioff_na 0.55369, vreg_off_v 0.0025112
   * - ldo_dc
     - ss_hot
     - vreg_nom_v 0.95335, vreg_min_v 0.94486, vreg_max_v 0.95991, vreg_drop_v 0.94486, line_mv 11.302, load_mv 8.4859, iq_na 49.919, ioff_na 0.18671, vreg_off_v 0.00095073
   * - ldo_dc
     - ff_cold
     - vreg_nom_v 0.84803, vreg_min_v 0.84283, vreg_max_v 0.85309, vreg_drop_v 0.84283, line_mv 6.2479, load_mv 5.1989, iq_na 50.508, ioff_na 0.29577, vreg_off_v 0.0009119
   * - row iout_typ
     - 
     - missed: 0.507097 uA (at least 1) at ss_cold_lowt; 4 values from 0.5071 to 3.9417, 2 outside
   * - row iout
     - 
     - met: 0.507097 uA (at least 0.2) at ss_cold_lowt; 4 values from 0.5071 to 3.9417
   * - row osc_startup
     - 
     - met: 0.27 V (at most 0.3) at ss_cold_lowt; 4 values from 0.16 to 0.27
   * - row pin
     - 
     - missed: 16.9365 uW (at most 10) at ff_wcs; 4 values from 2.2854 to 16.936, 1 outside
   * - row leak
     - 
     - met: 7.7657 nA (at most 20) at ff_hot_low; 4 values from 0.0022178 to 7.7657
   * - row cosim_count
     - 
     - met: 0 counts (at most 1) at ss_cold_lowt; 4 values from 0 to 0
   * - row efficiency
     - 
     - met: 22.1887 % (at least 15) at ss_cold_lowt; 4 values from 22.189 to 25.708
   * - row iout_1v5
     - 
     - missed: 0.367686 uA (at least 1) at ss_cold_lowt vout=1.5; 4 values from 0.36769 to 3.2336, 2 outside
   * - row reverse_share
     - 
     - met: 4.98952 % (at most 5) at ss_cold_lowt; 4 values from 2.9097 to 4.9895
   * - row cosim_rail
     - 
     - met: 0.4854855 V (at least 0.47, at most 0.53) at ff_hot_low; 4 values from 0.48549 to 0.51357
   * - row cosim_count_slow
     - 
     - met: 0 counts (at most 1) at ss_cold_lowt; 4 values from 0 to 0
   * - row clock_duty
     - 
     - met: 46.36168 % (at least 45, at most 55) at ff_wcs; 4 values from 46.362 to 47.821
   * - row leak_balanced
     - 
     - met: 0 stages (at most 0) at ss_cold_lowt; 4 values from 0 to 0
   * - row leak_settled
     - 
     - met: 0.59321 % (at most 1) at ss_bcs; 4 values from 0.00014165 to 0.59321
   * - row weak
     - 
     - met: -2.47241 nA (at least -20) at ff_wcs; 4 values from -2.4724 to -0.11656
   * - row weak_1v5
     - 
     - met: -3.4192 nA (at least -20) at ff_wcs vout=1.5; 4 values from -3.4192 to -3.1498
   * - row weak_fast
     - 
     - met: -2.47241 nA (at least -20) at ff_wcs; 4 values from -2.4724 to -0.11656
   * - row weak_drift
     - 
     - met: 0.0490378 nA (at most 1) at ff_hot_low; 4 values from 0.02671 to 0.049038
   * - row weak_toggles
     - 
     - met: 1 toggles (at most 1) at ss_cold_lowt; 4 values from 1 to 1
   * - row weak_dead_clock
     - 
     - met: 0 levels (at most 0) at ss_cold_lowt; 4 values from 0 to 0
   * - row weak_drift_1v5
     - 
     - met: 0.0499705 nA (at most 1) at ss_cold_lowt vout=1.5; 4 values from 0.049092 to 0.049971
   * - row weak_toggles_1v5
     - 
     - met: 1 toggles (at most 1) at ss_cold_lowt vout=1.5; 4 values from 1 to 1
   * - row weak_dead_clock_1v5
     - 
     - met: 0 levels (at most 0) at ss_cold_lowt vout=1.5; 4 values from 0 to 0
   * - row stage_leak
     - 
     - met: 7.05237 nA (at most 10) at ff_hot_low; 6 values from 0.022474 to 7.0524
   * - row clk_gap
     - 
     - met: 1.38 ns (at least 0) at ff_wcs; 6 values from 1.38 to 3.44
   * - row fbr_rail_peak
     - 
     - met: 0.544127 V (at least 0.4) at ss_cold_lowt; 6 values from 0.54413 to 0.69526
   * - row rosc_freq_slow
     - 
     - met: 0.767731 MHz (at least 0.2) at ss_cold_lowt; 6 values from 0.76773 to 2.7442
   * - row tmux_pass_slow
     - 
     - met: 3 periods (at least 3) at ss_cold_lowt; 6 values from 3 to 3
   * - row lockout_cell_draw
     - 
     - met: 1.63978 nA (at most 2) at ff_hot_low; 6 values from 0.033083 to 1.6398
   * - row ldo_vreg_low
     - 
     - met on the schematic: 0.842827 V (at least 0.81) at ff_cold; 4 values from 0.84283 to 0.94486
   * - row ldo_vreg_high
     - 
     - met on the schematic: 0.959915 V (at most 0.99) at ss_hot; 4 values from 0.85309 to 0.95991
   * - row ldo_dropout
     - 
     - met on the schematic: 0.842827 V (at least 0.81, at most 0.99) at ff_cold; 4 values from 0.84283 to 0.94486
   * - row ldo_line
     - 
     - missed on the schematic: 11.3023 mV (at most 10) at ss_hot; 4 values from 6.0631 to 11.302, 1 outside
   * - row ldo_load
     - 
     - met on the schematic: 8.48586 mV (at most 10) at ss_hot; 4 values from 4.5473 to 8.4859
   * - row ldo_quiescent
     - 
     - met on the schematic: 61.509 nA (at most 100) at tt_hot; 4 values from 39.916 to 61.509
   * - row ldo_off
     - 
     - met on the schematic: 0.55369 nA (at most 2) at tt_hot; 4 values from 0.10007 to 0.55369

.. end of the crossings table

The table comes from one ``make crossings`` run of this tree on 2026-12-23, after the
ring's duty change, the gated mux, the lockout and this work's bench cuts (11 min 28 s
wall, 67 CPU-minutes on 8 cores), with ``kahtra_cp_stage`` and ``kahtra_clkgen``
extracted and the other blocks on their schematics. Rows with mismatch samples are left
out there (``--samples 0``), so rail_peak, osc_start and leak_samples do not show.
Every row that the specification sets at every corner (iout, osc_startup, leak,
cosim_count, and the own rows cosim_rail, clock_duty, weak, weak_1v5, leak_balanced,
stage_leak and clk_gap) is met at every crossing, so no block was mended and no crossing
is kept as a row. The rows that hold at tt alone are judged at the crossings too and
read as missed there: iout_typ and iout_1v5 at the ss crossings, pin at ff_wcs
(15.96 uW at 0.7 V amplitude), reverse_share at ss_bcs and ff_hot_low (up to
5.85 %), and leak_settled at ss_bcs (1.04 % over the last 1 ms, where the chain leaks
picoamps; the row is set at fast_hot, where it reads 0.0002 %). The tightest figures are
weak at ss_bcs, -15.0 nA at a level where CK runs without CLK and CLKB (the clock
driver at a low rail, ``signoff/pending``), and the clock gap of 1.30 ns at ff_wcs.

The run of 2026-12-22, before the ring's duty change, the gated mux and the lockout
(14 min wall, 78 CPU-minutes), met the same rows; its figures differ from these where
those changes moved them.

Run times
---------

Wall time of each run in the CI run ``.ci/run`` of 2026-12-22 on a fresh clone (8 cores,
up to 8 runs at once, so a run's wall time is near its CPU time), read from the run
folders' file times (deck written to log or post script done). The first such CI run
took 28 min 54 s wall and 133 CPU-minutes and ended in SIGNOFF FAIL on cosim_count at
tt, which the next section mends. The second, on the mended tree, took 27 min 39 s wall
and 128 CPU-minutes, exited 0 and ended in SIGNOFF OPEN on the model, logic and flow
rows alone; its per-run times are within 15 s of the first's (halfcycle 55 to 60 s at
slow_cold, 90 s tt, 170 s fast_hot; osc_start 172 to 201 s at slow_cold, 550 s
fast_hot; cosim 295 s slow_cold, 448 s tt, 691 s fast_hot). The table gives the first
run's. The budget is the architecture's CPU time per run, restated here from the
measured times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Per run
     - Budget per run
     - Status
   * - halfcycle
     - 14 (3 corners, vout 1.5 at tt, 10 samples at slow_cold)
     - 55 to 60 s slow_cold, 96 s tt, 174 s fast_hot
     - 29 s slow_cold, 47 s tt, 92 s fast_hot in the first cut
     - over: about twice the first cut, with the extracted stages and clock driver
       and eight runs sharing the cores
   * - osc_start (a search of seven runs)
     - 23 (3 corners, 20 samples at slow_cold)
     - 175 to 209 s slow_cold, 537 s fast_hot
     - 88 to 277 s in the first cut
     - over: the ring carries the extracted clock driver and stages, and every level
       runs 100 us; this bench is 61 % of the run's CPU time
   * - leak
     - 11 (fast_hot and 10 samples), and 1 under the n-well fault
     - 2 to 5 s
     - 10 s
     - within, with the 10 ms settling transient
   * - cosim
     - 3, and 2 under the two cosim faults (slow_cold alone)
     - 284 s slow_cold, 434 s tt, 707 s fast_hot
     - 110 to 247 s in the first cut, about 1.4 times that with the real stages
     - over: the four real stages cost about twice the first cut
   * - stage_leak (``signoff/kahtra_cp_stage.toml``)
     - 3, and the LVS fault
     - under 1 s
     - none set
     - whole configuration 7 s
   * - clkgen_gap (``signoff/kahtra_clkgen.toml``)
     - 3
     - about 45 s
     - none set
     - whole configuration 50 s

The CI run of the whole specification, on 2026-12-22 after the model, logic and flow
benches were added and ``osc_start`` searched no higher than 0.30 V, took 23 min 46 s
wall and 103 CPU-minutes, with a ``make curves`` run sharing the cores for its first 22
minutes, and every configuration ended in SIGNOFF PASS. Its runs, read the same way:
``model`` 294 s at tt (with its own transistor halfcycle), 132 s at slow_cold and 338 s
at fast_hot, against the plan's 3 min; ``flow`` 80 s against 8 min; ``logic`` 1 s;
``osc_start`` 90 s at slow_cold, 142 s at tt and 336 s at fast_hot, down from 175 to
537 s; ``cosim`` 664 s at fast_hot; ``halfcycle`` 193 s at fast_hot; and the five
faults of ``signoff/kahtra.toml`` 285 s together. ``model`` is over the plan's budget
at tt and fast_hot, where the ramped ring runs 116 us with a 5 ns largest step.

Cosim: the window opened before the counter left reset
------------------------------------------------------

On the extracted clock driver, ``cosim`` at tt read 105 counts against 107 reference
edges (count_err = 2, the CI run above). Cause: the bench released rst_n 1.0 us before
opening the window, and the counter leaves reset through a two-flop synchroniser clocked
by OSC_T, so at 1.6 MHz the first edge inside the window reached the window synchroniser
while it was still held in reset. The second count is the usual end of window: the last
OSC edge came 7 ns before the window closed and reached the counter after it. Fix: the
bench releases rst_n 6 us before the window, more than three OSC_T periods at every
corner. The counter's user must do the same; the datasheet will state it.

Cosim: a count error of one
---------------------------

The counter reads OSC_T, which lags OSC through the test mux and the level shifter, so
an OSC edge close to either end of the window can reach the counter on the other side of
it. The first cut read count_err = 1 at slow_cold. With the reset released ahead of the
window, ``cosim`` reads 106 counts against 107 reference edges at tt (the last OSC edge
7 ns before the window closes) and 0 at slow_cold and fast_hot (signoff sim at the three
corners). The error of one is the nature of the measurement and sits at the limit of one
count; no fix.

Model: the ring run stopped on a timestep
-----------------------------------------

The first ring run of the ``model`` bench, with a 20 ns largest step, stopped at 159 us
with "Timestep too small", and one with 10 ns stopped at 78.7 us, right after a corner
of the source's ramp. Cause: the clock edges and the ramp's corners together, at the
largest step that ``osc_start`` uses. Fix: the ring run takes the 5 ns largest step of
``halfcycle``, which ran clean at every corner (signoff sim). It costs about a third
more time than 10 ns would.

Model: the deck's own supply stood over the corner's
----------------------------------------------------

At slow_cold the first ring run ramped the rail to 0.6 V, not 0.55 V. Cause: the model
bench wrote its decks with the corner's header first, and a deck's own
``.param vdd=0.6`` after it won. signoff repeats the corner's parameters after a plain
deck, but a command bench writes its decks itself. Fix: ``bench_deck`` in
``model/model_fit.tcl`` drops vdd and vdd_t from a deck's ``.param`` lines, so the
header's stand; ``tests/test_model_fit.tcl`` checks it.

Model: the rail ran through the ring's start
--------------------------------------------

The ring run first fed the rail through the bridge from a ramped harvester. At slow_cold
the bridge passes almost nothing below about 0.35 V, so the rail stayed near 0 V and then
rose at about 20 mV/us through the start region. The first full-swing period sat at a
mean rail of 0.349 V, where ``osc_start`` finds 0.27 V (signoff sim, model at
slow_cold). A first try with a slower first ramp segment gave the same figure. Fix: the
rail is fed from a source behind 500 ohm that ramps at 3 mV/us from 0.15 to 0.40 V, with
the bridge in place for C_RAIL and the harvester at rest across its inputs. V_START is
now 0.267 V at slow_cold and 0.204 V at tt (signoff sim), near the ``osc_start``
figures of 0.27 V and 0.17 V, which take the source level and give the ring 100 us at
each.

``osc_start`` and the first model run ground both AC pins through 500 ohm. The bridge's
pMOS then conduct from the rail into the AC pins, with their gates at 0 V, so the rail
carries that current too. At a 0.525 V source the rail sat 63 mV lower in the first
model run (tt). In ``osc_start`` this makes the printed source level higher than the
rail that the ring sees, so the figure errs on the safe side; the bench is kept as it
is.

Model: agreement at tt
----------------------

The model delivers 1.688 uA over the 20 kHz half-cycle at tt, against 1.523 uA from the
transistors, 10.9 % high (signoff sim of ``model`` at tt). The limit is 15 %. The
transistor half-cycle was read in 2.5 us windows against the model's output formula with
an earlier tt fit (k = 6.92, against 6.89 now). The model agrees on the rising half
(within 5 % from a 0.5 V rail up) and reads high on the falling half, by 0.3 to 0.45 uA below a
0.45 V rail, and near the zero crossing the transistors pump backwards (about -0.04 uA)
where the model still pumps forwards. One k fitted near the peak cannot follow the lower
gain at a low rail that finding 10 names. No fix: the form of the model is the
specification's.

Model: the rhigh fault crashed the k fit
---------------------------------------

Under the rhigh fault the first ``model`` bench exited with "no full-swing period in the
hold" at slow_cold (signoff sim on a patched copy), and signoff never counts a crash as
a catch. Cause: k was read only from periods that began in the last 3 us of the ramp,
and the starved ring's period was longer than that. Fix: k is read over the full-swing
periods within 10 mV of the highest mean rail of the run, and a pump that delivers no
current there gives the model no output. The fault now reads 0.154 uA at slow_cold and
fails ``model_iout_slow`` (CI run); ``k_top_only`` and ``k_reverse_current_empty`` in
``tests/test_model_fit.tcl`` cover the new reading.

Osc_start: the search stops at the row's limit
----------------------------------------------

``osc_start`` ran 61 % of the CI run's CPU time, and its costliest run was the first,
0.40 V, where a fast ring runs 100 us at full rate. The search now starts at 0.30 V, the
row's limit. A ring that needs more prints nothing, which fails the row as a higher
figure would.

Leaf schematics redrawn
-----------------------

The five leaf schematics were redrawn with wires, signal from left to right and the
supplies at the top and bottom, and the old and new netlists compared with netgen and the
kit's setup file (``netgen -batch lvs`` on the two ``build/CELL.spice`` files).

.. list-table::
   :header-rows: 1

   * - Cell
     - netgen
     - Devices compared
     - Netlist text, sch_path aside
   * - ``kahtra_fbr``
     - Circuits match uniquely, no property errors
     - 5 (parallel MIM merged)
     - the same lines
   * - ``kahtra_rosc``
     - Circuits match uniquely, no property errors
     - 19 (the six wire-load capacitors are not compared)
     - the same lines, in another order
   * - ``kahtra_tmux``
     - Circuits match uniquely, no property errors
     - 25
     - the same lines, in another order
   * - ``kahtra_clkgen``
     - Circuits match uniquely, no property errors
     - 26
     - the same lines
   * - ``kahtra_cp_stage``
     - Circuits match uniquely, no property errors
     - 6 (parallel fingers merged)
     - the same lines

netgen prints "Circuits match uniquely" even when properties differ, and the kit's setup
file drops as, ad, ps and pd and skips ``cparasitic``, so the text comparison is the
proof for the junction areas and the wire-load estimates. Both drawn cells still pass
LVS against their layouts (``signoff run ... --only lvs``). The three schematic faults
were rewritten for the wired schematics as cut wires with the pin on VSS, and each
patched netlist equals the one that the old patch gave.

Model: output against V_OUT
---------------------------

At tt the transistors deliver 1.73, 1.52 and 1.24 uA into 0.5, 1.0 and 1.5 V (extracted,
the halfcycle sweep in ``make curves``), a slope of about -0.49 uA/V. The model, fitted
at 1.0 V, gives 2.21, 1.69 and 1.11 uA (``make curves``), about -1.1 uA/V. The likely
cause, which no run here isolates, is that the switches run in weak inversion and do
not settle the plates within a phase (see "Leak: margin on the stage switches"), so the
pump's output falls with V_OUT more slowly than that of a pump limited by its flying
capacitors, which is the form the specification gives the model. No fix: the model is judged at 1.0 V, and the datasheet's curve shows the
departure.

Ring: a duty of 60 % from starving one side
-------------------------------------------

Only the nMOS side of the ring's stages was starved, so every falling edge was slow and
every rising edge fast. A node's high time then holds three slow edges of the five
stages and its low time two, and CLK's duty at half the rail was 61 % at tt and 68 % at
fast_hot, which a switch-limited pump pays for in output current (design review,
finding 28). Fix: stage 5 is left unstarved, so each half period holds two slow edges of
stages 1 to 4 and three fast ones, whatever the corner, and the rhigh bias goes from
1400 to 2000 um to keep the period near 550 ns at tt. ``clock_duty`` (signoff sim, RUN
on the rail) gives CLK 49.0 % at tt, 48.8 % at slow_cold and 48.2 % at fast_hot, with
periods of 547, 950 and 315 ns; a hand edit of the netlist with the old rhigh gave a
period of 426 ns at tt. ``clock_duty`` is now a CI bench with its own row (45 to 55 %
at every corner). A divide-by-two was not taken because it halves the clock and would
need the ring twice as fast at its start, and a ring starved on both sides needs a pMOS
mirror and a fourth device in every stage's stack at a 0.26 V rail.

Osc_start: the full-swing test set a rate floor
-----------------------------------------------

``osc_start`` asked for the sixth rise within 100 us at each level, which passes only a
ring faster than about 60 kHz. At slow_cold the new ring runs at 45 kHz at 0.25 V,
59 kHz at 0.26 V and 79 kHz at 0.27 V (signoff sim), so the test decided between 0.26 and
0.27 V by rate, not swing (design review, finding 31). Fix: three full-swing periods
within 90 us, which accepts a ring of about 51 kHz, and the bench prints the ring's rate
at the level it reports (fosc_mhz). It reports 0.26 V with 0.059 MHz at slow_cold and
0.15 V with 0.73 MHz at fast_hot (signoff sim). The floor stays, now written in the
deck: a ring slower than 51 kHz still counts as not started.

Lockout: the first comparator
-----------------------------

The lockout compares the rail with V_OUT/4. The tap comes from four diode-connected pMOS
with each bulk on its own source, so the four are equal two-terminal devices and the tap
is V_OUT/4 at any current when nothing else loads it (0.2500 V from 1.0 V at every
corner in a run of the stack alone). With L = 100 um they draw 1.6 nA from 1.5 V at fast_hot and 0.4 pA from 1.0 V at
slow_cold. At those currents the gate leakage of the comparator's input moves the tap:
0.13 pA at a 0.25 V gate on a 2 x 2 um device at tt, which pulled a first stack of
eight devices of L = 10 um (1.8 pA) down to 0.235 V. A 1:3 MIM divider beside the stack
holds the ratio while V_OUT moves. The stack of L = 100 um carries 10 pA at tt and
230 pA at fast_hot from 1.0 V. The estimate made here, about 0.2 and 4 pA of gate
leakage scaled to the input device (W 0.3, L 24 um) and a tap about 1 % low, left out
the other gates on the tap. With the whole comparator attached (about 25 um² of gates
on the tap) the design review's DC runs read the tap at V_OUT/4.21 at tt, V_OUT/4.49 at
slow_cold and V_OUT/4.10 at fast_hot, and 200 us after V_OUT ramps from 0 in 100 us at
V_OUT/4.6 to /4.8, because those gates add about 55 fF to the 1:3 divider (design
review, finding 39). The ``lockout`` bench now prints the tap's error after a ramp.

The first comparator was an nMOS pair with a pMOS mirror and an inverter on its output,
the tail on the rail or on the tap. Its fall point read N_OFF of 3.0 to 4.95 over the
corners and never switched at slow_cold (the cell alone on a ramped rail, sandbox runs,
not kept). Causes: below 0.4 V this kit's pMOS is 50 to 75 times weaker than its nMOS
at the same gate voltage (2.4 nA against 15 nA at 0.15 V and W/L = 1 at tt), so the
mirror could not carry the tail current and the pair's drains fell to the tail, and the
inverter switched near the pair's low level, not where X equals Y. Fix: a long, narrow
pair (W 0.3, L 24 um) whose Vgs exceeds the wide mirror's (W 8, L 1 um) Vsg, a tail on
the tap so that its current follows V_OUT and not the rail, and a second stage matched
to the first (XM6 as the mirror, XM7 half the tail), which switches where X equals Y. A
further fault at slow_cold: output inverters with L = 0.13 um nMOS left RUN at 0.05 V on
a 0.18 V rail; they are now L = 0.5 um with the pMOS ratioed up. With V_OUT at 0 the
tail is off, and XST, a pMOS on the tap, holds Z and so RUN high. The lockout has no
self-biased reference or current: its bias is the tap, so it has no start-up state of
its own and no start-up row.

On the cell alone, with the rail ramped slowly from a source (sandbox runs with the
hysteresis device drawn as one finger of 12 um, since split into two of 6 um), RUN fell
and rose at these ratios of V_OUT to the rail:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_OUT
     - N_OFF (fall)
     - N_ON (rise)
     - Hysteresis
     - From RAIL at 0.57 V
     - From VOUT
   * - tt
     - 1.0 V
     - 3.76
     - 3.27
     - 39 mV
     - 32 nA
     - 12 pA
   * - tt
     - 1.5 V
     - 3.85
     - 3.13
     - 90 mV
     - 184 nA
     - 0.34 nA
   * - slow_cold
     - 1.0 V
     - 4.06
     - 3.50
     - 39 mV
     - 4.9 nA
     - 0.5 pA
   * - slow_cold
     - 1.5 V
     - 3.81
     - 3.28
     - 64 mV
     - 98 nA
     - 34 pA
   * - fast_hot
     - 1.0 V
     - 3.87
     - 3.01
     - 75 mV
     - 97 nA
     - 0.25 nA
   * - fast_hot
     - 1.5 V
     - 3.96
     - 3.05
     - 114 mV
     - 279 nA
     - 1.65 nA

Every fall point lies at N_OFF of at most 4.3, above the pump's break-even, and every
rise at least 30 mV higher. The rail draw at the typical peak is 18 nW (at most 50). The
comparator's bias follows the tap, so it grows at 1.5 V and at fast_hot: 0.16 uW from
the rail at fast_hot into 1.5 V. The sheet was laid out by a drafting script outside the
project that placed each wire and checked every pin against the netlist; the schematic
is the source from then on and is edited by hand.

Lockout: response time
----------------------

The plan asks RUN to follow the rail within 1 us. On the cell alone (sandbox runs), a
rail step from 0.36 to 0.20 V with V_OUT at 1.0 V drops RUN after 3.4 us at tt and
0.86 us at fast_hot, and a step back up raises it after 0.70 and 0.65 us. At slow_cold
the tail carries about 0.5 nA and the pair's source node settles over some 15 us after
the rail first rises (a waveform read of the weak bench's first level). Not mended: a
faster tail costs rail current at fast_hot and 1.5 V, where the comparator already
draws 0.16 uW. A weak-motion level and a 100 Hz tone change the rail far more slowly,
and ``weak`` holds its first level 20 us so that the lockout has started.

Weak: settling and the waveform of one level
--------------------------------------------

A longer run of the first ``weak`` deck at fast_hot into 1.0 V (holds of 60 to 80 us,
mean output current over 5 us windows, a run by hand outside signoff) showed how a level
settles once the lockout has stopped the clock. Each step down draws a transient of
-20 to -60 nA for the first 5 us, as the stopped chain's nodes follow the rail's step
through the flying capacitors, and then the current settles to within 0.2 nA of its
final value 10 to 15 us after the step: -1.8 nA at a 0.262 V rail, -1.9 at 0.227 V,
-2.0 at 0.186 V, -2.2 at 0.129 V (after 35 us, as the unloaded rail still falls below the
ring's start) and -2.4 at 0.067 V. At the 0.27 V level (rail 0.294 falling to 0.262 V)
RUN fell once during the step, P3 sat at 0.836 V and the current read -20.5, -5.0, -2.0
and then -1.8 nA in the 5 us windows that followed. Fix in the bench: each stopped level
is held 20 us and judged on its second half, the level below the ring's start 30 us,
and the bench prints the difference between the third and fourth quarters of each
draining level (drift_max_na).

Weak and coldstart: a timestep too small
----------------------------------------

``weak`` at tt into 1.5 V and ``coldstart`` at tt stopped with "timestep too small"
at the harvester node (2.6 us and 10.4 us into the run) with steps of at most 10 ns.
Fix: steps of at most 5 ns, as ``halfcycle`` uses; ``weak`` at tt into 1.5 V then ran
in 11.6 CPU-minutes (signoff sim), against about 6 at fast_hot into 1.0 V with 10 ns.

Weak: the slow clock at slow_cold
---------------------------------

At slow_cold into 1.0 V, ``weak`` (signoff sim) reads its most negative level at the
0.30 V harvester level, -13.9 nA, with RUN high. A waveform read of that level shows the
cause: the ring at a 0.30 V rail at slow_cold runs at about 100 kHz, CK takes some 2 us
to rise, and the clock driver leaves CLK and CLKB both low for microseconds, in which
the last stage's switches conduct from V_OUT back towards P3. The row holds (at least
-20 nA), with 6 nA to spare. Not mended in this work: the clock driver's non-overlap
latch at a 0.30 V rail at slow_cold is the place to look.

Test mux: gating the clock without a cut pulse
----------------------------------------------

The mux's NAND-NAND output (the selected clock) now feeds a static latch, transparent
while that clock is low, and a NAND and inverter that give CK, so RUN can change CK only
while the selected clock is low. ``tmux_gate`` (signoff sim, the mux with the ring, the
clock driver and four stages on a 0.30 V rail, RUN toggled four times at phases that do
not line up with the clock) gives no CK edge while RUN is low at tt, slow_cold and
fast_hot, and every CK pulse full length: the shortest 465.8 ns at tt, 2208 ns at
slow_cold and 189.3 ns at fast_hot against 465.8, 2226 and 189.4 ns unbroken. Two
findings of that run. A RUN fall that reaches the latch within its setup time before
the selected clock rises is taken one period late, so one more whole pulse passes; at
slow_cold on 0.30 V the latch takes about 1.5 us to capture RUN, limited by its pMOS.
The deck counts that pulse as allowed and prints a note. And at slow_cold on a 0.30 V
rail the clock driver never drives CLKB high, with the old mux as well: its second NOR
does not respond within CK's 2 us high phase. At a 0.35 V rail every figure is met. The
mux draws 0.034 uW at tt, against 0.022 uW before (``bench/power_blocks.sp`` run by hand
with signoff's headers).

Model: k against the rail
-------------------------

One k, fitted near the rail's peak, read 10.9 % high at tt and 23.2 % at slow_cold,
because a switch-limited pump's k rises as the rail falls (design review, finding 29).
k is now a table against the mean rail, in bins of 25 mV from the lockout's fall point
up, from the same ramped ring run. In runs of the model bench (signoff sim) on the tree
before the ring's duty change, with the lockout cell, k ran from 29.8 at a
0.278 V rail to 6.9 at 0.578 V at tt, and the agreement was 0.88 % at tt, 3.37 % at
slow_cold and 0.16 % at fast_hot. The lowest bins at slow_cold come from single periods
at the ring's start (k of 30 to 114 between 0.267 and 0.333 V), where the pump starts
from rest on the ramp; they are kept, and the agreement there is within the row. A bin
whose k is not positive and finite is dropped, and the fit stops with an error when no
bin above the fall point is left while the ring starts; under the rhigh fault the model
still reads 0.144 uA at slow_cold and the row fails on its value. The model keeps the
ring's quiescent current below the fall point, which holds the clock driver's own
switching that a stopped clock does not draw, so it reads the rail's load a little high
there. The CI run's figures are in the datasheet.

CI: a cosim run passed its 30 minutes
-------------------------------------

The first CI run of this work (``.ci/run`` on a fresh clone, 2026-12-23, with a
``make sweep``, a ``make curves`` and the over-range runs sharing the 8 cores) stopped
``cosim`` at fast_hot after signoff's 30 minutes, so cosim_count and cosim_rail had no
value there and the run ended in an error; every other row of ``signoff/kahtra.toml``
was met. The same run's cosim took 27 minutes at tt and 16 at slow_cold, against 7.5 and
5 minutes in the CI run of 2026-12-22, with up to 15 simulations on the 8 cores. Fix:
``weak``, ``coldstart``, ``cosim`` and ``model`` may run up to 60 minutes, and the next
CI run had only the tail of the ``make curves`` run beside it. Its times are in "Run
times of the lockout landing". The 60-minute allowance was withdrawn again once the
runs were cut (below).

Run times of the lockout landing
--------------------------------

Wall time of each run of ``signoff/kahtra.toml`` in the second CI run of this work
(``.ci/run`` on a fresh clone, 2026-12-23, 8 cores, up to 8 runs at once, with the tail
of a ``make curves`` run beside it for its first 55 minutes), read from the run folders'
file times:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Other runs
   * - halfcycle
     - 372 s
     - 223 s
     - 593 s
     - 292 s into 1.5 V; 197 to 235 s for each of 10 samples
   * - osc_start
     - 424 s
     - 267 s
     - 971 s
     - 211 to 275 s for each of 20 samples
   * - cosim
     - 1480 s
     - 958 s
     - 1972 s
     -
   * - model
     - 913 s
     - 583 s
     - 1481 s
     -
   * - weak, into 1.0 V
     - 396 s
     - 269 s
     - 617 s
     -
   * - weak, into 1.5 V
     - 683 s
     - 541 s
     - 907 s
     -
   * - coldstart
     - 365 s
     - 484 s
     - 182 s
     -
   * - clock_duty
     - 62 s
     - 38 s
     - 109 s
     -
   * - leak
     -
     -
     - 10 s
     - 6 to 9 s for each of 10 samples

The spec check of ``signoff/kahtra.toml`` took 3058 s, against about 20 minutes in the
CI run of 2026-12-22, and the whole CI run took 64 min 11 s wall and 350 CPU-minutes and exited 0, with every
configuration ending in SIGNOFF PASS; the six planted faults of ``signoff/kahtra.toml``
took 610 s together. The new benches (``weak`` six
runs, ``coldstart`` three, ``clock_duty`` three) and the model's two extra halfcycles
add about 90 CPU-minutes. ``cosim`` also takes two to three times its earlier 448 s at
tt and 664 s at fast_hot, more than the cores shared with ``make curves`` explain; the
gated mux's latch is the one change on its path, and no run here has isolated the cause.
The run is over the plan's 30 minutes on 8 cores.

Run time: the cuts
------------------

Each run was cut to what its figures need, and every cut was run at all three corners,
and in the mismatch samples where its rows have them, on the same netlists before it
stood. "Before" is ``signoff run signoff/kahtra.toml --only spec`` on the landed
benches, with up to four sandbox runs beside it on the 8 cores, and "after" is the CI
run of this tree ("Run times after the cuts"), whose figures equal those of the
``signoff sim`` runs that first tried each cut. Times are read from the run folders'
file times and summed over the runs.

``halfcycle`` started from rest and measured its second half-cycle, 50 us in all. It now
starts 1 us before the peak of the half-cycle before, ramping the harvester from rest to
that peak, and measures the half-cycle that follows, 38.5 us in all. At tt the run
takes 15166 accepted timepoints against 19835. The rail does not fall to zero between
half-cycles (0.25 V at tt and 0.32 V at slow_cold at the zero crossing, held by C_RAIL
once the lockout stops the clock), so the landed run's first half-cycle, which started
from a rail at zero, differed from its second at slow_cold. Output current in uA, power
in uW, rail peak in V and reverse share in %:

.. list-table::
   :header-rows: 1

   * - Run
     - iout before
     - iout after
     - pin before
     - pin after
     - rail_peak before
     - rail_peak after
     - reverse before
     - reverse after
   * - tt
     - 1.53724
     - 1.53679
     - 6.03289
     - 6.04566
     - 0.58870
     - 0.58870
     - 4.001
     - 4.065
   * - tt, V_OUT 1.5 V
     - 1.15767
     - 1.15822
     - 4.96359
     - 4.97501
     - 0.58932
     - 0.58932
     - 9.471
     - 9.503
   * - slow_cold
     - 0.55136
     - 0.55088
     - 2.22566
     - 2.24415
     - 0.54376
     - 0.54394
     - 4.991
     - 4.967
   * - fast_hot
     - 4.09130
     - 4.08266
     - 18.4493
     - 18.4140
     - 0.67087
     - 0.67086
     - 4.669
     - 4.629
   * - slow_cold, 10 samples
     - 0.52968 to 0.56150
     - 0.53245 to 0.56118
     - 2.12715 to 2.27188
     - 2.14792 to 2.28491
     - 0.54376 to 0.54508
     - 0.54346 to 0.54509
     - 4.047 to 5.451
     - 3.929 to 5.464

Sample by sample the output moves by at most 0.52 %, the power by at most 1.1 %, the
rail peak by at most 0.43 mV and the reverse share by at most 0.25 points. That is the
size of the landed bench's own step from one half-cycle to the next: a third
half-cycle of the landed run at slow_cold (a run by hand) reads 0.55362 uA, 2.21319 uW
and 4.912 %, 0.41 % and 0.56 % from its second. The model's agreement, which runs the
same deck, reads 1.71, 3.27 and 1.71 % at tt, slow_cold and fast_hot against 1.68, 3.18
and 1.50 % in the landing's CI run. ``halfcycle`` took 17.4 CPU-minutes against 33.1.

``osc_start`` ran every level of its search for 90 us, and bisected from 0.30 V through
0.10 V and 0.20 V. A level now stops at the first 5 us check after its fourth fall, with
the rail taken over the last 10 us before the check in place of 80 to 90 us, and the
first split is at 0.25 V, with 0.10 V taken as failing. At slow_cold the search now runs
0.30, 0.25, 0.27 and 0.26 V, against 0.30, 0.10, 0.20, 0.25, 0.27 and 0.26 V, and a
failing level still runs its whole 90 us. vfull_v is unchanged in all 23 runs (0.26 V
at slow_cold and in every sample, 0.16 V at tt, 0.15 V at fast_hot), and fosc_mhz is
unchanged to its fifth digit in all but fast_hot, 0.7410 against 0.7327 MHz, where the
rail that sets the 10 % and 90 % thresholds is now taken nearer the ring's start. 24.0
CPU-minutes against 62.4.

``cosim`` counted over a fixed 65 us window, with the rail rising over 10 us and a
12 us test phase after it, 90 us in all. The window now opens at 8 us, after a 5 us
rail rise, and the control block closes it once it holds 51 reference edges, so it
follows the ring's rate: the runs end at 41 us at fast_hot, 53 us at tt and 73 us at
slow_cold. The test phase keeps its six TCLK periods. count_err reads 0 at every corner
(0, 0 and 1 at fast_hot, slow_cold and tt before), with 53, 51 and 52 reference edges
against 180, 65 and 107, and rail_mean_v 0.48688, 0.51327 and 0.50458 V against
0.48694, 0.51330 and 0.50463 V. 16.5 CPU-minutes against 33.9, before the two faults
that rerun it at slow_cold.

A faster model ring ramp did not stand. With the rail ramped twice as fast from 0.30 to
0.40 V and the last ramp and hold shortened (84.5 us against 116 us), the model took
15.5 CPU-minutes against 23.3, but the k table's bins moved and model_agree_slow read
5.06 % against 3.27 %, so the ramp is as landed; the model gains only the halfcycle
lead-in.

Halfcycle: a short lead-in read low at tt
-----------------------------------------

A first lead-in started 8 us before the zero crossing, after a 1 us ramp (sandbox runs
of the halfcycle deck by hand). At tt it read 1.5274 uA against 1.5372, 0.64 % low. A
waveform read of both runs at the zero crossing showed the pump's inner nodes (P1 to P3)
at 0.44, 0.63 and 0.81 V against 0.49, 0.68 and 0.84 V: those nodes keep the charge of
the whole half-cycle before, and 8 us from a cold start did not restore it. From the
peak of the half-cycle before, the pump runs its strongest part of that half-cycle
first, and the nodes reach 0.48, 0.67 and 0.82 V (1.5367 uA).

Cosim: an altered source has no breakpoints
-------------------------------------------

The first ``cosim`` with its window closed by the control block stopped at tt with
"timestep too small" at the source node of the rail supply, 6 us into the test phase,
at a TCLK edge. A source changed with ``alter`` during a run gets no breakpoints at its
new corners (a sandbox deck: a 1 ns PWL edge and a pulse edge added by ``alter`` were
both stepped over with 200 ns steps), so the solver met TCLK's 20 ns edges in single
steps of up to 20 ns. Fix: WIN, TEST_EN and TCLK, which the control block sets, have
100 ns edges, five of the run's largest steps, and TCLK is a PWL of its six periods.
The ``weak`` harvester's 1 us ramps are two hundred of its 5 ns steps.

Run time: larger steps and looser tolerances
--------------------------------------------

Other levers were tried on the halfcycle deck at tt and on a 14 us cosim deck without
the counter (sandbox runs by hand). A largest step of 20 ns in ``halfcycle`` and
reltol=1e-3 (with or without itl4=100) both stopped on "timestep too small" at the
harvester's node, and reltol=3e-4 or trtol=20 moved the output by 0.7 %. The cosim
deck without its counter stopped the same way at the rail supply's node at the end of
its ramp, with 20 ns steps and with each of a 1 Gohm or 100 Mohm common-mode resistor,
gmin=1e-10, rshunt=1e12, pivrel=1e-2, abstol=1e-14, maxord=2, xmu=0.49, trap
integration and KLU; only 5 ns steps ran through. KLU alone ran ``halfcycle`` at tt
9 % faster with the same figures to five digits. No run here found the cause, so every
bench keeps reltol=1e-4 with gear integration and its largest step.

Weak: whole clock periods and settled stops
-------------------------------------------

``weak`` held each level for a fixed 12 to 30 us and judged its second half. At
slow_cold the 0.30 V level's window was shorter than one CK period (7.1 us), so its
figure, -13.96 nA, was the stopped chain relaxing between clock edges (design review,
finding 40), and at slow_cold and tt into 1.5 V the stopped levels were still settling
(drift up to 3.4 nA between the last two quarters). Fix: the control block runs the
transient in 1 us steps and moves to the next level, by adding its 1 us ramp to the
harvester's PWL, once the level is decided. A level whose CK rises five times after
its settling time is judged over its first three whole CK periods. A level with no CK
rise in its last 5 us is held until the means of its last two 2.5 us windows agree
within 0.05 nA, and at least 10 us after its step. A level still undecided after 60 us
is judged on its last 5 us. The bench also prints the count of levels whose three CK
periods hold fewer than three rises of CLK or of CLKB.

Most negative settled mean output current, in nA, before and after, with the new
bench's other figures (``signoff sim`` at every corner):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
     - Level (harvester)
     - Drift
     - Toggles
     - Dead-clock levels
   * - tt, 1.0 V
     - -4.03
     - -4.85
     - 0.14 V
     - 0.049
     - 3
     - 0
   * - tt, 1.5 V
     - -8.70
     - -4.19
     - 0.14 V
     - 0.138
     - 1
     - 0
   * - slow_cold, 1.0 V
     - -13.96
     - -12.32
     - 0.30 V
     - 7.15
     - 3
     - 3
   * - slow_cold, 1.5 V
     - -7.06
     - -3.16
     - 0.14 V
     - 0.050
     - 3
     - 0
   * - fast_hot, 1.0 V
     - -2.63
     - -2.46
     - 0.14 V
     - 0.049
     - 1
     - 0
   * - fast_hot, 1.5 V
     - -3.84
     - -3.42
     - 0.14 V
     - 0.048
     - 1
     - 0

Every figure holds the -20 nA of the own rows. At slow_cold into 1.0 V the worst levels
are those of finding 36: at the 0.30 V level (a 0.295 V rail) CK rises five times in
33 us while CLK rises twice and CLKB once, and at 0.27 V neither rises at all; the
current there drifts by 7.1 and 1.9 nA between the first and third periods, so the
figure is that of a dead clock driver, not a settled pump. The third dead-clock level
is the last, at a 0.337 V rail, where CLKB rises twice in three periods. Where three
toggles are printed they all fall in the first level, while the rail rises from rest
and the lockout starts; every later level toggles at most once. At tt into
1.5 V and at the 0.14 V level the unloaded rail still falls after 60 us, so that level
is judged on its last 5 us with 0.14 nA of drift. ``weak`` took 21.0 CPU-minutes for its
six runs in the CI run against 31.8.

Weak: a mean over no time
-------------------------

The first spec run of the new ``weak`` (``signoff run --only spec`` on this work's
machine) failed weak_1v5 at fast_hot into 1.5 V with no value: at one 1 us check the
level's settling time had passed by 0.2 ns, and the mean rail over that window found
no timepoint, so signoff voided the run. Fix: the threshold for CK is taken from the
rail's mean since the settling time only once that window is 0.5 us long, and from the
present rail before that.

Run times after the cuts
------------------------

The CI run ``.ci/run`` of this tree on a fresh clone with an empty HOME (2026-12-23,
8 cores, nothing else running) exited 0 in 21 min 1 s wall and 125 CPU-minutes (the
run's user time; the simulation runs' own times, read from the run folders' file
times, add up to 111 CPU-minutes in the spec check of ``signoff/kahtra.toml``, 12 in its
six faults and 2 in the two drawn blocks' configurations). The spec check took 924 s
wall and the faults 258 s. Every configuration ended in SIGNOFF PASS. Seconds per run,
and CPU-minutes per bench against the plan's budget:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Other runs
     - CPU-min
     - Budget
   * - halfcycle
     - 105
     - 61
     - 173
     - 103 into 1.5 V; 58 to 64 for each of 10 samples
     - 17.4
     - 22
   * - osc_start
     - 80
     - 58
     - 101
     - 51 to 77 for each of 20 samples
     - 24.0
     - 30
   * - cosim, with its two faults
     - 331
     - 306
     - 350
     - 236 and 256 under the faults, at slow_cold
     - 24.7
     - 18 (over)
   * - model
     - 366
     - 228
     - 594
     -
     - 19.8
     - 18 (over)
   * - weak, with its fault
     - 219 (241 into 1.5 V)
     - 122 (258)
     - 188 (230)
     - 123 under the RUN fault
     - 23.1
     - 25
   * - coldstart
     - 166
     - 265
     - 99
     -
     - 8.8
     - 10
   * - leak, clock_duty, clkgen_gap, stage_leak
     - 30 (clock_duty)
     - 17
     - 46, leak 4
     - leak 3 to 5 for each of 10 samples; clkgen_gap 1.9 CPU-minutes
     - 4.2
     - 8
   * - other fault reruns
     -
     - 111 (model under the rhigh fault)
     - 3 (leak under the bulk fault)
     - logic under its fault
     - 1.9
     - 12
   * - flow, logic
     - 68, 0
     -
     -
     -
     - 1.1
     -

The longest single simulation is ``model`` at fast_hot, 594 s. ``cosim`` with its
faults and ``model`` are over their shares of the plan's table: ``cosim`` needs 51
reference edges at slow_cold, where the ring runs near 1 MHz, so each of its three runs
there simulates 73 us of the whole clock chain, and the model's ring ramp stayed as
landed ("Run time: the cuts"). The whole run is 125 of the 200 CPU-minutes, which
leaves the 55 that the plan sets aside for the work still to come with 20 to spare.

Clock driver: a NAND latch at the ring's start
----------------------------------------------

The design review found the clock driver dead between the ring's start and about 0.32 V
at slow_cold (finding 36). Sandbox runs of the ring, mux, clock driver and four stages
into 1.0 V on a rail held at a DC level through 500 ohm at slow_cold (schematic cells
with the stages extracted, 100 us each) showed three causes. At a 0.27 V rail this kit's
pMOS carries about 30 times less than its nMOS at the same gate voltage (1.2 against
35 nA at W/L 1/0.5, ss and 0 C, against 15 and 395 nA at tt), so every rising node is
slow and the two stacked 4 um pMOS of each NOR took about 3 us to lift the latch's
output. The mux's CK pull-up (2 um) gave CK a duty of 41.8 % at a 0.27 V rail, 42.1 %
at 0.29 V and 42.6 % at 0.31 V, so CK's short phase was 2.7 us of a 7.3 us period at
0.29 V. And the x4 taper behind the latch shortens every pulse by the rise times of its
stages, so CLKB's pulse was swallowed before the plate drivers: at a 0.29 V rail CLK
toggled at full swing and CLKB stayed below 3 mV.

Three changes were tried at 0.29 V, each with the mux as drawn and then with its pMOS
doubled on the clock path. NOR pull-ups four times wider (16 um) left CLK stuck: their
gates load CK, whose duty fell to 30 %. A NAND latch (two parallel 4 um pMOS, two
series 2 um nMOS, and one 2u/1u inverter to each taper, so that CLK keeps its phase)
still lost CLKB with the old mux, and switched fully once the mux's pMOS on the clock
path were doubled and its CK pull-up made 8 um (CK's duty 51.0 % at 0.26 V, 50.8 % at
0.27 V, 50.4 % at 0.29 V). A NAND latch with 8 um pMOS overlapped the phases (both above
a third of the rail together), because its faster break closed the gap. The NAND latch
with 4 um pull-ups and the mended mux was taken: in those runs CLK and CLKB swing fully
without overlap at 0.26, 0.27 and 0.28 V, and CK's duty at low rails is 52.1 % at tt
(0.22 V) and 54.2 % at fast_hot (0.20 V). The clock driver was redrawn for it
(4497 um² against 4444); its extracted non-overlap gap (``signoff run
signoff/kahtra_clkgen.toml``) is 2.1 ns at tt, 3.4 ns at slow_cold and 1.4 ns at
fast_hot.

Osc_start: the clock driver's start and RUN's rise
--------------------------------------------------

``osc_start`` now judges CLK and CLKB at every level it runs, with the ring: both must
reach below 10 % and above 90 % of the rail four times within 90 us and never stand
together above half the rail from CLK's second rise on. The search for the clock
driver's start goes on from the ring's bracket, so it costs a level only where the two
differ. It then ramps a second lockout, on its own rail into the same 1.0 V, from 0.20
to 0.36 V in 240 us with the rest of the circuit at rest, and prints where RUN last
rises and its height above the rail at the driver's start. A first version swept that
lockout at DC with the whole circuit in the matrix; at slow_cold every point of the
sweep fell back from gmin and source stepping to a transient operating point, and
single runs took many minutes, so the ramp replaced it. The ramp's rise point holds
the comparator's lag: at slow_cold into 1.0 V the landed lockout rises at 0.286 V on
the ramp (26 mV above the driver's start at a 0.260 V rail, ``signoff sim``) but at
0.251 V on the static sweep of ``lockout_dc``, below the driver's start. Between the
two the ring itself does not start (0.26 V), so a raised RUN there passes no clock.

Lockout: a fixed bias not reached
---------------------------------

Finding 37 asks for a comparator whose tail and loads take a fixed weak-inversion
current. Four designs were tried on the cell alone, none kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Result
   * - 1
     - Stack and 1:3 divider kept, only the input pair on the tap; a beta multiplier on
       the rail (pMOS mirror 2 x 8/0.5 um, nMOS 1/4 against 8 x 1/4 um, rhigh of
       2000 um, a long start-up nMOS, a 6 x 6 um hold capacitor); pair 1/10 um on an
       nMOS tail, 2/0.5 um pMOS mirror in the ratio 9:7, switched 13-unit hysteresis,
       three inverters
     - tt switches (N_OFF 3.73 into 1.0 V, 36.8 mV, 28 nA from a 0.31 V rail);
       slow_cold and fast_hot never switch
   * - 2
     - Attempt 1 with the mirror 20:16:28, nMOS 2/4 um in the bias and tail
     - tt N_OFF 3.83, 34.9 mV; slow_cold never switches, fast_hot stops on a
       timestep too small
   * - 3
     - Attempt 2 with the pair at 2/4 um
     - tt N_OFF 3.33; slow_cold and fast_hot never switch
   * - 4
     - The landed comparator (pair 0.3/24 um, mirror 8/1 um, second stage matched)
       with the tail and the second stage's nMOS on a bias from the rail (an rhigh of
       2000 to 8000 um into an nMOS diode of 1 to 10 um width at L 2 or 4 um, mirrored
       1:1 to 1:10), a hold capacitor on the bias, the cold-start pMOS removed and the
       output nMOS 1 um wide
     - Static DC sweeps at tt and fast_hot, and at slow_cold into 1.5 V: N_OFF 3.76
       to 4.06 and 29 to 60 mV of hysteresis, 16 to 169 nA from a 0.57 V rail; at slow_cold into 1.0 V RUN fell
       between 0.14 and 0.20 V against a tap of 0.246 V, and single operating points
       there gave two bias states at neighbouring rail voltages, so no figure at
       slow_cold could be trusted

Attempts 1 to 3 were a helper's runs in this work, attempt 4 runs of ``lockout_dc``'s
sweeps by hand. The cause is headroom at a 0.24 V rail, where RUN must fall into 1.0 V.
A fixed current gives the pair a gate-source voltage that moves by about 0.2 V from ss
and 0 C to ff and 70 C (an nMOS of W/L 1 carries 1 nA at 0.17 V at ss and 0 C and at
about 0 V at ff and 70 C), while the rail leaves about 0.2 V for the pair, its tail and
its load. At fast_hot the pair's source node then sits near the tap and its drains have
no swing, and at slow_cold a pMOS mirror at a source-gate voltage of 0.14 V carries
0.3 nA and holds the pair in triode. The landed design works at every corner because
its tail is biased from the tap, which keeps the pair's source near VSS, and that is the
dependence on V_OUT that the finding names. The lockout stays as landed, with its rows
in ``signoff/pending`` at their figures, and the fixed bias stays open there as
lockout_bias.

Lockout benches
---------------

``lockout_dc`` sweeps an ideal rail down and up at V_OUT 1.0 and 1.5 V with the mux as
RUN's load and prints the static fall point as N_OFF, the hysteresis, and the draw from
VOUT and from the rail; it is cheap enough to run the mismatch samples. ``lockout``
adds the bridge at rest for the rail's reservoir and prints the fall point 200 us after
a 100 us V_OUT ramp, the tap's error then, the comparator's lag at a 100 Hz tone's
slope, the response to rail steps, the start from a dead rail, RUN with an empty store
and RUN on a collapsing rail. Failures met while writing them:

- With steps of up to 200 ns the slow ramps stopped on "timestep too small" at the
  rail; 50 ns holds.
- Every analysis opens a new plot, and a vector made after one analysis is not seen by
  the next; values that cross analyses are kept in set variables and the control block
  returns to the const plot before it makes new ones.
- A DC sweep of the rail through 500 ohm with the bridge on it failed to converge at
  slow_cold, so the static points come from ``lockout_dc`` on an ideal source.
- At slow_cold the comparator carries picoamperes, below ngspice's default abstol of
  1 pA, and the sweeps settled on points that were not solutions (a hysteresis of
  -18 mV); ``lockout_dc`` sets abstol to 1 fA.
- The landed cell stands with RUN high at DC on rails of about 0.17 to 0.20 V at
  slow_cold before RUN falls, so the rise point is the last rise of the upward sweep.
- Not mended: in 9 of the 10 mismatch samples at slow_cold the upward sweep at V_OUT
  1.0 V stops converging (gmin and source stepping fail at each point) and finds no
  rise, so ``signoff`` voids the run, although the fall was found (N_OFF 4.05 in the
  first sample). The sample rows stay open with the lockout's.
- Into 1.5 V the landed cell's RUN rises more than 150 mV above the tap, so the
  ramps start 250 mV above it.

Weak: a slipped CLK edge while the rail settles
-----------------------------------------------

The first ``weak`` run at slow_cold on the new clock driver (``signoff sim``) counted
the 0.30 V level as a dead clock: CLK rose twice and CLKB three times in the level's
first three CK periods, and the level read -3.16 nA with 2.6 nA of drift, while the rail
still fell from the level before. As the rail falls the driver's delay grows, and one
CLK rise slipped out of the window. Judging the second to fifth rises removed the dead
clock but left the drift (-3.17 nA, 2.67 nA, in the spec run of this work). Fix: a
running level is judged over the three CK periods before its latest rise, and a
draining one whose first and third periods differ by more than 0.5 nA is held for more
periods, up to its twelfth rise. In ``signoff sim`` at slow_cold the level is then held
69 us (eight rises) and reads +0.24 nA with no drift, and the worst level into 1.0 V is
the stopped one at 0.14 V, -0.52 nA; into 1.5 V the figures did not change
(-3.18 nA).

Model: V_START from CLK and CLKB
--------------------------------

The model's fit took V_START from the first ring period at full swing. It now takes the
first period in which OSC, CLK and CLKB all swing below 10 % and above 90 % of the
period's mean rail and CLK and CLKB never stand together above half of it, followed by
five more, from the same ramped run. ``tests/test_model_fit.tcl`` covers a dead CLKB,
overlapping phases and a missing CLKB column.

Run times of the clock-chain work
---------------------------------

The CI run ``.ci/run`` of this work's tree on a fresh clone with an empty HOME (8
cores, nothing else running) exited 0 in 42 min 43 s wall and 260 CPU-minutes, with the
drawn blocks' configurations in SIGNOFF PASS and ``signoff/kahtra.toml`` in SIGNOFF
OPEN, every failed row in ``signoff/pending``, and all six faults caught. Its spec
check took 1962 s wall, against 924 s in the CI run of 2026-12-23, and its faults
451 s. Minutes of CPU per bench (the sum of its runs' times) and its longest single run,
read from the run folders, against the plan's budget; the whole run is held to
30 minutes wall and 200 CPU-minutes on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CI run of 2026-12-23)
     - This work's CI run
     - Longest run here (s)
     - Budget
   * - ``osc_start``
     - 24.0
     - 54.5
     - 214 (fast_hot)
     - 30
   * - ``weak``
     - 21.0
     - 43.8
     - 531 (slow_cold, 1.5 V)
     - 25
   * - ``halfcycle``
     - 17.4
     - 34.6
     - 350 (fast_hot)
     - 22
   * - ``cosim``
     - 16.5
     - 32.6
     - 719 (fast_hot)
     - 18
   * - ``model``
     - 19.8
     - 39.7
     - 1172 (fast_hot)
     - 18
   * - ``coldstart``
     - 8.8
     - 16.0
     - 446 (slow_cold)
     - 10
   * - ``lockout`` and ``lockout_dc``
     - (new)
     - 6.3
     - 60 (tt)
     - 5
   * - ``clock_duty``, ``leak``
     - about 4
     - 4.8
     - 112 (fast_hot)
     - 8

Every bench roughly doubled, including those whose decks did not change. The same
``halfcycle`` deck at tt took 192 s on the tree before this work and 198 s on this
one, two runs at a time on this machine, against 105 s in the CI run of 2026-12-23, so
the machine ran this work about 1.8 times slower than that run, and the design's own
change costs about 3 %. ``osc_start`` also runs a little longer per level, because a
level now stops once the ring and both phases have passed, and ``weak`` holds the
drifting level at slow_cold for eight CK periods. ``model`` at fast_hot, at 19.5
minutes, is over the plan's 15 minutes for a single run. No cut was made here; the overrun is
the pending row run_budget. A first CI run of the same design, on the commit before,
ended in SIGNOFF FAIL after 41 min 16 s, because run_margin's misses over the samples
(6 of 20 below 10 mV) had not been listed in ``signoff/pending``; the list was mended
and CI was run again.

Run time: osc_start from the slow ring's start
----------------------------------------------

``osc_start`` bisected from 0.30 V and 0.25 V, and then searched the clock driver's
start by bisection between the ring's bracket and the lowest level at which the phases
had passed, so a slow_cold run took four or five levels, each of up to 90 us of the
whole circuit. The search now starts at 0.26 V, the slow ring's start, and tries
0.25 V after a pass or 0.30 V after a fail before it bisects, and the clock driver's
search steps up one level at a time from the ring's bracket, because the phases start
within two levels of the ring in every run seen. Every level is its own transient from
rest, so the order of the levels does not change what a level reads. The new and the
landed deck were run side by side on the same netlists (``signoff sim`` of each tree at
slow_cold with its 20 samples, and at tt and fast_hot, 46 runs): vfull_v, fosc_mhz,
vchain_v, vchain_rail_v, vrise_v and run_margin_mv are equal to every printed digit in
all 23 pairs. At slow_cold a run now takes two to four levels against four or five, and
the 21 slow_cold runs took 1010 s against 1345 s, 25 % less; tt and fast_hot take six
levels in both.

Run time: the model's own halfcycle beside its block runs
---------------------------------------------------------

The ``model`` bench ran its block runs and then its transistor halfcycle one after the
other, so at fast_hot it was the longest run of the CI run (1172 s in the clock-chain
work's CI run). The halfcycle now starts first and runs beside the bridge, ring and
lockout runs, and the bench waits for it before the agreement, so the bench takes the
longer of the two runs and holds two cores for that time. Its CPU time is unchanged; its
wall time at slow_cold fell from 193 s to 135 s (``signoff sim`` of the new and the
landed tree side by side), with every line of the bench's output and its fit file equal.

Leaf cells drawn: rectifier, ring, mux and lockout
--------------------------------------------------

The four leaf cells that were simulated from their schematics are drawn by Magic scripts
under ``layout/`` with the kit's generators, as the stage and the clock driver are, and
every whole-circuit bench now simulates the six extracted netlists. Each cell has its own
configuration of kind analog with one row on the cell alone, and is KLayout DRC clean
and netgen LVS clean (``signoff run`` of each configuration):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Wiring (fF)
     - Own row, bench
     - Figure (extracted)
   * - ``kahtra_fbr``
     - 83740
     - 273
     - fbr_rail_peak, the bridge alone from 0.55 V behind 500 ohm into 130 kohm
     - 0.544 V at slow_cold (at least 0.40)
   * - ``kahtra_rosc``
     - 3183
     - 277
     - rosc_freq_slow, the ring on a 0.45 V rail with the mux as its load
     - 0.767 MHz at slow_cold (at least 0.2)
   * - ``kahtra_tmux``
     - 1689
     - 112
     - tmux_pass_slow, OSC through the level shifter at a 0.47 V rail
     - 3 full OSC_T periods of 3 at slow_cold
   * - ``kahtra_lockout``
     - 4674
     - 314
     - lockout_cell_draw, current from VOUT at 1.5 V with RUN high
     - 1.64 nA at fast_hot (at most 2)

The bridge's two halves are mirror copies about the cell's axis, each pMOS over its nMOS
in one n-well on RAIL, and C_RAIL is twelve MIM devices of 75 x 75 um (5625 um², the
deck's largest) in four columns of three, top plates joined on TopMetal1 and bottom
plates on Metal5 down to VSS. The ring's six stage columns stand in a row, and the
starving mirror is common-centroid (MS1 MS2 MS3 MS4 M1 M1 MS4 MS3 MS2 MS1, each
2/2 um device as two 1 um units). The mux keeps the rail domain and the VDD_T domain in
separate n-wells with the level shifter between them. In the lockout, PY and PX are one
comb of 2 um fingers in the order Y X X Y, the four divider diodes lie side by side in
their own wells, and the four MIMs of the tap's divider form a 2 x 2 array with CT in
one corner. The estimated wire loads (six 1 to 5 fF capacitors in the ring, two of
10 fF in the mux, two of 20 fF at the bridge's inputs) left the schematics.

Figures from the ring alone at 0.45 V (MHz, ``signoff sim`` of the rosc_freq bench):

.. list-table::
   :header-rows: 1

   * - Netlist
     - slow_cold
     - tt
     - fast_hot
   * - extracted
     - 0.767
     - 1.468
     - 2.744
   * - schematic with the wire-load estimates
     - 0.831
     - 1.489
     - 2.676
   * - schematic without them
     - 0.885
     - 1.565
     - 2.777

The ring's nodes carry 3.6 to 8 fF of wiring against the 1 fF estimates, so the
extracted ring is 8 % slower at slow_cold than the estimate gave.

Ring: the rhigh serpentine drawn open
-------------------------------------

The kit's rhigh generator in snake mode leaves a 0.13 um gap between the last finger's
body and its end contact, and Magic then reads both terminals on one net with a
meaningless length. Fix: R1 is forty straight 50 um rhigh segments from the generator,
joined on metal1 at alternate ends, which LVS merges into the schematic's 2000 um with no
poly bend. The length is one parameter of the script, which the planted rhigh fault sets
to 20000 um. The forty contact pairs add about 0.2 % of resistance.

Mux and ring: resistors without their implants
----------------------------------------------

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and KLayout's LVS then finds
no resistor in the GDS. Fix: ``layout/resistor_implants.py`` copies the resistor's pSD
onto both layers after Magic has written each GDS (a step of the Makefile's layout rule),
as the kit's rule Rhi.b wants nSD equal to pSD.

Lockout: the generator's narrow nMOS breaks M1.b
------------------------------------------------

The kit's nMOS generator at w 0.15 um and l 0.5 um, with its own source and drain vias
and a top gate contact, draws metal1 closer than rule M1.b allows. Fix: the output
inverters' nMOS (I1N and I2N) are drawn without the generator's vias, with the script's
own.

Lockout: the comparator pair side by side
-----------------------------------------

MV and MR are each one 0.3/24 um finger, drawn as two parallel strips 1.2 um apart and
centred on the same x, not common-centroid: a common centroid needs each split into two
series halves, a change of the schematic of a cell whose comparator is still to be
redesigned (pending row lockout_bias). The pair stays on the pending list as
lockout_matching until that redesign.

Lockout: its own row on a bench of its own
------------------------------------------

The lockout's own configuration could not reuse ``lockout_dc``, whose RUN load is the
mux: with ``kahtra_tmux`` listed there as a second cell without a layout, signoff judged
the row as "kahtra_tmux has no layout yet; met on the schematic" and failed it. Fix: the
row reads ``lockout_draw``, the cell alone with 5 fF on RUN and a converged operating
point, which prints the VOUT current only when RUN is high.

Weak: a slow phase swap below the ring's start
----------------------------------------------

With every leaf cell extracted, ``weak`` at slow_cold (and at the crossing
ss_cold_lowt, which differs from it only in the unpowered VDD_T) reads a drift of
12.7 nA at its 0.21 V level, where the rail sits at 0.206 V, below the ring's start,
against the 1 nA that weak_drift allows; the level's mean over its last 5 us is
-3.04 nA. A sandbox rerun of the CI deck with the phases saved shows the cause. RUN has
been low since the 0.30 V level, but the mux's latch holds CK at whatever level it had
until the selected clock goes low, and the ring below its start runs a slow swing of
about 100 us. CK, high since the 0.27 V level, falls at 131 us when OSC rises, the
clock driver's phases swap over about 20 us at that rail, and at 177 us CLK rises again
with CK low. Each slow swap moves charge through the stages, and the output current
swings between +63 and -128 nA; its mean over the whole 60 us level is -0.14 nA, so
the charge mostly comes back, but the level never settles within the bench's 60 us
hold and its last two windows differ by 12.7 nA. On schematic leaves with wire-load
estimates the same level settled (CI run of the clock-chain work). The same deck with
the hold raised to 200 us settled that level at 67 us, to a mean of -0.012 nA with
0.039 nA between its last two windows. Fix: a stopped level is held for up to 100 us.
``weak`` at slow_cold then reads weak_drift 0.039 nA and its worst level -0.117 nA,
and into 1.5 V is unchanged (``signoff sim`` at slow_cold). A phase state parked below
the ring's start without waiting for a clock edge would end the slow swap itself; it
is a change of the mux and the clock driver that would need its own review.

Output LDO
----------

``kahtra_ldo`` feeds the sensor chip at 0.90 V from the store. It has three parts, each
its own sheet: the reference ``kahtra_ldo_ref``, the error amplifier with its buffer and
pass device ``kahtra_ldo_amp``, and the feedback divider ``kahtra_ldo_fb``. The sheets
are drafted by ``xschem/draft_sheet.tcl`` from the hand-written subcircuits beside them
(``xschem/*.cir``), which carry the reason for every size, and the LDO's own sheet
places the three parts. Every part was first designed as a subcircuit in sandbox decks
at the three locked corners and at tt 0 C and 70 C, ss 70 C and ff 0 C, with the ten tt
mismatch samples.

The reference is a weak-inversion beta multiplier (M1 2/20 um, M2 eight fingers of it)
with R1 = 2700 um of rhigh in M2's source and R2 = 5100 um from the joined sources to
VSS, so VREF at M1's gate is M1's Vgs plus 2 I R2, a threshold term and a PTAT term
whose size is a ratio of two rhigh resistors and so does not follow the resistor corner.
A cascode holds M2's drain at M1's, and a kick through a 24 fF MIM from EN starts it and
is drained once VREF is up. VREF is 0.383 V at tt, 0.362 V at ff 0 C and 0.407 V at
ss 70 C (-5.5 to +7.1 %), 0.371 to 0.397 V over the samples, 13.5 nA at tt and 23.5 nA
at fast_hot (sandbox runs). Made flat at tt, VREF falls to about 0.345 V; R2 is kept at
5100 um for a VREF near 0.38 V with a tilt of +3 % from 0 to 70 C. The resistor corner
that the locked corners do not pair with the process moves it further: ss 70 C with bcs
passives reads +13.3 % and ff 0 C with wcs passives -10.5 %. Only a trim removes that.

The divider is seven equal diode-connected pMOS of 4/1 um in their own wells with FB
three from the bottom (VREG = 2.333 VREF) and MIM units in the same 3:4 split, so that
the ratio holds in transients. It draws 0.5 nA at tt and 12 nA at fast_hot, which is
also the bleed for the pass device's off current.

LDO reference: first attempt
----------------------------

A first reference made only of MOS devices (a beta multiplier on 40 triode nMOS in
series, an nMOS diode for the threshold term and three stacked pMOS ratio stages for the
PTAT term) read 0.329 V at tt against 0.450 V, fell at -0.94 mV/K and collapsed to
0.05 V at ss 70 C, with starts of 600 to 800 us (sandbox runs). Causes: the triode
resistors follow the threshold, so the unit current ran from 0.8 nA at ss 70 C to 34 nA
at ff 70 C; the ratio stages added too little PTAT voltage; and about 60 um² of triode
gate was charged by 1 nA. Fix: the rhigh beta multiplier above.

LDO loop: first and second attempts
-----------------------------------

The first loop (an ideal 0.450 V reference, a 1:2 divider of two pMOS diodes, a pMOS
input pair with an nMOS mirror of 0.13 um devices and an adaptive tail) met every target
at the seven process and temperature points, but over the ten tt samples VREG ran from
0.733 to 1.028 V and two samples latched with VREG at VIN and 3.9 uA drawn. Cause: the
minimum-length mirror and buffer devices mismatched enough to take the adaptive tail's
loop gain to 1. The second loop, joined with the reference, has an nMOS input pair of
4/2 um, a mirror of 0.3/2 um pMOS units with one unit diode-connected on its output to
hold the gain there near 6, a pMOS buffer device matched to the mirror driving an nMOS
diode, the pass gate pulled down by a copy of it against XPD (the pass device over 40),
whose gm sets the pass gate's pole, and a 10/1 um pass device. Over the samples VREG
then ran from 0.865 to 0.934 V with no latch, but the gain margin was 2.9 to 5.1 dB at
VIN 1.5 V, 10 uA and 1 nF (crossover near 1 MHz) against 10 dB, load regulation
13.2 mV at fast_hot, line regulation 12.0 mV at ss 70 C, the off current 2.24 nA at
fast_hot, and with EN raised on a charged 2 nF store VREG stalled at 0.65 to 0.68 V at
slow_cold and tt 0 C and the loop in dropout drained the store at ss 70 C (sandbox
runs).

LDO loop: third attempt
-----------------------

The third loop, the one in the tree, keeps the second's structure and moves its poles
and its off paths. The mirror and buffer units are 0.3/1 um in place of 0.3/2 um, which
halves the gate load on X and took the gain margin at tt from 3.7 to 13.6 dB; the pass
device is 5.5/0.5 um in place of 10/1 um, the same drive at a quarter of the gate area,
so its gate's pole moves up; the buffer's nMOS diode and its mirrors are 0.3/2 um units,
because at fast_hot with no load the long diode sat at 15 mV and its mirrors ran at two
to six times their ratio (load regulation 13.2 mV before, 8.9 mV after); a switch at
XD's source cuts XD's off leak; and an nMOS from FB to VREG, on while EN is low, holds
FB at VREG while the LDO is off. Without it gate leakage charged FB to about 0.13 V with
VREG at 0, the divider's capacitors kept that offset after EN rose, and VREG stalled at
0.65 V. XPD stays at the pass device over 40: at over 20 the gain margin also passed
but the load regulation worsened.

In the sandbox runs every target is met at the seven process and temperature points and
over the ten samples but two. The off current is 2.20 nA at fast_hot and 1.5 V against
2 nA (pass device 0.83 nA, reference 0.20, the buffer's XD with its switch about 0.25,
the bias, start-up and tail switches 0.1 to 0.16 each). Lengthening the 0.13 um switches
to 0.5 um doubled it, as the halo length leaks least, and a pass device of 8/0.5 um
raised it to 2.55 nA. The line regulation is 11.5 mV at ss 70 C with 10 uA, a crossing,
against 10 mV: 5.6 mV is the reference's own 2.4 mV times 2.33 and the rest the 55 mV of
headroom at V_IN 1.0 V with VREG at 0.945 V. With EN raised on the 2 nF store VREG is in
its window 200 us later at every point, but at slow_cold and ss 70 C the store then runs
down: the start costs about 0.15 nC, leaving V_IN 10 to 15 mV above VREG, where the pass
device is in triode and XPD reports more than its current, so the buffer draws about
0.25 uA, rising to microamps as V_IN falls. A clamp alone cannot hold it, since the
buffer's currents follow the pass current; a dropout detector that cuts the adaptive
tail is the next step. The store must therefore be well over twice C_LOAD, or EN held
low until the store is above about 1.1 V.

Lockout benches on the extracted lockout
----------------------------------------

With the lockout and the mux extracted, the lockout's own benches lost figures that
they had on the schematics (``signoff sim`` of ``lockout_dc`` and ``lockout`` at the
three corners). At slow_cold the operating point of ``lockout_dc`` fails dynamic and
true gmin stepping and source stepping, falls back to a transient operating point, and
the sweep into 1.0 V finds no fall of RUN, so lockout_noff_high has no slow_cold
figure. The ``lockout`` bench stops on "timestep too small" at the rail node at
fast_hot after its first step, and at slow_cold loses its later measures, so the ramped
fall point has no figure there. At tt the extracted lockout reads a static N_OFF of
3.83, 38 to 72 mV of hysteresis, a tap 8.5 % low after the ramp, 2.0 us of response and
0.103 uW from the rail, against 3.69, 32 to 76 mV, 6.0 %, 1.57 us and 0.103 uW on the
schematic. The whole-circuit benches, which hold the lockout in the real circuit, run
at every corner. No fix is tried here: the comparator is to be redesigned on a fixed
bias (lockout_bias), and these benches are the ones that redesign needs to converge.

Run times with every leaf drawn and the LDO
-------------------------------------------

This work ran CI twice on fresh clones with an empty HOME. The first run (27 min 38 s
wall, 155 CPU-minutes over its run folders) ended in SIGNOFF FAIL on ``weak`` at tt
into 1.5 V and ``top_halfcycle``'s VREG at slow_cold (the two notes below); the second,
on the mended tree, exited 0 in 28 min 21 s wall, with 162 minutes of user CPU for the
whole of it by ``time``. CPU minutes per bench of the second run (the sum of its runs'
wall times in the run folders, fault reruns included) and its longest single run,
against the clock-chain work's CI run and the plan's budget:

.. list-table::
   :header-rows: 1

   * - Bench
     - Clock-chain CI run
     - This run
     - Longest run here (s)
     - Budget
   * - ``osc_start``
     - 54.5
     - 30.3
     - 113 (fast_hot)
     - 30
   * - ``weak``, with the RUN fault
     - 43.8
     - 27.0
     - 298 (slow_cold, 1.5 V)
     - 25
   * - ``halfcycle``
     - 34.6
     - 21.5
     - 214 (fast_hot)
     - 22
   * - ``cosim``, with its two faults
     - 32.6
     - 31.2
     - 449 (fast_hot)
     - 18
   * - ``model``, with the rhigh fault
     - 39.7
     - 19.2
     - 526 (fast_hot)
     - 18
   * - ``coldstart``
     - 16.0
     - 10.0
     - 299 (slow_cold)
     - 10
   * - ``lockout`` and ``lockout_dc``
     - 6.3
     - 4.1
     - 45 (slow_cold)
     - 5
   * - LDO benches, with the second-pole fault
     - (new)
     - 0.4
     - 4 (slow_cold)
     - 5
   * - ``top_halfcycle``
     - (new)
     - 9.3
     - 278 (fast_hot)
     - 12
   * - ``clock_duty``, ``leak``, ``flow``, the drawn cells' configurations
     - about 5
     - 6.6
     - 88 (flow)
     - 8 and 15
   * - Total
     - 260
     - 158
     -
     - 180, and 20 in reserve

The whole run is within 30 minutes and 200 CPU-minutes, and no single run is over
15 minutes. The machine ran these CI runs about 1.8 times faster than the clock-chain
work's (the same halfcycle deck took 116 s at tt alone here, against 192 s two at a
time there), which accounts for most of the fall; the cuts of this work account for
the rest (``osc_start`` 25 % at slow_cold, the model's own halfcycle beside its block
runs). The ``model`` figure is its wall time, with the halfcycle's CPU hidden beside
the block runs, about 5 minutes more at the three corners. ``cosim`` stays over its
share of the plan, and ``osc_start`` and ``weak`` are at theirs. On a machine as slow
as the clock-chain work's the run would again be over 30 minutes.

Weak: the first ramp, and a dead-clock level at slow_cold
---------------------------------------------------------

In the first CI run of this work ``weak`` at tt into 1.5 V stopped on "timestep too
small" at the harvester node 0.24 us after its first ramp, 0 to 0.6 V in 2 us, ended,
which voided the four 1.5 V rows at tt. A sandbox copy of that run passed the point
with the first ramp over 4 us, with 1 pF from AC2 to VSS, or with a largest step of
2 ns. Fix: the first level is reached in 4 us and judged from 8 us, which costs no run
time and changes no circuit. ``signoff sim`` of ``weak`` at the three corners and both
outputs then read its worst levels within 0.07 nA of the first CI run's, and at
tt into 1.5 V -3.86 nA. At slow_cold into 1.0 V the 0.30 V level (rail 0.273 V) now
runs CK five times while CLK rises twice and CLKB three times, a dead-clock level,
where the first CI run had RUN low and the clock stopped there. The lockout's rise
lies about 4 mV above the clock driver's start at slow_cold (run_margin, 4.4 mV), so
at that rail RUN can rise or stay low with the history of the run, and when it rises
CK runs where the driver barely switches. The row is right to catch it; it stays open
with run_margin until the lockout's redesign raises its rise point.

Top halfcycle: VREG at rest at slow_cold
----------------------------------------

In the first CI run of this work ``top_halfcycle`` read VREG at 0.2 mV at slow_cold,
against the 0.81 V of its window. The whole circuit's operating point at slow_cold
fails gmin and source stepping and is found by ngspice's transient fallback (as
``halfcycle``'s is, harmlessly, with V_OUT on a source), which kept no ``.ic`` on VREG,
so VREG and the LDO started from zero, and the LDO needs about 160 us at slow_cold to
charge its 1 nF from EN. Raising EN 1 us into the run alone did not help. Fix: the store
and VREG are held at 1.0 and 0.9 V by sources through switches that open at 1 us, and
EN rises then, so the start does not rest on the operating point. ``signoff sim`` then
read 12.2 pC and VREG 0.8925 to 0.8975 V at slow_cold and 38.9 pC and 0.8925 to
0.8975 V at tt. The LDO's reference starts on EN's or V_IN's rise alone; a reference
stopped by a disturbance while both stay high does not restart, which a start-up that
senses the rest state, not the edge, would mend.

Top: the start from an empty store
----------------------------------

``make top-coldstart`` runs ``kahtra_top`` at tt from an empty 100 pF store with EN tied
to it and the LDO on an empty 1 nF with 0.2 uA, until VREG passes 0.85 V. Its first run
(2026-12-24) did not finish within signoff's default 30-minute time-out for a bench, so
no start time is recorded yet. The store and C_LOAD take about 1 nC together, some
700 us of the whole circuit at the pump's 1.5 uA, so the bench's time-out is now 150
minutes; the model's burst run, when the model carries the LDO, is the cheaper check.

LDO benches: the parts' netlists and the noise total
----------------------------------------------------

The first ``ldo_loop`` stopped on "unknown subckt: kahtra_ldo_ref": signoff gives a
deck the netlists of the cells it instantiates, and the loop bench instantiates the
LDO's three parts, which then lived only inside ``build/kahtra_ldo.spice``. Fix: each
part is netlisted on its own as well and listed among the configuration's cells. The
first ``ldo_psrr`` read 33 mV of output noise: ngspice gives ``onoise_total`` in V rms,
and the deck took its square root once more. Fix: the total is read as it stands,
1.11 mV rms at tt (``signoff sim``), near the reference's own 0.46 mV times the
divider's 2.33.

LDO: EN raised again before VREG has drained
--------------------------------------------

With EN lowered for 300 us and raised again, VREG read 0.459 V at slow_cold and
0.553 V at tt 200 us after the second rise, against 0.81 V, and 0.885 V at fast_hot
(``ldo_reenable`` at V_IN 1.0 and 1.5 V, EN edges of 1 and 200 us, 1 nF and 900 kohm on
VREG; ``signoff sim`` at the three corners, schematic). Cause: while EN was low only the
load drained VREG, which still held 0.64 to 0.68 V when EN rose, and XFV had tied FB to
it. The divider's capacitors kept that charge on FB after the rise, so the loop brought
FB to VREF with VREG far below its target, and only the diode string, at well under a
nanoampere, could move it back. The first enable works because FB and VREG start at
VSS. Three attempts, each run with ``ldo_reenable`` and ``ldo_dc`` at the three corners:

1. An nMOS switch XDV, gated by ENB, pulls VREG to VSS while EN is low, and with XFV
   empties FB as well, so every rise of EN starts where the first one does. At 1/0.13 um
   its gate leakage raised the off current at fast_hot from 2.20 to 2.86 nA, and
   ``ldo_dc``'s first operating point at slow_cold failed gmin and source stepping and
   fell back to a transient one that did not regulate (VREG 1.001 V). At 0.15/0.13 um it
   adds 0.03 nA, and a ``.nodeset`` of VREF, FB and VREG at their regulating values lets
   every operating point of ``ldo_dc`` converge again (VREG at slow_cold 0.93245 V
   against 0.93246 V before). The bench still read VREG at VSS at slow_cold with V_IN
   1.0 V and the 1 us edge: the amplifier's bias took about 280 us to start, on the first
   rise of EN too, which the bench judges only at 300 us. Its start-up capacitor XCS hung
   from V_IN, so it kicked SU on a ramp of V_IN alone, and on a steady V_IN the bias
   waited for leakage to start.
2. XS3 gated by EN held SU at V_IN while EN was low, so that a rise of EN found it high.
   Every case then passed, but XS4 (0.5/2 um) held the whole V_IN off and the off
   current rose to 5.73 nA.
3. XCS hangs from EN in place of V_IN, so SU is kicked by every rise of EN, and by the
   ramp of V_IN as before when EN is tied to it. This is the design in the tree. A switch
   that clears SU while EN is low was tried beside it and left out: in sandbox runs at
   slow_cold with EN low for 20, 50 and 100 us VREG read the same 200 us after the rise
   with and without it, and it cost 0.02 nA of off current. The reference needs no such
   switch, because XMK, still gated by VREF when EN falls, holds KICK near VSS, and the
   second rise kicked it to 0.99 V at slow_cold.

``ldo_reenable`` then reads 0.897 to 0.904 V at tt, 0.942 to 0.950 V at slow_cold and
0.885 to 0.893 V at fast_hot, and XDV drains 1 nF to 10 mV in 38 us and 10 nF in 389 us
at slow_cold with V_IN 1.0 V (``signoff sim``). EN raised before that leaves charge on
VREG and FB together, which lowers VREG after the rise until the diodes restore the
ratio. ``ldo_loop``, ``ldo_step`` and ``ldo_start`` at the three corners and
``ldo_psrr`` at tt printed the previous CI run's figures to its digits, but for
ldo_enable at slow_cold (0.945 V against 0.940 V, from the earlier start of the bias).
The tt samples
of ``ldo_dc`` read 0.857 to 0.934 V against 0.853 to 0.933 V, because the added device
moves the mismatch draws of the devices netlisted after it. ``ldo_dc`` at the LDO's four
crossings (``bench/crossings/kahtra_ldo.toml``) gives the crossings table's VREG to
within 0.01 mV and the same 11.3 mV of line regulation at ss 70 C.

With the LDO mended the CI run's ``top_halfcycle`` reads VREG at 0.886 to 0.894 V
against 0.892 to 0.897 V before: the amplifier's bias now starts on EN's rise at 1 us,
so VREG leaves the 0.9 V it is held at sooner and settles to its regulated level
(``ldo_dc`` reads 0.881 to 0.937 V) before the half-cycle that is judged.

Run times of the LDO re-enable work
-----------------------------------

The CI run ``.ci/run`` of this work on a fresh clone with an empty HOME (2026-12-24,
8 cores, nothing else running) exited 0 in 30 min 12 s wall, with 177 minutes of user
CPU by ``time``. The spec check of ``signoff/kahtra.toml`` took 1335 s wall and its
seven faults 347 s. CPU minutes per bench (the sum of its runs' times from the run
folders' file times, fault reruns included) and its longest single run, against the
previous CI run ("Run times with every leaf drawn and the LDO"):

.. list-table::
   :header-rows: 1

   * - Bench
     - Previous CI run
     - This run
     - Longest run here (s)
   * - ``osc_start``
     - 30.3
     - 33.2
     - 132 (fast_hot)
   * - ``weak``, with the RUN fault
     - 27.0
     - 30.1
     - 342 (slow_cold, 1.5 V)
   * - ``halfcycle``
     - 21.5
     - 22.7
     - 226 (fast_hot)
   * - ``cosim``, with its two faults
     - 31.2
     - 33.4
     - 477 (fast_hot)
   * - ``model``, with the rhigh fault
     - 19.2
     - 20.8
     - 556 (fast_hot)
   * - ``coldstart``
     - 10.0
     - 11.7
     - 339 (slow_cold)
   * - ``lockout`` and ``lockout_dc``
     - 4.1
     - 4.4
     - 48 (slow_cold)
   * - LDO benches, with the second-pole fault
     - 0.4
     - 1.3 (``ldo_reenable`` 0.9)
     - 19 (``ldo_reenable``, slow_cold)
   * - ``top_halfcycle``
     - 9.3
     - 9.6
     - 263 (fast_hot)
   * - ``clock_duty``, ``leak``, ``flow``, the drawn cells' configurations
     - 6.6
     - 7.2
     - 94 (flow)
   * - Total
     - 158
     - 174
     -

The run is within 200 CPU-minutes but 12 s over 30 minutes of wall time, so run_budget
is back in ``signoff/pending``. The new bench adds 0.9 CPU-minutes and no long run; the
rest of the rise is the other runs taking 3 to 17 % longer than in the previous CI run
(``halfcycle`` at fast_hot 226 s against 214 s, ``cosim`` at fast_hot 477 s against
449 s), which printed the same figures as there but for the LDO's and
``top_halfcycle``'s. No run was cut in this work.

