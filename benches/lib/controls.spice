* static logic-level controls for benches that run without the start-up logic
* core=1 reads site `site` at trim `code` with the half leg on; core=0 is hold, with ical on
* the park line and the buses.

.subckt static_controls en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink core=1 site=1 code=23

.param hi={dvdd}
Ven en_core 0 {core*hi}
Vcmp en_cmp 0 0
Vstb strobe 0 0
Vhalf half 0 {core*hi}
Vt0 trim0 0 {hi*(code - 2*floor(code/2))}
Vt1 trim1 0 {hi*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {hi*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {hi*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {hi*(floor(code/16) - 2*floor(code/32))}
Vt5 trim5 0 {hi*(floor(code/32) - 2*floor(code/64))}
Vc1 con1 0 {hi*core*(site == 1)}
Vc2 con2 0 {hi*core*(site == 2)}
Vc3 con3 0 {hi*core*(site == 3)}
Vc4 con4 0 {hi*core*(site == 4)}
Vcc conc 0 {hi*(1 - core)}
Vp1 park1 0 {hi*(1 - core*(site == 1))}
Vp2 park2 0 {hi*(1 - core*(site == 2))}
Vp3 park3 0 {hi*(1 - core*(site == 3))}
Vp4 park4 0 {hi*(1 - core*(site == 4))}
Vpc parkc 0 {hi}
Vsk sink 0 0
.ends static_controls

* the same at avdd level, for benches that drive the front end without the shifters
* site 0 selects the calibration site
.subckt static_controls_hv en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b
+ core=1 site=1 code=23

.param hi={vdd}
Ven en 0 {core*hi}
Venb en_b 0 {(1 - core)*hi}
Vcmp cmpen 0 0
Vcmpb cmpen_b 0 {hi}
Vsk sk 0 0
Vskb sk_b 0 {hi}
Vhf hf 0 {core*hi}
Vt0 t0 0 {hi*(code - 2*floor(code/2))}
Vt1 t1 0 {hi*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {hi*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {hi*(floor(code/8) - 2*floor(code/16))}
Vt4 t4 0 {hi*(floor(code/16) - 2*floor(code/32))}
Vt5 t5 0 {hi*(floor(code/32) - 2*floor(code/64))}
Vc1 c1 0 {hi*core*(site == 1)}
Vc1b c1_b 0 {hi*(1 - core*(site == 1))}
Vc2 c2 0 {hi*core*(site == 2)}
Vc2b c2_b 0 {hi*(1 - core*(site == 2))}
Vc3 c3 0 {hi*core*(site == 3)}
Vc3b c3_b 0 {hi*(1 - core*(site == 3))}
Vc4 c4 0 {hi*core*(site == 4)}
Vc4b c4_b 0 {hi*(1 - core*(site == 4))}
Vcc cc 0 {hi*(core*(site == 0) + 1 - core)}
Vccb cc_b 0 {hi*core*(site != 0)}
Vp1 p1 0 {hi*(1 - core*(site == 1))}
Vp1b p1_b 0 {hi*core*(site == 1)}
Vp2 p2 0 {hi*(1 - core*(site == 2))}
Vp2b p2_b 0 {hi*core*(site == 2)}
Vp3 p3 0 {hi*(1 - core*(site == 3))}
Vp3b p3_b 0 {hi*core*(site == 3)}
Vp4 p4 0 {hi*(1 - core*(site == 4))}
Vp4b p4_b 0 {hi*core*(site == 4)}
Vpc pc 0 {hi*(1 - core*(site == 0))}
Vpcb pc_b 0 {hi*core*(site == 0)}
.ends static_controls_hv
