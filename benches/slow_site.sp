* slow_site: one wake-up on 1 uF sites, WE1 at 4 uA then WE2 at 0.1 uA, against the faradaic branch
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/sequencer.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl1 ictl1 0 4
Vctl2 ictl2 0 0.1
Vctl3 ictl3 0 4
Vctl4 ictl4 0 4
Xcell we1 we2 we3 we4 ce re ical ictl1 ictl2 ictl3 ictl4 sensor_cell rs=1k cdl=1u rct=1meg

* The operating point with the logic in d_cosim is not the hold state, so the double
* layers start far off. Eleven time constants of hold bring them to it, and only the last
* millisecond of hold is saved, for the check that they have stopped moving.

* release at 12.003 ms, WE2 selected at 19.003 ms, settle setting 2 (Rs*Cdl up to 1 ms)
Vclk clk_src 0 pulse(0 {dvdd} 11.9m 20n 20n 4.98u 10u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 20u 0 20.02u {dvdd})
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {dvdd} 12.003m {dvdd} 12.00302m 0)
Rpd pd_src pd 1k
Vsel0 sel0_src 0 pwl(0 0 19.003m 0 19.00302m {dvdd})
Rsel0 sel0_src sel0 1k
Vsel1 sel1 0 0
Vst1 settle1 0 {dvdd}
Vst0 settle0 0 0

Xlogic clk rst_n pd sel1 sel0 settle1 settle0 cmp ready code5 code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0 half en_core en_cmp strobe
+ con4 con3 con2 con1 park4 park3 park2 park1 conc parkc sink logic_bridge
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vtop ready pd sel1 sel0 i(v.xcell.xs1.vam) i(v.xcell.xs2.vam) i(v.xcell.xs1.vfar)
+ i(v.xcell.xs2.vfar) v(xcell.xs1.x) v(xcell.xs2.x) v(xcell.xs3.x) v(xcell.xs4.x)
tran 1u 26m 11m 5u
let we1_i = i(v.xcell.xs1.vam)
let we2_i = i(v.xcell.xs2.vam)
let we1_far = i(v.xcell.xs1.vfar)
let we2_far = i(v.xcell.xs2.vfar)
let dl1 = v(xcell.xs1.x)
let dl2 = v(xcell.xs2.x)
let dl3 = v(xcell.xs3.x)
let dl4 = v(xcell.xs4.x)
wrdata slow_site.dat out vtop ready pd sel1 sel0 we1_i we2_i we1_far we2_far dl1 dl2 dl3 dl4
.endc
.end
