* readout core: WE amplifier, pass pair and mirrors, trim array, transimpedance resistor

.subckt readout_core avdd vss vwe sense force vtop out ib_we ib_trim en
+ t0 t1 t2 t3 t4 t5 half

Xamp avdd vss sense vwe gate ib_we en we_amp
Xpass avdd gate force copy pass_mirror
Xtrim avdd vss copy out ib_trim t0 t1 t2 t3 t4 t5 half trim_mirror
Xres vtop out vss out_res

* estimated wire loads
Cw_gate gate vss 30f
Cw_copy copy vss 40f
Cw_out out vss 60f
Cw_sense sense vss 30f
Cw_force force vss 40f
Cw_ibwe ib_we vss 15f
Cw_ibtrim ib_trim vss 15f
Cw_en en vss 10f
Cw_t0 t0 vss 10f
Cw_t1 t1 vss 10f
Cw_t2 t2 vss 10f
Cw_t3 t3 vss 10f
Cw_t4 t4 vss 10f
Cw_t5 t5 vss 10f
Cw_half half vss 10f

.ends readout_core
