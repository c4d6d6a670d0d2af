* we_amp open-loop gain, output range, supply current and enable
.include $ROOT/build/xschem/pass_mirror.spice

Vavdd avdd 0 {vdd}
Vsupply supply 0 {vdd}
Ven en 0 {vdd}
Vn vn 0 1.65
Vp vp vn 0
Iib 0 ib 1u
Xamp supply 0 vp vn out ib en we_amp
Xpass avdd out force copy en pass_mirror
Vforce force 0 1.65
Vcopy copy 0 0.8

* pass pair alone, for the gate range over 0.1 to 12 uA
Vgate gate 0 2
Xpass2 avdd gate force2 copy2 en pass_mirror
Vforce2 force2 0 1.65
Vcopy2 copy2 0 0.8

.control
set num_threads=1
save out gate vp vn ib i(Vsupply) i(Vforce2)
op
let idd_ua = -i(Vsupply)*1e6
let vib = v(ib)
print idd_ua vib

* gate voltage over the operating current
dc Vgate 0.8 3.0 1m
let iforce = i(Vforce2)
meas dc gate_12u find v(gate) when iforce=12u
meas dc gate_1u find v(gate) when iforce=1u
meas dc gate_100n find v(gate) when iforce=100n

* open-loop transfer
dc Vp -20m 20m 10u
let gain = deriv(v(out))
let gain_db = db(gain)
meas dc gain_peak_db max gain_db
meas dc out_gain65_lo find v(out) when gain_db=65 cross=1
meas dc out_gain65_hi find v(out) when gain_db=65 cross=last
meas dc out_gain56_lo find v(out) when gain_db=56 cross=1
meas dc out_gain56_hi find v(out) when gain_db=56 cross=last
meas dc vp_at_1v8 find v(vp) when v(out)=1.8
let offset_mv = (vp_at_1v8 - 1.65)*1e3
print offset_mv
meas dc gain_db_at_1v2 find gain_db when v(out)=1.2
meas dc gain_db_at_1v8 find gain_db when v(out)=1.8
meas dc gain_db_at_2v4 find gain_db when v(out)=2.4

* disabled, current taken from a transient because the off state leaves nodes floating
alter Ven dc=0
alter Iib dc=0
tran 1u 200u
let isupply = -i(Vsupply)*1e9
meas tran idd_off_na avg isupply from=150u to=200u
meas tran out_off find v(out) at=200u
.endc
.end
