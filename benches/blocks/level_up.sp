* level_up delay, levels and idle current
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vdrive drive 0 pulse(0 {dvdd} 1u 20n 20n 4u 10u)
Rdrive drive in 100
Xdut avdd 0 dvdd in out out_b level_up
Cout out 0 1p
Coutb out_b 0 1p

.control
set num_threads=1
save in out out_b avdd dvdd vavdd#branch vdvdd#branch
tran 1n 10u

* delays from the input midpoint to the output midpoint
let half_in = v(dvdd)[0] / 2
let half_out = v(avdd)[0] / 2
meas tran delay_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran delay_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran delay_b_fall trig v(in) val=$&half_in rise=1 targ v(out_b) val=$&half_out fall=1
meas tran delay_b_rise trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&half_out rise=1
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let delay_b_fall_ns = delay_b_fall * 1e9
let delay_b_rise_ns = delay_b_rise * 1e9
print delay_rise_ns delay_fall_ns delay_b_fall_ns delay_b_rise_ns

* levels and idle current, in high then low
meas tran out_high_v find v(out) at=4.5u
meas tran out_b_low_v find v(out_b) at=4.5u
meas tran out_low_v find v(out) at=9.5u
meas tran out_b_high_v find v(out_b) at=9.5u
print out_high_v out_b_low_v out_low_v out_b_high_v
meas tran iavdd_high avg i(vavdd) from=4u to=4.9u
meas tran idvdd_high avg i(vdvdd) from=4u to=4.9u
meas tran iavdd_low avg i(vavdd) from=9u to=9.9u
meas tran idvdd_low avg i(vdvdd) from=9u to=9.9u
let iavdd_high_na = -iavdd_high * 1e9
let idvdd_high_na = -idvdd_high * 1e9
let iavdd_low_na = -iavdd_low * 1e9
let idvdd_low_na = -idvdd_low * 1e9
print iavdd_high_na idvdd_high_na iavdd_low_na idvdd_low_na
.endc
.end
