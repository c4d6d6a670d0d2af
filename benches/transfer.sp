* transfer: WE-to-RE potential of every site and linearity, 0.1 to 8 uA on all sites
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/controls.spice

.param core=1 rct=100k
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs

* 10 kOhm sites leave CE the least headroom
Vctl ictl 0 4
Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs=10k cdl=10n rct={rct}

Xctl en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink static_controls core={core} site=1 code=23
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WE1 read, the others parked
dc Vctl 0.05 8.1 0.05
let iwe = i(v.xcell.xs1.vam)
let drop = v(vtop) - v(out)
let pot1 = v(we1) - v(re)
let pot2 = v(we2) - v(re)
let pot3 = v(we3) - v(re)
let pot4 = v(we4) - v(re)
wrdata transfer_read.dat iwe drop pot1 pot2 pot3 pot4

* hold: every site parked, core asleep
alterparam core=0
reset
dc Vctl 0.05 8.1 0.05
let pot1 = v(we1) - v(re)
let pot2 = v(we2) - v(re)
let pot3 = v(we3) - v(re)
let pot4 = v(we4) - v(re)
wrdata transfer_hold.dat pot1 pot2 pot3 pot4

* reading again with Rct at 1 MOhm, which moves the source value but not the true current
alterparam core=1
alterparam rct=1meg
reset
dc Vctl 0.05 8.1 0.05
let iwe = i(v.xcell.xs1.vam)
let drop = v(vtop) - v(out)
wrdata transfer_rct.dat iwe drop
.endc
.end
