* powerup: 100 us supply ramp with power-down asserted, RE settling on the 10 nF, 1 kOhm cell
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.param cdlv=10n
.include $ROOT/benches/lib/powerup_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save re nre
tran 1u 1.5m
wrdata powerup_references_first.dat re nre

alterparam refdelay=200u
reset
tran 1u 1.5m
wrdata powerup_supply_first.dat re nre
.endc
.end
