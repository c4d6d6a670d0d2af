* bias output currents and supply current
Vavdd avdd 0 {vdd}
Iref 0 ibias 2u

* controls step on one after the other at 20, 40 and 60 us, and all off at 80 us
Ven en 0 pwl(0 0 20u 0 20.02u {vdd} 80u {vdd} 80.02u 0)
Venb en_b 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 80u 0 80.02u {vdd})
Vcmp cmp 0 pwl(0 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0)
Vcmpb cmp_b 0 pwl(0 {vdd} 40u {vdd} 40.02u 0 80u 0 80.02u {vdd})
Vsink sink 0 pwl(0 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0)
Vsinkb sink_b 0 pwl(0 {vdd} 60u {vdd} 60.02u 0 80u 0 80.02u {vdd})

Xdut avdd 0 ibias en en_b cmp cmp_b sink sink_b ib_ctrl ib_we ib_trim ib_cmp isink bias

* consumer diodes stood in for by sources
Vctrl ib_ctrl 0 0.8
Vwe ib_we 0 0.8
Vtrim ib_trim 0 0.8
Vcmpload ib_cmp 0 0.8
Visink isink 0 1.65

.control
set num_threads=1
save ibias vavdd#branch vctrl#branch vwe#branch vtrim#branch vcmpload#branch visink#branch
foreach load 0.8 0.4 1.6
  alter vctrl dc=$load
  alter vwe dc=$load
  alter vtrim dc=$load
  alter vcmpload dc=$load
  tran 20n 100u
  echo "load at $load V"

  * hold: only ib_ctrl
  meas tran ctrl_hold avg i(vctrl) from=15u to=19.5u
  meas tran we_hold avg i(vwe) from=15u to=19.5u
  meas tran trim_hold avg i(vtrim) from=15u to=19.5u
  meas tran cmp_hold avg i(vcmpload) from=15u to=19.5u
  meas tran sink_hold avg i(visink) from=15u to=19.5u
  meas tran supply_hold avg i(vavdd) from=15u to=19.5u
  meas tran ibias_v find v(ibias) at=19.5u

  * everything on
  meas tran ctrl_on avg i(vctrl) from=75u to=79.5u
  meas tran we_on avg i(vwe) from=75u to=79.5u
  meas tran trim_on avg i(vtrim) from=75u to=79.5u
  meas tran cmp_on avg i(vcmpload) from=75u to=79.5u
  meas tran sink_on avg i(visink) from=75u to=79.5u
  meas tran supply_on avg i(vavdd) from=75u to=79.5u

  let ctrl_ua = ctrl_on * 1e6
  let we_ua = we_on * 1e6
  let trim_ua = trim_on * 1e6
  let cmp_ua = cmp_on * 1e6
  let sink_ua = -sink_on * 1e6
  print ctrl_ua we_ua trim_ua cmp_ua sink_ua
  let we_off_pa = we_hold * 1e12
  let trim_off_pa = trim_hold * 1e12
  let cmp_off_pa = cmp_hold * 1e12
  let sink_off_pa = -sink_hold * 1e12
  print we_off_pa trim_off_pa cmp_off_pa sink_off_pa

  * supply current less what the loads take
  let supply_hold_ua = (-supply_hold - ctrl_hold) * 1e6
  let supply_on_ua = (-supply_on - ctrl_on - we_on - trim_on - cmp_on) * 1e6
  print supply_hold_ua supply_on_ua ibias_v

  * ib_ctrl against the switching of the others, edges included
  meas tran ctrl_again avg i(vctrl) from=95u to=99.5u
  meas tran ctrl_peak max i(vctrl) from=19.5u to=99.5u
  meas tran ctrl_dip min i(vctrl) from=19.5u to=99.5u
  let ctrl_shift_pct = (ctrl_on - ctrl_hold) / ctrl_hold * 100
  let ctrl_return_pct = (ctrl_again - ctrl_hold) / ctrl_hold * 100
  let ctrl_glitch_pct = max(ctrl_peak - ctrl_hold, ctrl_hold - ctrl_dip) / ctrl_hold * 100
  print ctrl_shift_pct ctrl_return_pct ctrl_glitch_pct
end
.endc
.end
