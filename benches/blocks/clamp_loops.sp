* clamp_loops: loop gain of the CE floor clamp and of the limit back-off, with the RE lead or the CE lead open
.include $ROOT/benches/blocks/ctrl_amp_loops.spice
.include $ROOT/benches/lib/cell.spice

.param rs=1k cdl=10n re_lead=1e12 ce_lead=10
Vavdd avdd 0 {vdd}
Vvre vre 0 1.0
Iib 0 ib 1u
Xamp avdd 0 vre re ce ib ce_clamp vlim vlim_gate ctrl_amp_loops

* floor clamp, broken at the gate of MPF1
Vfloor ce_clamp ce dc 0 ac 0
Ifloor 0 ce_clamp dc 0 ac 0

* back-off, broken at the gate of MNL
Vbackoff vlim_gate vlim dc 0 ac 0
Ibackoff 0 vlim_gate dc 0 ac 0

* pins, each leaking 10 MOhm to avdd
Cce ce 0 5p
Rce_leak ce avdd 10meg
Cre re 0 5p
Rre_leak re avdd 10meg

* leads, 10 Ohm closed and 1 TOhm open
Rce_lead ce cell_ce {ce_lead}
Rre_lead re sol {re_lead}

* four Randles sites on parked WEs, 4 uA on the first
Vpark park 0 1.65
Vctl1 ictl1 0 4
Vctl0 ictl0 0 0
Rpark1 we1 park 100
Rpark2 we2 park 100
Rpark3 we3 park 100
Rpark4 we4 park 100
Xs1 we1 sol ictl1 randles_site rs={rs} cdl={cdl} rct=1meg
Xs2 we2 sol ictl0 randles_site rs={rs} cdl={cdl} rct=1meg
Xs3 we3 sol ictl0 randles_site rs={rs} cdl={cdl} rct=1meg
Xs4 we4 sol ictl0 randles_site rs={rs} cdl={cdl} rct=1meg
Rce cell_ce sol {rs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ce ce_clamp vlim vlim_gate vre xamp.co xamp.g vfloor#branch vbackoff#branch

* RE lead open on every cell, then the CE lead open with RE connected
foreach openv 0 1
  if $openv = 0
    set lead = re
    set rs_list = ( 100 1k 10k )
    set cdl_list = ( 10n 100n 1u )
    alterparam re_lead = 1e12
    alterparam ce_lead = 10
  else
    set lead = ce
    set rs_list = ( 1k )
    set cdl_list = ( 100n )
    alterparam re_lead = 10
    alterparam ce_lead = 1e12
  end
  foreach rsv $rs_list
    foreach cdlv $cdl_list
      alterparam rs = $rsv
      alterparam cdl = $cdlv
      reset
      set case = {$lead}_open_rs{$rsv}_cdl{$cdlv}

      op
      let follower_ua = @n.xamp.xmns.nsg13_hv_nmos[ids] * 1e6
      let limit_ua = @n.xamp.xmnl.nsg13_hv_nmos[ids] * 1e6
      let floor_error_mv = (v(ce) - 0.55 * v(vre)) * 1e3
      echo "op $case ce=$&v(ce) co=$&v(xamp.co) g=$&v(xamp.g) follower=$&follower_ua uA limit=$&limit_ua uA"

      * A case off the floor, or with the limit still at full current, measures another
      * loop, so it stops the run.
      if abs(floor_error_mv) > 10 or follower_ua < 1 or limit_ua > 90
        echo "Error: clamp not engaged in $case"
        quit 1
      end
      destroy all

      alter @vfloor[acmag] = 1
      ac dec 20 1m 1g
      let tv = -v(ce) / v(ce_clamp)
      set voltage_plot = $curplot
      alter @vfloor[acmag] = 0
      alter @ifloor[acmag] = 1
      ac dec 20 1m 1g
      let ti = i(vfloor) / (1 - i(vfloor))
      let tv = {$voltage_plot}.tv
      set table = loop_floor_{$case}.dat
      wrdata $table tv ti
      alter @ifloor[acmag] = 0
      destroy all

      alter @vbackoff[acmag] = 1
      ac dec 20 1m 1g
      let tv = -v(vlim) / v(vlim_gate)
      set voltage_plot = $curplot
      alter @vbackoff[acmag] = 0
      alter @ibackoff[acmag] = 1
      ac dec 20 1m 1g
      let ti = i(vbackoff) / (1 - i(vbackoff))
      let tv = {$voltage_plot}.tv
      set table = loop_backoff_{$case}.dat
      wrdata $table tv ti
      alter @ibackoff[acmag] = 0
      destroy all
    end
  end
end
.endc
.end
