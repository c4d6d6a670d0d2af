* strongarm offset, kickback, decision time and idle supply

Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iib 0 ib 1u
* keeps ib defined once its source is set to zero
Rib ib 0 1G

* readout node as seen by the comparator
Vsrc src 0 1.8
Rsrc src inp 266k
Csrc inp 0 11p

* vcal with a step before the measured strobe to preset q
Vcal cal0 0 1.8
Vpre cal1 cal0 PULSE(0.2 0 4u 100n 100n 1 1)
Rcal cal1 inn 100

Vclk clk0 0 PULSE(0 {vdd} 1u 20n 20n 5u 20u)
Rclk clk0 clk 50

Xdut avdd 0 dvdd inp inn clk ib q strongarm
Cload q 0 5f

.control
set num_threads=1
save v(q) v(inp) v(clk) v(avdd) v(dvdd) i(Vdd) i(Vdvdd) v(xdut.pp) v(xdut.pn) v(xdut.ts) v(xdut.cn) v(ib)
op
let half = v(dvdd)/2
let clkstart = 0.1*v(avdd)
set half = "$&half"
set clkstart = "$&clkstart"

* preamplifier gain from two operating points
alter @Vpre[pulse] = [ 0 0 4u 100n 100n 1 1 ]
alter Vsrc dc = 1.802
op
let up = v(xdut.pp) - v(xdut.pn)
set up = "$&up"
alter Vsrc dc = 1.798
op
let gain = ($up - v(xdut.pp) + v(xdut.pn))/4m
echo "preamp_gain = $&gain"
let ts = v(xdut.ts)
let cn = v(xdut.cn)
echo "tail_v = $&ts"
echo "pair_drain_v = $&cn"
let vib = v(ib)
echo "vib = $&vib"
alter @Vpre[pulse] = [ 0.2 0 4u 100n 100n 1 1 ]

* offset by bisection on inp, q preset low by the first strobe
set low = "-0.01"
set high = "0.01"
repeat 12
  let mid = ($low + $high)/2
  set mid = "$&mid"
  let vin = 1.8 + $mid
  alter Vsrc dc = $&vin
  tran 5n 28u
  meas tran qend find v(q) at=27u
  if qend > $half
    set high = $mid
  else
    set low = $mid
  end
end
let offset_mv = 1000*($low + $high)/2
echo "offset_mv = $&offset_mv"

* kickback and decision at +1 mV
alter Vsrc dc = 1.801
tran 5n 28u
meas tran vin_before find v(inp) at=20.9u
meas tran vin_end find v(inp) at=26u
meas tran vin_low min v(inp) from=20.9u to=26u
meas tran vin_high max v(inp) from=20.9u to=26u
let kick_end_mv = 1000*(vin_end - vin_before)
let kick_peak_mv = 1000*max(vin_high - vin_before, vin_before - vin_low)
echo "kick_end_mv = $&kick_end_mv"
echo "kick_peak_mv = $&kick_peak_mv"
meas tran t_rise trig v(clk) val=$clkstart rise=2 targ v(q) val=$half rise=1
let t_up_ns = 1e9*t_rise
echo "t_up_ns = $&t_up_ns"
meas tran q_high find v(q) at=27u
echo "q_high = $&q_high"

* decision at -1 mV, q preset high
alter @Vpre[pulse] = [ -0.2 0 4u 100n 100n 1 1 ]
alter Vsrc dc = 1.799
tran 5n 28u
meas tran t_fall trig v(clk) val=$clkstart rise=2 targ v(q) val=$half fall=1
let t_down_ns = 1e9*t_fall
echo "t_down_ns = $&t_down_ns"
meas tran q_low find v(q) at=27u
echo "q_low = $&q_low"

* idle supply with ib removed and clk low
alter Iib dc = 0
tran 5n 28u
meas tran idd avg i(Vdd) from=27u to=28u
meas tran idvdd avg i(Vdvdd) from=27u to=28u
let idd_off_na = -1e9*idd
let idvdd_off_na = -1e9*idvdd
echo "idd_off_na = $&idd_off_na"
echo "idvdd_off_na = $&idvdd_off_na"
.endc
.end
