Design review
=============

Findings 1 to 13 are those of the document "Design review of the architecture", which
read the Kahtra architecture against the Kahtra specification before design work.
Finding 14 is case 1 of a second review of the plan, which read the plan and simulated
nothing; the fix here was simulated. Each finding gives the failing case, its severity,
the fix taken into the design, and the test or run in this project that covers it.
Where the covering part is not built yet, the row says so, and the part stands in
``signoff/pending``.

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
     - ``.nodeset`` starts every stage latched, in each polarity, and the larger
       current is printed. Nothing is printed if a stage ends within 0.1 V of
       balance.
     - ``leak`` bench, and ``tests/test_leak.tcl``, which runs the bench with its
       ``.nodeset`` lines taken out (configuration ``tests/cases/leak_no_nodeset.toml``)
       at fast_hot and requires both operating points solved and no ileak_na printed.
       A stage is counted as balanced when it holds more than 0.1 V with its plates
       within 0.1 V (design notes: the balance rule)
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
       ``tests/faults/level_shifter_input_cut.patch`` with fails = spec:cosim_count;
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
     - The model bench fits the rail against the input from a ``kahtra_fbr`` run.
     - not built yet (model bench)
   * - 10
     - Plate parasitics lower the open-circuit gain from 5 to about 4.7.
     - Can block ``model_agree``
     - k is fitted near the rail's peak with C_RAIL and the 500 ohm in circuit.
     - not built yet (model bench)
   * - 11
     - Under the rhigh fault the start search may find no level, and a crash is no
       catch.
     - Blocks the fault check
     - A ring that never starts gives I_OUT = 0 in the model.
     - not built yet (model bench)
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
     - It is to be estimated from the well areas in the datasheet.
     - not built yet (datasheet)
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
       ``tests/faults/tclk_input_tied_vss.patch`` with fails = spec:cosim_count;
       ``tests/test_count_edges.tcl`` cases with CK, CLK or CLKB dead or on the ring
