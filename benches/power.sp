* power: supply power at zero sensor current, reading WE1 and then in hold, from transients
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/controls.spice

.param core=1
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl ictl 0 0
Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs=1k cdl=10n rct=1meg

Xctl en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink static_controls core={core} site=1 code=23
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p

.control
set num_threads=1
save i(vavdd) i(vdvdd)

* the bias source hangs on avdd, so it is counted with the supply
tran 1u 200u
meas tran iavdd avg i(vavdd) from=150u to=200u
meas tran idvdd avg i(vdvdd) from=150u to=200u
let active_uw = -1e6 * (@vavdd[dc] * iavdd + @vdvdd[dc] * idvdd)

alterparam core=0
reset
tran 1u 200u
meas tran iavdd avg i(vavdd) from=150u to=200u
meas tran idvdd avg i(vdvdd) from=150u to=200u
let hold_uw = -1e6 * (@vavdd[dc] * iavdd + @vdvdd[dc] * idvdd)
let active_uw = tran1.active_uw
print active_uw hold_uw
.endc
.end
