* we_loop: WE regulation loop gain, broken at the WE amplifier input, over the cell grid
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/controls.spice

.param rs=1k cdl=10n rct=100k ictl=1 site=1
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u
Xrefs vwe vpark vre vtop vcal bench_refs
Vctl ictl 0 {ictl}
Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs={rs} cdl={cdl} rct={rct}

Xctl en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b
+ static_controls_hv core=1 site={site} code=23
Xfront avdd 0 ibias we1 we2 we3 we4 ical ce re re vre vwe vpark vtop out sense sense_amp
+ ib_cmp en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b frontend
Xcmp avdd 0 dvdd out vcal 0 ib_cmp cmp strongarm
Cout out 0 5p

* series probe and shunt injection at the amplifier input
Vprobe sense_amp sense dc 0 ac 1
Iinj 0 sense_amp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the calibration site runs once, its parked neighbours at 1k, 10n, 100k, 1 uA
foreach sitev 1 0
  if $sitev = 0
    set rs_list = ( 1k )
    set cdl_list = ( 10n )
    set rct_list = ( 100k )
    set i_list = ( 1 )
  else
    set rs_list = ( 100 1k 10k )
    set cdl_list = ( 10n 100n 1u )
    set rct_list = ( 100k 1meg )
    set i_list = ( 0.1 1 8 )
  end
  foreach rsv $rs_list
    foreach cdlv $cdl_list
      foreach rctv $rct_list
        foreach iv $i_list
          alterparam site = $sitev
          alterparam rs = $rsv
          alterparam cdl = $cdlv
          alterparam rct = $rctv
          alterparam ictl = $iv
          reset

          alter @vprobe[acmag] = 1
          alter @iinj[acmag] = 0
          ac dec 20 1m 1g
          let tv = -v(sense) / v(sense_amp)
          set voltage_plot = $curplot

          alter @vprobe[acmag] = 0
          alter @iinj[acmag] = 1
          ac dec 20 1m 1g
          let ti = i(vprobe) / (1 - i(vprobe))
          let tv = {$voltage_plot}.tv

          set table = loop_site{$sitev}_rs{$rsv}_cdl{$cdlv}_rct{$rctv}_i{$iv}u.dat
          wrdata $table tv ti
          destroy all
        end
      end
    end
  end
end
.endc
.end
