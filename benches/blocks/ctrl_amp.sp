* ctrl_amp RE error over the CE load, supply current
Vsupply supply 0 {vdd}
Vvre vre 0 1.0
Iib 0 ib 1u
Xamp supply 0 vre re ce ib ctrl_amp

* cell stand-in, CE down to 0.6 V at 34 uA
Rce ce sol 11.8k
Rre sol re 100
Icell supply sol 0

.control
set num_threads=1
save re ce ib xamp.g i(Vsupply)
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
.endc
.end
