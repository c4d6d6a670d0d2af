* WE and CE loop gain over the cell grid, each by double injection at its amplifier input
.include $ROOT/build/xschem/pass_mirror.spice

Vavdd avdd 0 {vdd}
Ven en 0 {vdd}
Vset vwe_src 0 1.65
Rset vwe_src vwe 100
Vref vre_src 0 1.0
Rref vre_src vre 100
Vpark park 0 1.65
Vcopy copy 0 0.8
Iibw 0 ibw 1u
Iibc 0 ibc 1u

* WE loop: series and shunt injection between the sense switch and vp
Xwe avdd 0 vp vwe gate ibw en we_amp
Xpass avdd gate force copy en pass_mirror
Vinjw vp sense dc 0 ac 0
Iinjw 0 vp dc 0 ac 0
Rsense1 we1 sense 1k
Rforce1 we1 force 1k
* 1e12 stands for an open switch
Rsensec ical sense 1e12
Rforcec ical force 1e12
Rpark1 we1 park 1e12
Rpark2 we2 park 100
Rpark3 we3 park 100
Rpark4 we4 park 100

* CE loop: series and shunt injection between the RE pin and the re input
Xctrl avdd 0 vre re_in ce ibc ctrl_amp
Vinjc re_in re dc 0 ac 0
Iinjc 0 re_in dc 0 ac 0
Rce ce sol 1k
Rre sol re 1m
Cce ce 0 5p
Cre re 0 5p

* four Randles sites
Cpin1 we1 0 5p
Rs1 we1 x1 1k
Cdl1 x1 sol 100n
Rct1 x1 ox1 1meg
Vox1 ox1 sol 0.65
Isen1 x1 sol 1u
Cpin2 we2 0 5p
Rs2 we2 x2 1k
Cdl2 x2 sol 100n
Rct2 x2 ox2 1meg
Vox2 ox2 sol 0.65
Isen2 x2 sol 1u
Cpin3 we3 0 5p
Rs3 we3 x3 1k
Cdl3 x3 sol 100n
Rct3 x3 ox3 1meg
Vox3 ox3 sol 0.65
Isen3 x3 sol 1u
Cpin4 we4 0 5p
Rs4 we4 x4 1k
Cdl4 x4 sol 100n
Rct4 x4 ox4 1meg
Vox4 ox4 sol 0.65
Isen4 x4 sol 1u

* calibration site
Rcal ical icx 1k
Ccal icx 0 10n
Ical icx 0 0
Cical ical 0 5p

.control
set num_threads=1
save sense vp re re_in gate ce vinjw#branch vinjc#branch
let we_worst = 1000
let ce_worst = 1000
let we_ugf_at_worst = 0
let ce_ugf_at_worst = 0
set we_case = none
set ce_case = none

foreach rs 100 1000 10000
 foreach cdl 1e-8 1e-7 1e-6
  foreach rct 1e5 1e6
   foreach isen 1e-7 1e-6 8e-6
    alter Rce = $rs
    foreach k 1 2 3 4
     alter Rs$k = $rs
     alter Cdl$k = $cdl
     alter Rct$k = $rct
     alter @Isen$k[dc] = $isen
    end
    op
    echo "op rs=$rs cdl=$cdl rct=$rct isen=$isen gate=$&v(gate) ce=$&v(ce)"

    alter @vinjw[acmag] = 1
    alter @vinjc[acmag] = 0
    ac dec 20 10 100meg
    let tv = -v(sense)/v(vp)
    set voltage_plot = $curplot
    alter @vinjw[acmag] = 0
    alter @iinjw[acmag] = 1
    ac dec 20 10 100meg
    let ti = i(vinjw)/(1 - i(vinjw))
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180 + cph(t)*180/pi
    meas ac ugf1 when tdb=0 fall=1
    meas ac ugf2 when tdb=0 fall=last
    meas ac pm1 find tph at=ugf1
    meas ac pm2 find tph at=ugf2
    let pm = min(pm1, pm2)
    let ugf = ugf2
    if pm1 < pm2
     let ugf = ugf1
    end
    echo "we rs=$rs cdl=$cdl rct=$rct isen=$isen pm=$&pm ugf=$&ugf"
    if pm < we_worst
     let we_worst = pm
     let we_ugf_at_worst = ugf
     set we_case = "rs=$rs cdl=$cdl rct=$rct isen=$isen"
    end

    alter @iinjw[acmag] = 0
    alter @vinjc[acmag] = 1
    ac dec 20 10 100meg
    let tv = -v(re)/v(re_in)
    set voltage_plot = $curplot
    alter @vinjc[acmag] = 0
    alter @iinjc[acmag] = 1
    ac dec 20 10 100meg
    let ti = i(vinjc)/(1 - i(vinjc))
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180 + cph(t)*180/pi
    meas ac ugf1 when tdb=0 fall=1
    meas ac ugf2 when tdb=0 fall=last
    meas ac pm1 find tph at=ugf1
    meas ac pm2 find tph at=ugf2
    let pm = min(pm1, pm2)
    let ugf = ugf2
    if pm1 < pm2
     let ugf = ugf1
    end
    echo "ce rs=$rs cdl=$cdl rct=$rct isen=$isen pm=$&pm ugf=$&ugf"
    if pm < ce_worst
     let ce_worst = pm
     let ce_ugf_at_worst = ugf
     set ce_case = "rs=$rs cdl=$cdl rct=$rct isen=$isen"
    end
    alter @iinjc[acmag] = 0
    destroy all
   end
  end
 end
end

let we_pm_deg = we_worst
let ce_pm_deg = ce_worst
print we_pm_deg we_ugf_at_worst ce_pm_deg ce_ugf_at_worst
echo "we worst case: $we_case"
echo "ce worst case: $ce_case"

* calibration site selected, every cell site parked at a middle case
foreach k 1 2 3 4
 alter Rs$k = 1k
 alter Cdl$k = 100n
 alter Rct$k = 1meg
 alter @Isen$k[dc] = 1u
end
alter Rce = 1k
alter Rsense1 = 1e12
alter Rforce1 = 1e12
alter Rpark1 = 100
alter Rsensec = 1k
alter Rforcec = 1k
alter @Ical[dc] = 4u
op
echo "op cal gate=$&v(gate) ce=$&v(ce)"
alter @vinjw[acmag] = 1
ac dec 20 10 100meg
let tv = -v(sense)/v(vp)
set voltage_plot = $curplot
alter @vinjw[acmag] = 0
alter @iinjw[acmag] = 1
ac dec 20 10 100meg
let ti = i(vinjw)/(1 - i(vinjw))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180 + cph(t)*180/pi
meas ac we_cal_ugf when tdb=0 fall=last
meas ac we_cal_pm_deg find tph at=we_cal_ugf
.endc
.end
