* ce_loop: control loop gain (CE drive, RE sense), broken at the control amplifier input, over the cell grid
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
Xfront avdd 0 ibias we1 we2 we3 we4 ical ce re re_amp vre vwe vpark vtop out sense sense
+ ib_cmp en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf
+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b frontend
Xcmp avdd 0 dvdd out vcal 0 ib_cmp cmp strongarm
Cout out 0 5p

* loop probe at the amplifier input
Vprobe re_amp re dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach sitev 1 0
  foreach rsv 100 1k 10k
    foreach cdlv 10n 100n 1u
      foreach rctv 100k 1meg
        foreach iv 0.1 1 8
          * the calibration site runs once, its parked neighbours at 1k, 10n, 100k, 1 uA
          let skip = 0
          if $sitev = 0
            let skip = ($rsv <> 1k) | ($cdlv <> 10n) | ($rctv <> 100k) | ($iv <> 1)
          end
          if skip = 0
            alterparam site = $sitev
            alterparam rs = $rsv
            alterparam cdl = $cdlv
            alterparam rct = $rctv
            alterparam ictl = $iv
            reset
            ac dec 20 10 1g

            let loop = -v(re) / v(re_amp)
            wrdata loop_site$sitev-rs$rsv-cdl$cdlv-rct$rctv-i$iv.dat loop
            destroy all
          end
        end
      end
    end
  end
end

.endc
.end
