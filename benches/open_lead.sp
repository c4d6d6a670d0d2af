* open_lead: the RE lead and then the CE lead opened for 1 ms and reconnected, open pin leaking to a rail
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/controls.spice

* The CE lead opens 5 ms after the RE lead closes, since four parked 10 nF sites then
* recharge from the 4 uA that CE sources.
.param core=1 rs=1k cdl=10n leak=1
.param re_open=0.2m ce_open=6.2m open_time=1m make_time=20u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl1 ictl1 0 4
Vctl0 ictl0 0 0
Xcell we1 we2 we3 we4 ce_cell sol ical ictl1 ictl0 ictl0 ictl0 sensor_cell rs={rs} cdl={cdl} rct=1meg

Xctl en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink static_controls core={core} site=1 code=23
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p

* Each lead is a bench contact of 10 Ohm that opens to 1 TOhm. Its conductance moves on a
* log scale over make_time, so the contact does not ring the pin capacitances in one step.
Vre_state re_state 0 pwl(0 0 {re_open} 0 {re_open + make_time} 1
+ {re_open + open_time} 1 {re_open + open_time + make_time} 0)
Vce_state ce_state 0 pwl(0 0 {ce_open} 0 {ce_open + make_time} 1
+ {ce_open + open_time} 1 {ce_open + open_time + make_time} 0)
Bre_lead re sol i = v(re, sol) * 0.1 * exp(-25.328 * v(re_state))
Bce_lead ce ce_lead i = v(ce, ce_lead) * 0.1 * exp(-25.328 * v(ce_state))
Vce_meter ce_lead ce_cell 0

* pin leakage, 10 MOhm to avdd (leak 1) or to ground (leak 0)
Erail rail 0 avdd 0 {leak}
Rre_leak re rail 10meg
Rce_leak ce rail 10meg

* The floor clamp takes over from the limit within a few microseconds. ngspice has stopped
* there, or at a reconnection, on a time step too small at reltol 1e-4, 5e-5 and 2e-5 (the
* last in the planted ctrl_amp_current_limit copy at fast_cold).
.option reltol=1e-5 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sol re re_state ce_state i(vce_meter) v(xcell.xs1.x) v(xcell.xs2.x) v(xcell.xs3.x) v(xcell.xs4.x)

* cells: 10 nF and 1 kOhm, then 1 uF and 10 kOhm; hold, then WE1 read; leak to avdd, then ground
foreach cellv 1 2
  if $cellv = 1
    alterparam rs = 1k
    alterparam cdl = 10n
    set cell = "10n_1k"
  else
    alterparam rs = 10k
    alterparam cdl = 1u
    set cell = "1u_10k"
  end
  foreach corev 0 1
    if $corev = 0
      set mode = hold
    else
      set mode = read
    end
    alterparam core = $corev
    foreach leakv 1 0
      if $leakv = 1
        set rail = avdd
      else
        set rail = ground
      end
      alterparam leak = $leakv
      reset
      tran 1u 9.2m 0 5u

      let dl1 = v(xcell.xs1.x) - v(sol)
      let dl2 = v(xcell.xs2.x) - v(sol)
      let dl3 = v(xcell.xs3.x) - v(sol)
      let dl4 = v(xcell.xs4.x) - v(sol)
      let ice = i(vce_meter)
      set table = open_lead_{$cell}_{$mode}_{$rail}.dat
      wrdata $table dl1 dl2 dl3 dl4 ice re re_state ce_state
      destroy all
    end
  end
end
.endc
.end
