* core: readout core alone, 0.1 to 8 uA drawn from the force node with sense joined to it
.param code=23

Vavdd avdd 0 {vdd}
Vwe_src nwe 0 1.65
Rwe nwe vwe 100
Vtop_src ntop 0 2.6
Rtop ntop vtop 100

* the bias block's two 1 uA copies
Iwe avdd ib_we 1u
Itrim avdd ib_trim 1u

* awake, code 23 with the half leg on, at avdd level from the shifters
.param hi={vdd}
Ven en_src 0 {hi}
Ren en_src en 1k
Vt0 t0_src 0 {hi*(code - 2*floor(code/2))}
Rt0 t0_src t0 1k
Vt1 t1_src 0 {hi*(floor(code/2) - 2*floor(code/4))}
Rt1 t1_src t1 1k
Vt2 t2_src 0 {hi*(floor(code/4) - 2*floor(code/8))}
Rt2 t2_src t2 1k
Vt3 t3_src 0 {hi*(floor(code/8) - 2*floor(code/16))}
Rt3 t3_src t3 1k
Vt4 t4_src 0 {hi*(floor(code/16) - 2*floor(code/32))}
Rt4 t4_src t4 1k
Vt5 t5_src 0 {hi*(floor(code/32) - 2*floor(code/64))}
Rt5 t5_src t5 1k
Vhf hf_src 0 {hi}
Rhf hf_src half 1k

* the multiplexer joins force and sense at the pin; the sensor sinks the current there
Xdut avdd 0 vwe pin pin vtop out ib_we ib_trim en t0 t1 t2 t3 t4 t5 half readout_core
Vam pin sensor 0
Isensor sensor 0 1u
Cpin pin 0 5p
Cout out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Isensor 0.1u 8u 0.05u
let iwe = i(vam)
let drop = v(vtop) - v(out)
let pin_mv = 1000 * (v(pin) - 1.65)
wrdata core.dat iwe drop pin_mv
.endc
.end
