* settle circuit and cases: the change-over from ical to WE1 with controls at the logic's
* times and no clock, for the decks settle.sp and settle_slowest.sp
.param settle=3072 isense=0.1 rsv=10k cdlv=1u rctv=1meg code=23 step=0
.param period=10u tbreak=35u tmake={tbreak + 5u} tsink={tmake + settle/2*period}
.param tready={tmake + settle*period} edge=20n

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias avdd ibias 2u

* The park line sits step below the set point, so a site joins the WE loop with that step
* (the offset and park drops of the design, -3 to +7 mV, set here on purpose).
Vwe_src nwe 0 1.65
Rwe nwe vwe 100
Vpark_src npark 0 {1.65 - step}
Rpark npark vpark 100
Vre_src nre 0 1.0
Rre nre vre 100
Vtop_src ntop 0 2.6
Rtop ntop vtop 100
Vcal_src ncal 0 1.8
Rcal ncal vcal 100
Vctl1 ictl1 0 {isense}
Vctl ictl 0 1
Xcell we1 we2 we3 we4 ce re ical ictl1 ictl ictl ictl sensor_cell rs={rsv} cdl={cdlv} rct={rctv}

* awake on ical after the search, so the operating point is WE1 parked in steady state
.param hi={dvdd}
Ven en_core 0 {hi}
Vt0 trim0 0 {hi*(code - 2*floor(code/2))}
Vt1 trim1 0 {hi*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {hi*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {hi*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {hi*(floor(code/16) - 2*floor(code/32))}
Vt5 trim5 0 {hi*(floor(code/32) - 2*floor(code/64))}
Vc2 con2 0 0
Vc3 con3 0 0
Vc4 con4 0 0
Vp2 park2 0 {hi}
Vp3 park3 0 {hi}
Vp4 park4 0 {hi}

* sink on a cycle ahead of the change-over, WE1 off the park line on the falling edge before
* it, buses from ical to WE1 on the rising edge, ical back on the park line on the falling
* edge after it, sink off halfway through the settle
Vp1_src p1_src 0 pwl(0 {hi} {tbreak} {hi} {tbreak + edge} 0)
Rp1 p1_src park1 1k
Vcc_src cc_src 0 pwl(0 {hi} {tmake} {hi} {tmake + edge} 0)
Rcc cc_src conc 1k
Vc1_src c1_src 0 pwl(0 0 {tmake} 0 {tmake + edge} {hi})
Rc1 c1_src con1 1k
Vpc_src pc_src 0 pwl(0 0 {tmake + period/2} 0 {tmake + period/2 + edge} {hi})
Rpc pc_src parkc 1k
Vhf_src hf_src 0 pwl(0 0 {tmake} 0 {tmake + edge} {hi})
Rhf hf_src half 1k
Vsk_src sk_src 0 pwl(0 0 {tmake - period} 0 {tmake - period + edge} {hi} {tsink} {hi} {tsink + edge} 0)
Rsk sk_src sink 1k
Vready ready 0 pwl(0 0 {tready} 0 {tready + edge} {hi})

* Comparator off on the sink's edge. The last strobe of the search is left out, because at
* a fixed code the latch can sit balanced on out and stall the transient; the wake bench
* runs the whole search.
Vcmp_src cmp_src 0 pwl(0 {hi} {tmake - period} {hi} {tmake - period + edge} 0)
Rcmp cmp_src en_cmp 1k
Vstb strobe 0 0

Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ en_core en_cmp strobe half trim0 trim1 trim2 trim3 trim4 trim5
+ con1 con2 con3 con4 conc park1 park2 park3 park4 parkc sink potentiostat
Cout out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vtop ready sink v(xcell.xs1.x) i(v.xcell.xs1.vam) i(v.xcell.xs1.vfar)

* cases: the slowest cell of settings 3, 2, 1 and 0 with the largest positive and negative
* steps, and a 10 nF, 100 Ohm site with no step for the charge of the change-over; the
* including deck chooses them in $cases, set in a control block ahead of the include
foreach case $cases
  set cycles = 3072
  set iv = 0.1
  set rv = 10k
  set cv = 1u
  set sv = 7m
  set label = s3_plus
  if $case = 2
    set sv = -3m
    set label = s3_minus
  end
  if $case = 3
    set iv = 8
    set label = s3_plus_8u
  end
  if $case = 4
    set cycles = 1024
    set rv = 1k
    set label = s2_plus
  end
  if $case = 5
    set cycles = 1024
    set rv = 100
    set sv = -3m
    set label = s2_minus
  end
  if $case = 6
    set cycles = 96
    set rv = 100
    set cv = 100n
    set sv = -3m
    set label = s1_minus
  end
  if $case = 7
    set cycles = 8
    set rv = 1k
    set cv = 10n
    set sv = -3m
    set label = s0_minus
  end
  if $case = 8
    set cycles = 8
    set rv = 100
    set cv = 10n
    set sv = 0
    set label = charge
  end
  alterparam settle = $cycles
  alterparam isense = $iv
  alterparam rsv = $rv
  alterparam cdlv = $cv
  alterparam step = $sv
  reset
  let stop = 80e-6 + $cycles * 10e-6
  tran 2u $&stop 0 20u
  let we1_i = i(v.xcell.xs1.vam)
  let we1_far = i(v.xcell.xs1.vfar)
  let dl = v(xcell.xs1.x)
  let step = 0 * time + $sv
  set table = settle_{$label}.dat
  wrdata $table out vtop ready sink dl we1_i we1_far step
  destroy all
end
.endc
