* kahtra stage leak: the top pump stage at rest, holding 0.33 V to 1.0 V
.param vin=0.33 vout=1.0 pol=1

vin IN 0 {vin}
vout OUT 0 {vout}

* clock driver at rest
rclk CLK 0 1k
rclkb CLKB 0 1k

xstage IN OUT CLK CLKB 0 kahtra_cp_stage

* latched start, pol swaps the plates; without uic the transient starts from an
* operating point solved with the plates held there
.ic v(xstage.A)={pol*vout + (1-pol)*vin} v(xstage.B)={(1-pol)*vout + pol*vin}

.save i(vout) v(IN) v(OUT) v(xstage.A) v(xstage.B)

* no figure when the current still moves by more than 1 % over the last 1 ms,
* or when the plates have fallen closer than half of what the stage holds
.control
let worst = -1
let rejected = 0
foreach polarity 1 0
  alterparam pol = $polarity
  reset
  tran 1u 10m 0 50u
  meas tran current find i(vout) at=10m
  meas tran current_before find i(vout) at=9m
  let current = -current * 1e9
  let drift = 100 * abs(current + current_before * 1e9) / abs(current)
  let plates = v(xstage.a)[length(time) - 1] - v(xstage.b)[length(time) - 1]
  let held = v(out)[length(time) - 1] - v(in)[length(time) - 1]
  echo "polarity $polarity: $&current nA, drift over the last 1 ms $&drift %, plate a-b $&plates V"
  if drift gt 1
    let rejected = 1
  end
  if abs(plates) lt 0.5 * held
    let rejected = 1
  end
  if current gt worst
    let worst = current
  end
end
if rejected = 0
  echo "stage_ileak_na = $&worst"
end
.endc
.end
