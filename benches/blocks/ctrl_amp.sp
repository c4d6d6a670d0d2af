* ctrl_amp RE error over the CE load, supply current, sink limit and CE floor
Vsupply supply 0 {vdd}
Vvre vre 0 1.0
Iib 0 ib 1u
Xamp supply 0 vre re ce ib ctrl_amp

* cell stand-in, CE down to 0.6 V at 34 uA
Rce ce sol 11.8k
Rre sol re 100
Icell supply sol 0

* RE above its set point, so the output sinks all it can into a forced CE
Iib_limit 0 ib_limit 1u
Vre_high re_high 0 1.2
Vforce ce_forced 0 1.0
Vsupply_limit supply_limit 0 {vdd}
Xlimit supply_limit 0 vre re_high ce_forced ib_limit ctrl_amp

* RE at avdd as with an open lead, CE fed by a current below the limit
Iib_floor 0 ib_floor 1u
Vsupply_floor supply_floor 0 {vdd}
Ifeed supply_floor ce_floor 0
Xfloor supply_floor 0 vre supply_floor ce_floor ib_floor ctrl_amp

.control
set num_threads=1
save re ce ib xamp.g xamp.co i(Vsupply) i(Vforce) i(Vsupply_floor) ce_floor
op
let idd_ua = -i(Vsupply)*1e6
let vib = v(ib)
print idd_ua vib

dc Icell 0 35u 0.5u
let error_mv = (v(re) - 1.0)*1e3
meas dc re_error_0_mv find error_mv at=0
meas dc re_error_32u_mv find error_mv at=32u
meas dc re_error_max_mv max error_mv from=0 to=34u
meas dc re_error_min_mv min error_mv from=0 to=34u
meas dc ce_at_34u find v(ce) at=34u
meas dc gate_at_34u find v(xamp.g) at=34u
meas dc gate_at_0 find v(xamp.g) at=0
meas dc clamp_out_at_34u find v(xamp.co) at=34u

* sink limit over the CE span, then the floor that the clamp holds
dc Vforce 0.6 3.0 0.05
let sink_ua = -i(Vforce)*1e6
meas dc sink_limit_ua find sink_ua at=1.0
meas dc sink_limit_min_ua min sink_ua
meas dc sink_limit_max_ua max sink_ua

dc Ifeed 0 80u 1u
meas dc ce_floor_v find v(ce_floor) at=0
meas dc ce_floor_min_v min v(ce_floor)
meas dc ce_floor_max_v max v(ce_floor)
let floor_idd = -i(Vsupply_floor)*1e6
meas dc floor_idd_ua find floor_idd at=0
.endc
.end
