* scan: one wake-up, then WE1 to WE4 at 1, 2, 4 and 8 uA read in turn
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/sequencer.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl1 ictl1 0 1
Vctl2 ictl2 0 2
Vctl3 ictl3 0 4
Vctl4 ictl4 0 8
Xcell we1 we2 we3 we4 ce re ical ictl1 ictl2 ictl3 ictl4 sensor_cell rs=1k cdl=10n rct=100k

* release at 0.503 ms, then sel steps every 150 us from 0.843 ms
Vclk clk_src 0 pulse(0 {dvdd} 0.4m 20n 20n 4.98u 10u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 20u 0 20.02u {dvdd})
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {dvdd} 0.503m {dvdd} 0.50302m 0)
Rpd pd_src pd 1k
Vsel0 sel0_src 0 pwl(0 0 0.843m 0 0.84302m {dvdd} 0.993m {dvdd} 0.99302m 0 1.143m 0 1.14302m {dvdd})
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 pwl(0 0 0.993m 0 0.99302m {dvdd})
Rsel1 sel1_src sel1 1k

* shortest settle
Vst1 settle1 0 0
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
save out vtop ready pd sel1 sel0 i(v.xcell.xs1.vam) i(v.xcell.xs2.vam) i(v.xcell.xs3.vam)
+ i(v.xcell.xs4.vam)
tran 1u 1.293m 0.49m 5u
let we1_i = i(v.xcell.xs1.vam)
let we2_i = i(v.xcell.xs2.vam)
let we3_i = i(v.xcell.xs3.vam)
let we4_i = i(v.xcell.xs4.vam)
wrdata scan.dat out vtop ready pd sel1 sel0 we1_i we2_i we3_i we4_i
.endc
.end
