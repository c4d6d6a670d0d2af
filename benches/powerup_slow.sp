* powerup_slow: the power-up of the powerup bench on four 1 uF sites, both orders
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.param cdlv=1u
.include $ROOT/benches/lib/powerup_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save re nre v(xcell.xs1.x) v(xcell.xs2.x) v(xcell.xs3.x) v(xcell.xs4.x)
tran 10u 3 0 1m
let dl1 = v(xcell.xs1.x) - v(re)
let dl2 = v(xcell.xs2.x) - v(re)
let dl3 = v(xcell.xs3.x) - v(re)
let dl4 = v(xcell.xs4.x) - v(re)
wrdata powerup_slow_references_first.dat re nre dl1 dl2 dl3 dl4
destroy all

alterparam refdelay=200u
reset
tran 10u 3 0 1m
let dl1 = v(xcell.xs1.x) - v(re)
let dl2 = v(xcell.xs2.x) - v(re)
let dl3 = v(xcell.xs3.x) - v(re)
let dl4 = v(xcell.xs4.x) - v(re)
wrdata powerup_slow_supply_first.dat re nre dl1 dl2 dl3 dl4
.endc
.end
