* settle: change-over from ical to WE1 and the settle after it, controls at the logic's times and no clock
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice

* setting 3 at full current, the other settings, and the charge of the change-over;
* settle_slowest runs setting 3 at 0.1 uA
.control
set cases = ( 3 4 5 6 7 8 )
.endc

.include $ROOT/benches/lib/settle_circuit.spice
.end
