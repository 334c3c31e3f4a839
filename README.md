# Kahtra

Kahtra is a fully integrated clocked AC-DC charge pump for IHP SG13G2. It is fed by an
electromagnetic or magnetostrictive vibration harvester (a sine of 0.55 to 0.7 V amplitude
behind 500 ohm) and charges the storage capacitor of a batteryless sensor chip at 1.0 V,
with no external capacitor. A cross-coupled CMOS bridge rectifies the harvester into a
rail that is not smoothed at the vibration frequency. A current-starved ring oscillator on
that rail clocks a four-stage cross-coupled charge pump at about 1.7 MHz, far above the
input frequency, so the pump draws its charge straight from the rectified half-waves.

```
 harvester  AC1 ──┐                                       TEST_EN  TCLK   VDD_T (1.2 V test domain)
 sine, 500R AC2 ──┤                                           │      │
            ┌─────┴─────┐ RAIL  ┌────────┐ OSC   ┌────────────┴──────┴─┐ CK  ┌───────────┐ CLK, CLKB ┌──────────────┐
            │ fbr       ├───┬──►│ rosc   ├──────►│ tmux                ├────►│ clkgen    ├──────────►│ 4 x cp_stage ├──► VOUT
            │ + C_RAIL  │   │   └────────┘       │ mux, level shifter  │     │ non-overl.│           │ MIM flying C │
            └───────────┘   └─ supplies rosc, the rail side of tmux, clkgen and the stages ─────────────────────┘
                                                     └─► OSC_T ─► counter (SystemVerilog, VDD_T) ◄─ WIN, RST_N
```

## Results

RESULTS_TABLE

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `kahtra_fbr` | AC1 AC2 RAIL VSS | Cross-coupled CMOS full bridge and the 101 pF MIM rail reservoir |
| `kahtra_rosc` | RAIL OSC VSS | Five-stage current-starved ring, starving current set by an rhigh resistor from RAIL |
| `kahtra_tmux` | RAIL OSC TEST_EN TCLK VDD_T CK OSC_T VSS | Clock mux on the rail (TEST_EN high selects TCLK) and level shifter from OSC to OSC_T |
| `kahtra_clkgen` | RAIL CK CLK CLKB VSS | Non-overlapping two-phase clock and tapered plate drivers |
| `kahtra_cp_stage` | IN OUT CLK CLKB VSS | Cross-coupled CMOS pump stage with two 4 pF MIM flying capacitors, pMOS well on OUT |
| `kahtra_core` | AC1 AC2 VOUT VSS VDD_T TEST_EN TCLK OSC_T | The five blocks wired, four stages in a chain (`spice/kahtra_core.spice`) |
| `kahtra_counter` | clk rst_n win count[15:0] | Self-test counter of oscillator cycles in a tester window (`rtl/kahtra_counter.sv`) |

Leaf cells are xschem schematics under `xschem/`, netlisted into `build/` by `make`.
Benches are plain ngspice decks under `bench/`.

## Running

Sign-off needs the command `signoff`, which is installed on the project's machines
together with ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item listed in `signoff/pending`.

On a fresh machine, the whole circuit runs at the typical corner and prints its figures
with

    make sim BENCH=halfcycle CORNER=tt

and every test, with sign-off over all corners, runs with

    .ci/run

which installs what it needs and calls `make test`.
