* analog front end: bias, control amplifier, multiplexer and readout core
* The parent joins sense to sense_in and re to re_in; the loop benches break one of them.

.subckt frontend avdd vss ibias we1 we2 we3 we4 ical ce re re_in vre vwe vpark vtop out
+ sense sense_in ib_cmp en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b

Xbias avdd vss ibias en en_b cmpen cmpen_b sk sk_b ib_ctrl ib_we ib_trim ib_cmp force bias
Xctrl avdd vss vre re_in ce ib_ctrl ctrl_amp
Xmux avdd vss force sense vpark we1 we2 we3 we4 ical
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b we_mux
Xcore avdd vss vwe sense_in force vtop out ib_we ib_trim en t0 t1 t2 t3 t4 t5 hf readout_core

* estimated wire loads
Cw_force force vss 150f
Cw_ibctrl ib_ctrl vss 30f
Cw_ibwe ib_we vss 30f
Cw_ibtrim ib_trim vss 30f

.ends frontend

* potentiostat top: readout core, control amplifier, multiplexer, comparator, bias, shifters
* Logic-level ports run at dvdd; every control reaches the analog blocks through level_up.

.subckt potentiostat avdd vss dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical
+ ibias out cmp en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink

* level shifters
Xls_en avdd vss dvdd en_core en en_b level_up
Xls_cmp avdd vss dvdd en_cmp cmpen cmpen_b level_up
Xls_stb avdd vss dvdd strobe stb stb_b level_up
Xls_half avdd vss dvdd half hf hf_b level_up
Xls_t0 avdd vss dvdd trim0 t0 t0_b level_up
Xls_t1 avdd vss dvdd trim1 t1 t1_b level_up
Xls_t2 avdd vss dvdd trim2 t2 t2_b level_up
Xls_t3 avdd vss dvdd trim3 t3 t3_b level_up
Xls_t4 avdd vss dvdd trim4 t4 t4_b level_up
Xls_t5 avdd vss dvdd trim5 t5 t5_b level_up
Xls_c1 avdd vss dvdd con1 c1 c1_b level_up
Xls_c2 avdd vss dvdd con2 c2 c2_b level_up
Xls_c3 avdd vss dvdd con3 c3 c3_b level_up
Xls_c4 avdd vss dvdd con4 c4 c4_b level_up
Xls_cc avdd vss dvdd conc cc cc_b level_up
Xls_p1 avdd vss dvdd park1 p1 p1_b level_up
Xls_p2 avdd vss dvdd park2 p2 p2_b level_up
Xls_p3 avdd vss dvdd park3 p3 p3_b level_up
Xls_p4 avdd vss dvdd park4 p4 p4_b level_up
Xls_pc avdd vss dvdd parkc pc pc_b level_up
Xls_sk avdd vss dvdd sink sk sk_b level_up

* analog blocks
Xfront avdd vss ibias we1 we2 we3 we4 ical ce re re vre vwe vpark vtop out sense sense
+ ib_cmp en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b frontend
Xcmp avdd vss dvdd out vcal stb ib_cmp cmp strongarm

* estimated wire loads, buses and pins
Cw_sense sense vss 120f
Cw_out out vss 80f
Cw_we1 we1 vss 60f
Cw_we2 we2 vss 60f
Cw_we3 we3 vss 60f
Cw_we4 we4 vss 60f
Cw_ical ical vss 60f
Cw_ce ce vss 60f
Cw_re re vss 60f
Cw_vpark vpark vss 150f
Cw_vwe vwe vss 40f
Cw_vre vre vss 40f
Cw_vtop vtop vss 40f
Cw_vcal vcal vss 40f
Cw_ibias ibias vss 30f
Cw_ibcmp ib_cmp vss 30f
Cw_cmp cmp vss 10f

* estimated wire loads, shifted controls
Cw_en en vss 20f
Cw_en_b en_b vss 20f
Cw_cmpen cmpen vss 20f
Cw_cmpen_b cmpen_b vss 20f
Cw_stb stb vss 20f
Cw_hf hf vss 20f
Cw_t0 t0 vss 20f
Cw_t1 t1 vss 20f
Cw_t2 t2 vss 20f
Cw_t3 t3 vss 20f
Cw_t4 t4 vss 20f
Cw_t5 t5 vss 20f
Cw_c1 c1 vss 30f
Cw_c1_b c1_b vss 30f
Cw_c2 c2 vss 30f
Cw_c2_b c2_b vss 30f
Cw_c3 c3 vss 30f
Cw_c3_b c3_b vss 30f
Cw_c4 c4 vss 30f
Cw_c4_b c4_b vss 30f
Cw_cc cc vss 30f
Cw_cc_b cc_b vss 30f
Cw_p1 p1 vss 30f
Cw_p1_b p1_b vss 30f
Cw_p2 p2 vss 30f
Cw_p2_b p2_b vss 30f
Cw_p3 p3 vss 30f
Cw_p3_b p3_b vss 30f
Cw_p4 p4 vss 30f
Cw_p4_b p4_b vss 30f
Cw_pc pc vss 30f
Cw_pc_b pc_b vss 30f
Cw_sk sk vss 20f
Cw_sk_b sk_b vss 20f

.ends potentiostat
