* readout core: WE amplifier, pass pair and mirrors, trim array, transimpedance resistor

.subckt readout_core avdd vss vwe sense force vtop out ib_we ib_trim en
+ t0 t1 t2 t3 t4 t5 half

Xamp avdd vss sense vwe gate ib_we en we_amp
Xpass avdd gate force copy en pass_mirror
Xtrim avdd vss copy out ib_trim t0 t1 t2 t3 t4 t5 half trim_mirror
Xres vtop out vss out_res


.ends readout_core
