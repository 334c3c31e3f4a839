* kahtra model lockout: rail at which RUN falls, V_OUT held at 1.0 V
.param vout=1.0

* rail from a source behind 500 ohm, slowly down through the fall point and back up
vsup s 0 pwl 0 0.40 10u 0.40 210u 0.18 410u 0.40
rsup s RAIL 500
xlockout RAIL VOUT RUN 0 kahtra_lockout
crun RUN 0 5f
vout VOUT 0 {vout}

.save v(RAIL) v(RUN)
.tran 20n 410u 0 100n

* RUN is a rail-domain level, so it is read against half the rail
.control
run
let run_level = v(run) - 0.5 * v(rail)
meas tran v_fall find v(rail) when run_level=0 fall=1
.endc
.end
