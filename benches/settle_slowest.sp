* settle_slowest: setting 3 on 1 uF at 10 kOhm and 0.1 uA, both signs of the step
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice

.control
set cases = ( 1 2 )
.endc

.include $ROOT/benches/lib/settle_circuit.spice
.end
