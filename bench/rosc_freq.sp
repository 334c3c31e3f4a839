* kahtra rosc_freq: ring frequency on a 0.45 V DC rail with the test mux as its load
.param vlev=0.45

* rail up in 1 us, then held
vrail RAIL 0 pwl 0 0 1u {vlev}

xrosc RAIL OSC 0 kahtra_rosc

* RUN on the rail, test domain unpowered
xtmux RAIL OSC RAIL TEST_EN TCLK VDD_T CK OSC_T 0 kahtra_tmux
rvddt VDD_T 0 1k
rtesten TEST_EN 0 1k
rtclk TCLK 0 1k
cosct OSC_T 0 10f

.save v(RAIL) v(OSC)

* three periods from the first rise after 15 us, well after the bias has settled
.control
tran 2n 25u 0 5n
meas tran rail avg v(rail) from=15u to=25u
let half = 0.5 * rail
let first = -1
let fourth = -1
meas tran first when v(osc)=$&half rise=1 td=15u
meas tran fourth when v(osc)=$&half rise=4 td=15u
if (first gt 0) & (fourth gt first)
  let fosc_mhz = 3e-6 / (fourth - first)
  echo "fosc_mhz = $&fosc_mhz"
end
.endc
.end
