* kahtra clkgen_gap: non-overlap of CLK and CLKB with the four pump stages as load
.param vdd=0.6 vout=1.0
.param fck=1.6meg

* rail behind 500 ohm, rising over 10 us, and its 101 pF reservoir
vrail feed 0 pwl(0 0 10u {vdd})
rrail feed RAIL 500
xcrail1 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail2 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail3 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail4 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail5 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail6 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail7 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail8 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail9 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail10 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail11 RAIL 0 cap_cmim w=75u l=75u m=1
xcrail12 RAIL 0 cap_cmim w=75u l=75u m=1

* clock from the test mux behind 5 kohm
vck ckin 0 pulse(0 {vdd} 0 20n 20n {0.5/fck-20n} {1/fck})
rck ckin CK 5k

xclkgen RAIL CK CLK CLKB 0 kahtra_clkgen

* pump chain into a fixed output
xstage1 RAIL P1 CLK CLKB 0 kahtra_cp_stage
xstage2 P1 P2 CLK CLKB 0 kahtra_cp_stage
xstage3 P2 P3 CLK CLKB 0 kahtra_cp_stage
xstage4 P3 VOUT CLK CLKB 0 kahtra_cp_stage
vout VOUT 0 {vout}

.save v(RAIL) v(CLK) v(CLKB)

* the window starts on a rising edge of CK and holds four whole periods, so
* the k-th CLK fall after its start pairs with the k-th CLKB rise, and the
* k-th CLKB fall with the k-th CLK rise. Every edge time starts at -1 so that
* a failed measure, which keeps its old value, shows as a missing edge
.control
tran 1n 23.75u 0 5n
meas tran rail_avg avg v(rail) from=21.25u to=23.75u
let half = rail_avg / 2
let gap_clk = 1
let gap_clkb = 1
let missing_clk = 0
let missing_clkb = 0
foreach k 1 2 3 4
  let clk_fall$k = -1
  let clkb_rise$k = -1
  let clkb_fall$k = -1
  let clk_rise$k = -1
  meas tran clk_fall$k when v(clk)=$&half fall=$k td=21.25u
  meas tran clkb_rise$k when v(clkb)=$&half rise=$k td=21.25u
  meas tran clkb_fall$k when v(clkb)=$&half fall=$k td=21.25u
  meas tran clk_rise$k when v(clk)=$&half rise=$k td=21.25u
  if (clk_fall$k lt 0) | (clkb_rise$k lt 0)
    let missing_clk = 1
  else
    let gap = clkb_rise$k - clk_fall$k
    if gap lt gap_clk
      let gap_clk = gap
    end
  end
  if (clkb_fall$k lt 0) | (clk_rise$k lt 0)
    let missing_clkb = 1
  else
    let gap = clk_rise$k - clkb_fall$k
    if gap lt gap_clkb
      let gap_clkb = gap
    end
  end
end
let gap_clk_ns = gap_clk * 1e9
let gap_clkb_ns = gap_clkb * 1e9
if missing_clk eq 0
  echo "gap_clk_ns = $&gap_clk_ns"
end
if missing_clkb eq 0
  echo "gap_clkb_ns = $&gap_clkb_ns"
end
if (missing_clk eq 0) & (missing_clkb eq 0)
  let gap_ns = gap_clk_ns
  if gap_clkb_ns lt gap_ns
    let gap_ns = gap_clkb_ns
  end
  echo "gap_ns = $&gap_ns"
end
.endc
.end
