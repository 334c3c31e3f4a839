Kahtra datasheet
================

Kahtra is a fully integrated clocked AC-DC charge pump for IHP SG13G2. It charges the
storage capacitor of a batteryless vibration-sensor chip from an electromagnetic or
magnetostrictive harvester, a sine of 0.55 to 0.7 V amplitude behind 500 ohm, and needs
no external capacitor. A cross-coupled CMOS bridge rectifies the harvester into a rail
that is not smoothed at the vibration frequency. A current-starved ring oscillator on
that rail clocks a four-stage cross-coupled charge pump at about 1.8 MHz, so the pump
draws its charge straight from the rectified half-waves. A test mux passes a tester
clock in place of the ring, and a self-test counter in the 1.2 V test domain counts the
ring's cycles in a window set by the tester.

Every figure below names its source: the transistor netlist with ``kahtra_cp_stage``
and ``kahtra_clkgen`` extracted from their layouts and the other blocks from their
schematics (written "extracted" below, as the whole-circuit runs use both), a schematic
alone, or the real-number model. Runs are the CI run of ``.ci/run`` on a fresh clone
(``signoff run`` on the three configurations in ``signoff/``) and one run of
``make curves`` (``doc/plots.tcl``), both of 2026-12-22.

Block diagram
-------------

::

    harvester  AC1 --+                                        TEST_EN  TCLK    VDD_T
    sine, 500R AC2 --+                                            |      |
               +-----+-----+ RAIL  +--------+ OSC   +-------------+------+-+ CK  +-----------+ CLK, CLKB +--------------+
               | fbr       +---+-->| rosc   +------>| tmux                 +---->| clkgen    +---------->| 4 x cp_stage +--> VOUT
               | + C_RAIL  |   |   +--------+       | mux, level shifter   |     | non-overl.|           | MIM flying C |
               +-----------+   +-- supplies rosc, the rail side of tmux, clkgen and the stages -------------------+
                                                       +--> OSC_T --> counter (VDD_T) <-- WIN, RST_N --> COUNT[15:0]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - AC1, AC2
     - input
     - harvester terminals
   * - VOUT
     - output
     - pump output, to the storage capacitor and its clamp (at most 1.5 V)
   * - VSS
     - supply
     - ground of every domain
   * - VDD_T
     - supply
     - 1.2 V test domain, unpowered in the field
   * - TEST_EN
     - input
     - high selects TCLK in place of the ring; on-chip pull-down
   * - TCLK
     - input
     - tester clock for the pump, rail domain
   * - OSC_T
     - output
     - the ring's clock lifted to VDD_T, the counter's clock
   * - rst_n, win
     - input
     - counter reset and count window, asynchronous, VDD_T domain
   * - count[15:0]
     - output
     - cycles of OSC_T counted in the last window, VDD_T domain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Harvester amplitude (open circuit)
     - 0.55 to 0.7 V, 0.6 V nominal, behind 500 ohm
   * - Harvester frequency
     - characterised over one rectified half-cycle of a 20 kHz tone, which stands for a
       slower vibration because the pump is quasi-static at its clock rate; 100 Hz on
       the model
   * - Output voltage
     - 1.0 V nominal, up to the storage clamp of 1.5 V
   * - Temperature
     - 0 to 70 C
   * - Test supply VDD_T
     - 1.08 to 1.32 V in test, 0 V in the field
   * - Corners
     - tt (27 C, 0.6 V, VDD_T 1.2 V), slow_cold (ss, wcs passives, 0 C, 0.55 V,
       VDD_T 1.32 V), fast_hot (ff, bcs passives, 70 C, 0.7 V, VDD_T 1.08 V)

Electrical characteristics
--------------------------

Output current and power are averages over the second of two rectified half-cycles of a
20 kHz tone, with V_OUT held at 1.0 V unless stated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Corner
     - Value
     - Source
     - Run
   * - Output current into 1.0 V
     - tt
     - 1.52 uA (at least 1.0)
     - extracted
     - CI
   * - Output current into 1.0 V
     - slow_cold / fast_hot
     - 0.54 / 4.12 uA (at least 0.2)
     - extracted
     - CI
   * - Output current into 1.5 V
     - tt
     - 1.24 uA
     - extracted
     - CI
   * - Power from the harvester
     - tt
     - 6.00 uW (at most 10)
     - extracted
     - CI
   * - Efficiency, output over input power
     - tt
     - 25.4 %
     - extracted
     - CI
   * - Charge returned from V_OUT, share of the charge delivered
     - tt
     - 4.27 %
     - extracted
     - CI
   * - Rail peak at 0.55 V amplitude, 10 mismatch samples
     - slow_cold
     - 0.546 V worst (at least 0.40)
     - schematic rectifier
     - CI
   * - Ring start, lowest DC rail for full swing, 20 mismatch samples
     - slow_cold
     - 0.27 V in every sample (at most 0.30)
     - schematic ring, extracted loads
     - CI
   * - Ring start, every corner
     - tt / slow_cold / fast_hot
     - 0.17 / 0.27 / 0.15 V
     - schematic ring, extracted loads
     - CI
   * - Reverse leakage from 1.0 V, harvester at rest
     - fast_hot
     - 7.51 nA (at most 20); 8.01 nA worst of 10 mismatch samples
     - extracted
     - CI
   * - Non-overlap gap of CLK and CLKB at half the rail
     - tt / slow_cold / fast_hot
     - 2.60 / 6.50 / 1.32 ns
     - extracted driver and stages
     - CI
   * - Self-test count error at a 0.5 V rail
     - tt / slow_cold / fast_hot
     - 1 / 0 / 0 counts (at most 1)
     - extracted, counter RTL in d_cosim
     - CI
   * - Model output at 100 Hz into 1.0 V
     - tt / slow_cold / fast_hot
     - 1.67 / 0.634 / 4.21 uA (at least 0.2)
     - model
     - CI
   * - Model against transistors, 20 kHz half-cycle
     - tt
     - 10.9 % high (at most 15)
     - model and extracted
     - CI

Curves
------

.. figure:: curve_halfcycle.png

   Rail and instantaneous output current over the two half-cycles of the ``halfcycle``
   run at tt, 20 kHz, V_OUT = 1.0 V (extracted, ``make curves``); the figures are
   averages over the second. The pump starts once the rail passes the ring's start and
   follows the rail, and the rail holds on C_RAIL through the zero crossing. The
   negative spikes are current that flows back from V_OUT (design review, finding 18).

.. figure:: curve_iout_vout.png

   Output current against V_OUT at the three corners (model, ``make curves``), with
   the transistor figures at tt (extracted, ``make curves``: 1.73, 1.52 and 1.24 uA at
   0.5, 1.0 and 1.5 V). The model is fitted at 1.0 V. Its output falls with V_OUT about
   twice as fast as the transistors', so it reads 28 % high at 0.5 V and 10 % low at
   1.5 V.

.. figure:: curve_iout_amplitude.png

   Output current against the harvester amplitude at tt, 20 kHz, V_OUT = 1.0 V (model,
   ``make curves``).

.. figure:: curve_ring.png

   Ring frequency against the rail, with its real loads on a slowly ramped rail, at the
   three corners (transistors, the model bench's ring run in ``make curves``).

Power by block
--------------

With a probe in each block's rail over the same half-cycle at tt (extracted,
``bench/power_blocks.sp`` in ``make curves``):

.. list-table::
   :header-rows: 1

   * - Block
     - Power
   * - ``kahtra_clkgen`` (plate drive and its own switching)
     - 4.78 uW
   * - stage 1 of the pump, from the rail
     - 0.77 uW
   * - ``kahtra_fbr`` (bridge loss, the harvester's power less the rail's loads)
     - 0.35 uW
   * - ``kahtra_rosc``
     - 0.073 uW
   * - ``kahtra_tmux``
     - 0.022 uW
   * - all, from the harvester
     - 6.00 uW
   * - delivered into V_OUT
     - 1.52 uW

The clock driver's share holds the plates' charge transfer, about 4 x 1.52 uA times a
stage's step of roughly 0.5 V (3 uW), and its own taper and plate parasitics, about
1.8 uW.

Clock
-----

The ring's frequency and duty at a rail held by a harvester at its amplitude, with the
pump stages into 1.0 V (``bench/clock_duty.sp`` in ``make curves``, extracted clock
driver and stages), and the non-overlap gap of the clock driver's own row (CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail held
     - Period
     - OSC high
     - CLK high
     - CLKB high
     - Gap
   * - tt
     - 0.571 V
     - 553 ns (1.81 MHz)
     - 38.5 %
     - 339 ns (61.3 %)
     - 208 ns (37.6 %)
     - 2.60 ns
   * - slow_cold
     - 0.533 V
     - 958 ns (1.04 MHz)
     - 38.9 %
     - 591 ns (61.6 %)
     - 354 ns (36.9 %)
     - 6.50 ns
   * - fast_hot
     - 0.639 V
     - 306 ns (3.27 MHz)
     - 30.7 %
     - 209 ns (68.4 %)
     - 93 ns (30.5 %)
     - 1.32 ns

Only the ring's nMOS side is starved, so OSC is high for less than 40 % of the period
and CLK, which follows its inverse, for about 60 %. The shorter CLKB phase still leaves
the plates far more time than they need to settle at tt.

Reverse leakage and the n-well diode
------------------------------------

With the harvester at rest and V_OUT at 1.0 V, each stage is a latch that holds two off
switches across its share of V_OUT. The pump leaks 7.51 nA at fast_hot (extracted, CI
run), and 8.01 nA worst over 10 mismatch samples. The n-well to substrate diode of the
stages' wells is in neither the transistor model nor the extraction. Each stage's well
is 10.4 x 7.8 um (81 um², 36.4 um of edge, from the drawn GDS). With all four wells
reverse-biased by the full 1.0 V, which bounds the real case (their wells sit on P1, P2,
P3 and VOUT), the kit's n-well to substrate diode (the one of its isolation box model,
the only such diode it has) gives 18 pA at fast_hot (``bench/nwell_leak.sp`` in
``make curves``), so the diode adds less than 0.01 % to the simulated leakage.

Test mode and the self-test counter
-----------------------------------

In the field VDD_T, TEST_EN and TCLK are unpowered and the on-chip pull-down holds
TEST_EN low, so the ring clocks the pump. With TEST_EN high the pump runs from TCLK,
which a tester drives in the rail domain.

The counter counts rising edges of OSC_T while win is high. Its use:

1. Power VDD_T (1.08 to 1.32 V).
2. Assert rst_n low, then release it at least 6 us (three OSC_T periods at every
   corner) before raising win. Reset is asserted at once and released through a
   two-flop synchroniser on OSC_T.
3. Hold win high for the counting time. A rising window restarts the count.
4. Read count after win has been low for at least three OSC_T periods. It holds until
   the next window and stops at 65535.

The count equals the ring's cycles in the window within one count, the uncertainty of a
two-flop window on an asynchronous clock. Through d_cosim against the transistor ring at
a 0.5 V rail it reads within one count at every corner (CI run). The counter's
self-checking testbench (500 windows of random length and phase around a behavioural
ring from 0.1 to 3 MHz) and its reset test pass with no failure and no unknown output
bit (``logic`` bench, CI run). Through the stock OpenROAD flow on sg13g2_stdcell with a
20 ns clock on OSC_T, at the slow and fast Liberty corners with a 5 % derate, the routed
counter has no violation, 3.95 ns of setup slack and 0.11 ns of hold slack (``flow``
bench, CI run).

Model
-----

``model/kahtra_model.sv`` is a real-number model for Icarus. Every quantity is a mean
over whole clock periods.

- The rail follows the harvester while the bridge conducts:
  V_RAIL = |v_h| − ΔV_BR(|v_h|, I_BR) − 500 Ω · I_BR, and otherwise holds on
  C_RAIL: C_RAIL · dV_RAIL/dt = I_BR − I_RAIL.
- The rail's load: I_RAIL = 5 · I_OUT + I_Q(V_RAIL), where I_Q is mostly the clock
  driver's own switching.
- The pump: I_OUT = (5 · V_RAIL − V_OUT) / R_OUT while V_RAIL exceeds V_START, else 0,
  with R_OUT = k / (f(V_RAIL) · C).

The ``model`` bench fits it at each corner from block runs: ΔV_BR on a grid of dc
harvester levels and rail currents from a ``kahtra_fbr`` run; f(V_RAIL), I_Q(V_RAIL)
and V_START (the mean rail of the first of six full-swing periods) from one run of the
ring with its real loads on a rail ramped at 3 mV/us through its start; and
k = R_OUT · f · C from the same run's top, where the rail is held near the amplitude
with C_RAIL and the 500 ohm in circuit. C is the stage's drawn MIM area at the kit's
nominal 1.5 fF/um² (7.99 pF), and C_RAIL likewise (101 pF). A ring that never starts, or a
pump that delivers nothing at the top, gives I_OUT = 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_START
     - k
     - f at the ramp's top
     - I_Q at the ramp's top
     - ΔV_BR at 10 uA
   * - tt
     - 0.204 V
     - 6.89
     - 1.83 MHz at 0.578 V
     - 7.62 uA
     - 5.3 mV at 0.60 V
   * - slow_cold
     - 0.267 V
     - 8.25
     - 1.07 MHz at 0.543 V
     - 3.49 uA
     - 8.4 mV at 0.56 V
   * - fast_hot
     - 0.156 V
     - 6.33
     - 3.18 MHz at 0.619 V
     - 19.3 uA
     - 3.7 mV at 0.70 V

The figures are those of the model runs in ``make curves``; the full tables f(V_RAIL),
I_Q(V_RAIL) and ΔV_BR are in each run's ``fit.txt``. k is near 7 where a pump limited by
its flying capacitors alone would give about 4. It absorbs the plate parasitics and,
most likely, the switches' incomplete settling in weak inversion.

The model reads 10.9 % high at tt against the transistors over the 20 kHz half-cycle,
closest on the rising half and high on the falling half, where the transistor pump's
gain falls at a low rail. Away from V_OUT = 1.0 V it departs further (curves above).

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Picture
   * - ``kahtra_cp_stage``
     - 8411 um²
     - ``doc/kahtra_cp_stage.png``
   * - ``kahtra_clkgen``
     - 4444 um²
     - ``doc/kahtra_clkgen.png``

Both are drawn by Magic scripts under ``layout/`` with the kit's device generators, are
clean in the kit's KLayout DRC and in netgen LVS, and are simulated from their extracted
netlists (capacitance only) in every whole-circuit run. The bridge, ring and test mux are
not drawn yet.
