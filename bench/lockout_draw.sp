* kahtra lockout_draw: current from VOUT into the lockout alone with RUN high

* rail above the rise point, so RUN has one dc state
vrail RAIL 0 0.45
vout VOUT 0 1.5
xlockout RAIL VOUT RUN 0 kahtra_lockout
crun RUN 0 5f

* the divider carries picoamperes, below the default abstol of 1 pA
.option abstol=1e-15

.control
op
let ivout_na = -i(vout) * 1e9
let run_v = v(run)
echo "run_v = $&run_v"
if run_v gt 0.5 * v(rail)
  echo "ivout_na = $&ivout_na"
end
.endc
.end
