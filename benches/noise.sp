* noise: input-referred current noise of WE1 at 4 uA on the 1 uF, 200 kOhm cell (.noise estimate)
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/controls.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl ictl 0 4

* WE1 site written out, so that its sensor source can be the noise input
Vam1 we1 lead1 0
Rs1 lead1 x1 1k
Cdl1 x1 re 1u
Rct1 x1 interface1 200k
Veq1 interface1 re 0.65
Isens x1 re dc 4u ac 1
Xs2 we2 re ictl randles_site rs=1k cdl=1u rct=200k
Xs3 we3 re ictl randles_site rs=1k cdl=1u rct=200k
Xs4 we4 re ictl randles_site rs=1k cdl=1u rct=200k
Rce ce re 1k
Xcal ical ical_site
Cp1 we1 0 5p
Cp2 we2 0 5p
Cp3 we3 0 5p
Cp4 we4 0 5p
Cpce ce 0 5p
Cpre re 0 5p
Cpcal ical 0 5p

Xctl en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink static_controls core=1 site=1 code=23
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Isens dec 10 0.1 1k
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* one point with a summary lists every device's part at 1 Hz
destroy all
noise v(out) Isens dec 1 1 1 1
print all > noise_devices.txt
.endc
.end
