* kahtra model bridge: rail against a dc harvester level and the rail current
* harvester behind its 500 ohm, held at each dc level in turn
vharv h AC2 dc 0
rharv h AC1 500
xfbr AC1 AC2 RAIL 0 kahtra_fbr
iload RAIL 0 dc 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach load 0 2e-6 5e-6 10e-6 20e-6 40e-6
  alter iload dc = $load
  dc vharv 0.2 0.8 0.02
  let vh = v(h) - v(ac2)
  let vrail = v(rail)
  let iload = 0 * vh + $load
  wrdata model_bridge.txt vh vrail iload
  destroy all
end
.endc
.end
