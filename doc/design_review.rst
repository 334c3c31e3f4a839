Design review
=============

Findings 1 to 13 are those of the document "Design review of the architecture", which
read the Kahtra architecture against the Kahtra specification before design work.
Finding 14 is case 1 of a second review of the plan, which read the plan and simulated
nothing; the fix here was simulated. Findings 15 to 21 are those of the review of the
first cut in the same document, which read the first cut's netlists, benches and
``halfcycle`` waveforms at tt, and findings 22 to 26 those of its review of the updated
plan, which simulated nothing. Findings 27 to 31 are those of its review of the
signed-off design, which read the netlists, benches and waveforms and made runs of its
own outside CI, and findings 32 to 35 those of its review of the lockout plan, whose
schematic runs were averaged over 15 to 30 us. Findings 36 to 41 are those of its
review of the lockout landing, which reran ``halfcycle`` with more nodes saved and ran
the clock driver, the weak stimulus and the lockout cell alone outside CI, and findings
42 to 46 those of its review of the LDO, lockout and run-time plan, which worked from
hand calculation and single-device runs. Finding 47 was found after the LDO landed, by
a run of the LDO with EN lowered and raised again, and finding 48 by a reading of the
absolute maximum ratings against the LDO. Findings that later work covers name the
item of ``signoff/pending`` that holds them open. Each finding gives the failing case,
its severity, the fix taken into the design, and the test or run in this project that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``leak`` at fast_hot: a DC operating point started from zero lands on the
       symmetric latch point of every stage and reads 10 to 20 times the real
       latched leakage.
     - False fail of ``leak``, or switches made too weak for slow_cold
     - ``.ic`` starts every stage latched, in each polarity, a 10 ms transient
       settles the chain, and the larger current is printed (finding 23).
     - ``leak`` bench, and ``tests/test_leak.tcl``, which runs the bench with its
       ``.ic`` lines taken out (configuration ``tests/cases/leak_no_ic.toml``) at
       fast_hot and requires both polarities run and no ileak_na printed
   * - 2
     - The chain does not leak like eight switches in series. A latched stage holds
       about 0.25 V, so the chain leaks like its least leaky stage.
     - Blocks ``leak``
     - Leakage is budgeted per stage (at most 5 nA at fast_hot). The pump switches
       are sized by on-current at ss, 0 C and Vgs = 0.40 V against off-current at
       ff and 70 C, which puts them at L = 0.5 um.
     - ``leak`` at fast_hot, ``halfcycle`` at slow_cold
   * - 3
     - A planted n-well on IN forward-biases the p+ by only 0.25 V at rest, so
       ``leak`` barely moves and the fault entry would fail.
     - Blocks the fault check
     - The planted fault ties the stage pMOS bulk to VSS, which forward-biases the
       junctions by up to 1 V in every stage.
     - ``[[fault]]`` ``tests/faults/pmos_bulk_vss.patch`` with fails = spec:leak
   * - 4
     - cosim compared the counter with OSC_T, its own input, so a level shifter that
       never flips passes.
     - Self-test can fail in silicon with every row green
     - The reference is the rising edges of OSC at half the rail, and nothing is
       printed below 50 edges.
     - ``cosim`` at every corner; ``[[fault]]``
       ``tests/faults/level_shifter_input_cut.patch`` with fails = spec:cosim_count_slow;
       ``tests/test_count_edges.tcl`` for the reference count
   * - 5
     - The level shifter's worst case (ss, 0 C, VDD_T 1.32 V) ran at no corner.
     - Self-test fails in silicon
     - slow_cold takes VDD_T 1.32 V and fast_hot 1.08 V.
     - ``cosim`` at slow_cold
   * - 6
     - C_RAIL of 20 to 50 pF dips 0.1 to 0.25 V at each clock edge.
     - Costs margin, can block ``iout_typ``
     - C_RAIL is 101 pF of MIM in ``kahtra_fbr``, and ``halfcycle`` prints
       ``rail_dip_v``.
     - ``halfcycle`` prints ``rail_dip_v`` at every corner in the full run: 0.066 V at
       tt, over the 50 mV first-cut budget, with iout_typ met (design notes: rail dip).
       No limit of the specification bounds it, so it gates nothing
   * - 7
     - A ring of 1 to 3 MHz at tt puts ``pin`` over 10 uW near 2.2 MHz.
     - Blocks ``pin``
     - The ring is set near 1.7 MHz at a 0.55 V rail.
     - ``halfcycle`` at tt (``pin_uw``, ``iout_ua``, ``eff_pct``)
   * - 8
     - A bridge drop of 150 mV at slow_cold leaves no margin on ``rail_peak``.
     - Blocks ``rail_peak`` and ``iout``
     - Bridge switches at L = 0.5 um, sized for a drop under 100 mV at slow_cold.
     - ``halfcycle`` at slow_cold and its 10 samples
   * - 9
     - The model's bridge drop was never fitted.
     - Costs margin
     - The model bench fits the bridge's drop on a grid of dc harvester levels and rail
       currents from a ``kahtra_fbr`` run at each corner.
     - ``model`` at every corner (model_iout in the CI run), ``tests/test_model_fit.tcl``
   * - 10
     - Plate parasitics lower the open-circuit gain from 5 to about 4.7.
     - Can block ``model_agree``
     - k is fitted near the rail's peak with C_RAIL and the 500 ohm in circuit. The
       model still reads 10.9 % high at tt, high on the falling half of the half-cycle
       where the transistors' gain falls (design notes, "Model: agreement at tt").
     - model_agree at tt (CI run)
   * - 11
     - Under the rhigh fault the start search may find no level, and a crash is no
       catch.
     - Blocks the fault check
     - A ring that never starts, or a pump that delivers nothing at the top of the ramp,
       gives I_OUT = 0 in the model. Under the fault the ring starts late and slowly and
       the model gives 0.154 uA at slow_cold (the CI run's faults check).
     - ``[[fault]]`` rhigh_ten_times with fails = spec:model_iout_slow; ``no_start_gives_zero``
       in ``tests/test_model.tcl``
   * - 12
     - Run time had no budget, and a full start search overruns CI.
     - Can block CI
     - ``osc_start`` bisects on the index of its 10 mV grid (seven runs at
       slow_cold), and each bench's run time is recorded in the design notes.
     - the CI log's times
   * - 13
     - The n-well to substrate diode is in neither the transistor model nor the
       extraction.
     - Minor
     - Estimated from the drawn well areas with the kit's n-well to substrate diode, at
       fast_hot: about 18 pA for the four wells at 1.0 V, against 7.51 nA simulated.
     - ``bench/nwell_leak.sp`` in ``make curves``; the datasheet
   * - 14
     - No bench selected the tester clock: every bench held TEST_EN low, and cosim
       compared the counter with OSC, ahead of the mux. A TCLK input tied to VSS, or a
       TCLK branch that fails on a 1.08 to 1.32 V input over a 0.5 V rail, passed every
       row, and on the tester CK would stop. (Second review of the plan, case 1.)
     - Self-test and test-mode clocking dead in silicon with every row green
     - ``cosim`` ends in a test phase: TEST_EN high and a 500 kHz TCLK, unlike the
       ring's 0.9 to 3 MHz, and ``bench/count_edges.tcl`` prints count_err only if CK,
       CLK and CLKB each rise as often as TCLK in that phase, within one edge.
     - ``cosim`` at every corner (VDD_T 1.08 to 1.32 V); ``[[fault]]``
       ``tests/faults/tclk_input_tied_vss.patch`` with fails = spec:cosim_count_slow;
       ``tests/test_count_edges.tcl`` cases with CK, CLK or CLKB dead or on the ring
   * - 15
     - ``leak`` at fast_hot was 19.29 nA against 20 nA from one operating point, with
       no mismatch sample. The latched top stage holds 0.67 V across two devices at
       Vgs = 0.
     - Blocks ``leak``
     - The stage's switches are narrowed to nMOS 3.5 um and pMOS 8 um at L = 0.5 um,
       after the attempts recorded in the design notes (shorter, stacked and narrower
       devices). Own row ``leak_samples`` holds the limit in 10 fixed-seed samples.
     - ``leak`` at fast_hot and ``leak_samples`` in the full run (on the extracted
       stage); ``halfcycle`` at tt and slow_cold for the cost in output current
   * - 16
     - C_RAIL was four MIM devices of 130 x 130 um, over the kit's 5,625 um² per device
       (MIM.g).
     - Blocks drawing the rectifier
     - Twelve devices of 75 x 75 um, 101 pF in all.
     - ``halfcycle`` in the full run (rail_dip_v, ``rail_peak`` samples); drc waits for
       the drawn rectifier (``signoff/pending``)
   * - 17
     - cosim loaded CLK and CLKB with ideal 16.8 pF capacitors in place of the pump.
     - The test-phase check could pass a driver too weak for the pump
     - The four ``kahtra_cp_stage`` instances into a 1.0 V output. The rail is fed by
       a fixed 0.53 V level across AC1 and AC2 through the bridge, as a tester must,
       because the rail has no pin, and the bench prints rail_mean_v.
     - ``cosim`` at every corner, own rows ``cosim_rail`` (0.47 to 0.53 V) and
       ``cosim_count_slow``, and the two cosim faults
   * - 18
     - The non-overlap gap conducts back: 9 % of the delivered charge flowed back from
       V_OUT in the first cut.
     - Costs output current and efficiency
     - Each NOR of the non-overlap latch takes the other NOR's output in place of the
       far clock phase, so the gap is the NOR's delay and no longer spans the taper:
       2.60 ns at tt, 1.32 ns at fast_hot and 6.50 ns at slow_cold on the extracted
       driver and stages (CI run).
     - ``clk_gap`` in ``signoff/kahtra_clkgen.toml`` at every corner; ``halfcycle``
   * - 19
     - The clock driver spends about 2 uW of its own, twice its budget.
     - Costs efficiency
     - No row binds it. The model's I_Q is fitted against the rail at each corner, and
       the datasheet gives the power by block at tt.
     - ``model`` (I_Q fit); ``bench/power_blocks.sp`` in ``make curves``
   * - 20
     - The ring's duty cycle is about 60/40.
     - Minor
     - None at first, on the premise that the plates settle in each phase, which
       finding 28 withdrew. The duty is now 48 to 49 % at every corner (finding 28).
     - ``clock_duty`` at every corner (own row)
   * - 21
     - The leaf schematics are rows of devices joined by labels.
     - Minor
     - Each leaf cell redrawn with wires, signal from left to right and the supplies
       at the top and bottom; netgen and a text comparison show every netlist unchanged.
     - the netlist comparison in the design notes ("Leaf schematics redrawn"); LVS of
       the two drawn cells
   * - 22
     - Once drawn, ``leak`` simulates the extracted stage, which the schematic-only
       pMOS-bulk patch never touched.
     - Blocks the faults check
     - ``tests/faults/pmos_bulk_vss.patch`` also ties the n-well tap to VSS in
       ``layout/kahtra_cp_stage.tcl``, and its build remakes the layout.
     - ``[[fault]]`` pmos_bulk_vss with fails = spec:leak, on the drawn stage
   * - 23
     - ``leak`` depended on where Newton's method landed, and the absolute balance
       rule fired on a stage latched at 0.10 to 0.11 V.
     - Can block ``leak`` and its samples
     - ``.ic`` and a 10 ms transient, a relative balance rule (plates closer than half
       of what the stage holds), no figure unless the current has settled to 1 % over
       the last 1 ms, and a netlist test on the plate names.
     - ``leak``, ``leak_samples``, ``tests/test_leak.tcl``, ``stage_plates_a_b`` and
       ``renamed_plate_found`` in ``tests/test_netlist_rules.tcl``
   * - 24
     - CI time grows past the 30-minute aim with cosim on the real stages, the model
       and the drawn blocks, and the faults rerun the longest bench at every corner.
     - Costs margin
     - The two cosim faults target ``cosim_count_slow`` (slow_cold alone); cosim's
       rail is set by one fixed level with no second pass. The rhigh fault targets
       ``model_iout_slow`` (slow_cold alone), the model fits f, V_START and I_Q from one
       ramped ring run, and ``osc_start`` searches no higher than the row's 0.30 V.
     - the CI log's times in the design notes
   * - 25
     - The model's k was defined as R_OUT itself.
     - Fails the model rows as written
     - k = R_OUT·f·C, with the rail read as its mean over whole clock periods in every
       fit and in the model.
     - ``model`` at every corner, model_agree at tt (CI run); ``k_known`` in
       ``tests/test_model_fit.tcl``
   * - 26
     - Nothing failed if the gap's repair was left undone.
     - Minor
     - ``halfcycle`` prints reverse_share_pct, held by the own row ``reverse_share``
       at tt (at most 5 %).
     - ``reverse_share`` in the full run
   * - 27
     - The pump runs backward in weak motion: while the ring runs and the pump's
       open-circuit output (about 4.7 times the rail) is below V_OUT, the reversible
       stages carry charge from V_OUT back into the rail. At fast_hot a steady input
       that holds the rail at 0.197 V drew 43 nA from 1.0 V.
     - Blocks the product (the deciding reverse-current fault in motion)
     - ``kahtra_lockout`` holds CK low through the mux while the rail is below
       V_OUT/N_OFF; the ring keeps running. ``weak`` steps a steady harvester level
       down through the band and back up and prints the most negative settled mean
       output current. The fault ``run_tied_high`` wires the mux's RUN to the rail.
     - ``weak`` and ``weak_1v5`` at every corner, ``weak_fast`` and the fault
       ``tests/faults/run_tied_high.patch`` (full run)
   * - 28
     - The plates never settle; the pump is switch-limited (k near 7), so the clock's
       61/38 duty cost about 8 % of the output at tt and 17 % at fast_hot, and the
       datasheet said the plates settle in time.
     - Costs output current; a false statement in the datasheet
     - Stage 5 of the ring is unstarved, so each half period holds two slow edges and
       CLK's duty is 48 to 49 % at every corner; the datasheet's statement is
       corrected. Boosted switch gates stay the next lever.
     - ``clock_duty`` at every corner (own row, 45 to 55 %); ``halfcycle``
   * - 29
     - The model's single k, fitted at the rail's peak, read 10.9 % high at tt and
       23.2 % at slow_cold.
     - Costs margin on model_agree; misleads at the slow corner
     - k is fitted as a table against the rail from the same ramped ring run, with
       R_OUT = k/(f·C) kept; the model bench runs its own transistor halfcycle at
       every corner.
     - ``model`` at every corner, model_agree at tt and the own rows
       ``model_agree_slow`` and ``model_agree_fast`` (full run);
       ``tests/test_model_fit.tcl``
   * - 30
     - The pMOS-bulk fault was caught by a missing figure: ``leak`` printed no ileak_na
       when every stage ended balanced.
     - Minor (a fault caught for the wrong reason)
     - ``leak`` always prints ileak_na, and prints the count of balanced stages and the
       current's drift over its last 1 ms as figures of their own.
     - ``leak`` and the own rows ``leak_balanced`` and ``leak_settled``; the fault
       ``pmos_bulk_vss`` on spec:leak; ``tests/test_leak.tcl``
   * - 31
     - ``osc_start`` required six rises within 100 us, a frequency floor as well as full
       swing, and printed no rate.
     - Minor
     - The bench prints the ring's rate at the level it reports (fosc_mhz) and asks for
       three full-swing periods within 90 us, which accepts a ring of 51 kHz; the floor
       is written in the deck.
     - ``osc_start`` at slow_cold (osc_start, 20 samples) and every corner
       (osc_startup)
   * - 32
     - A lockout band of V_OUT/4.5 with hysteresis below it straddles the pump's
       break-even (a 0.2116 V rail into 1.0 V at fast_hot, gain 4.73), so a vibration
       fading to 0.23 V keeps the clock running and loses 46 nA.
     - Blocks the weak rows
     - RUN falls at V_OUT/N_OFF on the loaded rail with N_OFF of 3.75 to 4.03 over the
       corners into 1.0 V (at most 4.3; ``model`` bench, CI run) and rises above it. ``weak`` enters its levels from above,
       stepping down from a pumping level, and from below on the way back up.
     - ``weak`` at every corner; the lockout's fall point in the ``model`` bench
       (lockout_n_off) at every corner; the threshold table in the design notes
   * - 33
     - Stopping the clock lifts the rail by 18 to 19 mV; with 10 mV of hysteresis RUN
       would start and stop without end at a steady level.
     - Costs margin; can hang ``weak``
     - Hysteresis of 39 to 114 mV, set by a switched extra mirror device (1.5 times the
       mirror) in the comparator's first stage. ``weak`` prints the count of RUN
       toggles at each level and its largest (toggles_max).
     - ``weak`` (toggles); the threshold table in the design notes
   * - 34
     - A weak level at which RUN is low from the start begins with the chain unlatched
       and reads a false -30 nA over a short hold.
     - Blocks the weak row falsely
     - ``weak`` starts with a pumping level and steps its levels in one transient, so
       the chain is latched when the clock stops; each stopped level was held 20 us and
       judged on its second half, and is now held until it settles (finding 40).
     - ``weak``; "Weak: settling and the waveform of one level" in the design notes
   * - 35
     - The model's k table crosses a pole below the lockout: with the factor 5 and a
       real gain of 4.73, k changes sign between a 0.200 and a 0.2116 V rail at fast_hot.
     - Costs margin on the model rows
     - k is fitted and used only above the lockout's fall point, held at its lowest
       fitted point between the fall point and that point and at its highest above,
       never extrapolated, and the model gives no output below the fall point.
     - ``model`` at every corner; the k table's cases with a sign change and with no
       usable bin in ``tests/test_model_fit.tcl``
   * - 36
     - The clock driver gives no CLKB below about 0.32 V of rail at slow_cold while the
       ring is at full swing from 0.26 V: each NOR of the non-overlap latch pulls up
       through two stacked 4/0.5 um pMOS. RUN rises at 0.286 V there, inside the dead
       band, and CK's duty is 41 to 45 % at a low rail.
     - Blocks the product's start at slow_cold; ``osc_start`` passes on OSC alone
     - A NAND latch (parallel 4 um pMOS pull-ups, series 2 um nMOS) with an inverter to
       each taper, the mux's pMOS on the clock path doubled and its CK pull-up 8 um;
       the clock driver redrawn. In sandbox runs at slow_cold CLK and CLKB swing fully
       from a 0.26 V rail and CK's duty is 50.4 to 51.0 % between 0.26 and 0.29 V
       (design notes, "Clock driver: a NAND latch at the ring's start"). The model's
       V_START is fitted from CLK and CLKB. With every leaf extracted the chain starts
       at 0.27 V in all 20 samples, and one ``weak`` level at slow_cold (rail 0.273 V)
       runs CK while CLK rises twice in three periods (CI run of 2026-12-24), because
       the lockout's rise lies 4 mV above that start; open with finding 45.
     - ``chain_start`` over the 20 ``osc_start`` samples at slow_cold; ``weak_dead_clock``
       and ``weak_dead_clock_1v5`` at every corner; ``clk_gap``; ``model``
   * - 37
     - The lockout is biased from its V_OUT/4 tap, so its speed, hysteresis and rail
       draw follow V_OUT and the corner: RUN rises at V_OUT/2.6 into 1.0 V and V_OUT/2.9
       into 1.5 V in a tone at tt, and a step to 0.20 V drops RUN after 21 us at
       slow_cold.
     - Costs the output into 1.5 V and the rail budget
     - Open. Four designs with a fixed bias were tried and none switched at every
       corner at a 0.24 V rail (design notes, "Lockout: a fixed bias not reached"); the
       landed cell stays. The ``lockout`` and ``lockout_dc`` benches hold its fall
       point, hysteresis, response, start, draw and tap at every corner.
     - ``lockout_*`` rows; ``signoff/pending`` item lockout_bias and the lockout rows
       that the landed cell misses
   * - 38
     - RUN cannot fall below a collapsing rail: the output inverter's nMOS is driven
       from the falling rail, so the mux passes the clock through the bottom of the
       reverse band for about 0.8 us on each falling flank.
     - Minor
     - Open, with the comparator of finding 37 (a 1 um output nMOS was part of attempt
       4 there).
     - ``lockout_collapse`` at every corner; ``signoff/pending``
   * - 39
     - The tap reads V_OUT/4.21 to /4.49 at a DC start and V_OUT/4.6 to /4.8 after a
       100 us V_OUT ramp, because the comparator's gates leak and load the 1:3 divider.
     - Costs margin on the weak rows after every rise of V_OUT
     - Open, with the comparator of finding 37: the landed tail and second stage are
       biased from the tap, so they stay on it. The tap's error after a ramp and the
       fall point over mismatch samples are now held by rows.
     - ``lockout_tap`` at every corner; ``lockout_noff_low_samples`` and
       ``lockout_noff_high_samples`` over 10 samples at slow_cold and fast_hot;
       ``signoff/pending``
   * - 40
     - ``weak`` read its worst figure at slow_cold from a window shorter than one CK
       period, so the window's ends stood in for whole periods; drift and toggles were
       held by no row.
     - Costs margin in verification
     - Each level is held until it holds five CK rises after its settling time and is
       judged over three whole CK periods, or, with the clock stopped, until the means
       of its last two 2.5 us windows agree within 0.05 nA and at least 10 us after its
       step; the bench prints the drift of each draining level, the RUN toggles and
       the count of dead-clock levels.
     - ``weak``, ``weak_1v5`` and ``weak_fast``; ``weak_drift``, ``weak_toggles`` and
       ``weak_dead_clock`` at both output voltages
   * - 41
     - CI took 58 min on 8 cores and 350 CPU-minutes; ``cosim`` at fast_hot alone ran
       33 min.
     - Blocks every later landing
     - Runs cut to what their figures need, each cut shown at every corner before it
       stood: ``halfcycle`` from the peak of the half-cycle before, ``osc_start``
       stopping a passing level at its fourth fall with its first split at 0.25 V,
       ``cosim`` closing its window after 51 reference edges, ``weak`` held by the
       clock of its corner. A faster model ring ramp moved the k table and was not
       taken. The CI run of these cuts took 21 min 1 s and 125 CPU-minutes, with
       ``cosim`` and ``model`` over their shares of the plan.
     - The run-time tables in the design notes ("Run time: the cuts", "Run times
       after the cuts"); ``signoff/pending`` item run_budget
   * - 42
     - VREG within ± 5 % untrimmed cannot hold over process and temperature with sg13_lv
       devices alone (about ± 8.5 %), and a reference tilted towards PTAT passes the
       three locked corners while missing at ss 70 C and ff 0 C.
     - Blocks the LDO's VREG row, or lets it pass falsely
     - Taken into the LDO's targets: ± 10 % untrimmed, with tt 0 C and 70 C, ss 70 C
       and ff 0 C in ``make crossings``. The reference is a threshold term and a PTAT
       term set by a ratio of two rhigh resistors; VREG reads 0.843 V at ff 0 C and
       0.960 V at ss 70 C, inside the window. A trim is the next step.
     - ``ldo_dc`` rows at every corner and over 10 tt samples; ``ldo_dc`` in the
       crossings table
   * - 43
     - The load step's absolute floor of 0.85 V contradicts the VREG window, and the
       LDO's loop needs a buffered pass gate for a crossover of about 500 kHz at 10 uA.
     - Blocks the load-step row and its fault
     - Taken into the LDO's targets: undershoot at most 35 mV below VREG before the
       step; the fault removes the part that sets the second pole. The pass gate is
       driven by a buffer whose diode-connected pMOS XPD sets that pole; the fault
       leaves XPD out and the phase margin at tt, 10 uA and 1 nF falls to -85 degrees.
     - ``ldo_step``, ``ldo_loop``, ldo_phase_margin_fast_load and the fault
       ``tests/faults/ldo_buffer_left_out.patch``
   * - 44
     - A start of ``kahtra_top`` from an empty store cannot pass at slow_cold or fit in
       CI, a 300 nA quiescent limit exceeds the pump's floor, and ideal current-source
       loads pull VREG below VSS.
     - Blocks a row and the run-time limit
     - Taken into the plan: ``top_halfcycle`` from a store precharged to 1.0 V at every
       corner, quiescent current at most 100 nA, resistor or MOS loads, the start from
       empty as a make target (``make top-coldstart``).
     - ``top_halfcycle`` rows at every corner; ldo_quiescent; ``ldo_start``
   * - 45
     - The lockout's rise point can lie below the clock chain's start with every row
       met, and a bias on the rail restarts every half-cycle.
     - Costs margin on the weak rows
     - ``osc_start`` prints the clock driver's start and, from a second lockout ramped
       on its own rail into 1.0 V, RUN's rise and its height above that start. The
       landed lockout's rise lies within a few millivolts of the start or below it, so
       the margin row is open with the lockout's bias.
     - ``run_margin`` over the 20 ``osc_start`` samples at slow_cold;
       ``signoff/pending``
   * - 46
     - The cuts first named did not reach the budget, a stopped ``weak`` level was held
       for clock periods it does not have, and the cost per simulated us rose three to
       four times between two CI runs with no cause found.
     - Blocks the CI row
     - Times compared run by run from the run folders. On the machine of this work
       eight copies of one 12 us deck took 28 to 34 s each against 25 s alone, far less
       than the two to three times of the earlier CI runs, which had ``make curves``
       beside them; no run here isolated more of that cause. Stopped ``weak`` levels
       are held until settled and running ones for whole CK periods; toggles come from
       ``weak``.
     - The run-time tables in the design notes
   * - 47
     - EN lowered for 300 us, then raised on a charged VREG: 0.459 V at slow_cold
       200 us later.
     - Blocks the LDO's function
     - XDV empties VREG and FB while EN is low; XCS kicks the bias from EN.
     - ``ldo_reenable``, every corner
   * - 48
     - The absolute maximum ratings covered only the core, while the LDO's gates see
       V_IN up to 1.5 V.
     - Documentation
     - Stated, with the LDO over the 1.2 V rating above V_IN 1.2 V.
     - No run
