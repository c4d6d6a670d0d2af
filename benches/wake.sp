* wake: release from a 5 ms hold, trim search on ical, then a reading of WE1 at 4 uA
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/sequencer.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl ictl 0 4
Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs=1k cdl=10n rct=100k

* clock idles through the hold and starts 100 us before the release
Vclk clk_src 0 pulse(0 {dvdd} 4.9m 20n 20n 4.98u 10u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 20u 0 20.02u {dvdd})
Rrst rst_src rst_n 1k
* release 0.1 us after a rising edge, so the synchroniser loses almost a whole cycle
Vpd pd_src 0 pwl(0 {dvdd} 5.0001m {dvdd} 5.00012m 0)
Rpd pd_src pd 1k
Vsel1 sel1 0 0
Vsel0 sel0 0 0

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

* Five trim bits switch at once at the first trial code. With the default tolerance ngspice
* cannot step past that instant in some netlist orders and corners, and at 1e-4 one sample
* rejected a step behind an event that the Icarus bridge had already taken (time reversal).
.option reltol=3e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vtop vcal ical pd half strobe ready code5 code4 code3 code2 code1 code0
+ i(v.xcell.xs1.vam) i(v.xcell.xcal.vam)
tran 1u 5.4m 4.99m 5u
let we1_i = i(v.xcell.xs1.vam)
let ical_i = i(v.xcell.xcal.vam)
wrdata wake.dat out vtop vcal ical pd half strobe ready code5 code4 code3 code2 code1 code0
+ we1_i ical_i
.endc
.end
