* bench electrochemical cell: four Randles sites sharing CE and RE, calibration site, pin loads
* Each site's WE lead carries a 0 V ammeter (vam), which every figure takes as the true current;
* vfar measures the faradaic branch alone, without the double-layer charging current.
* The sensor current of a site follows its control node at 1 uA/V of lead current, so one DC sweep
* moves them all. At the set potential Rct returns Rs/(Rs + Rct) of the sensor current, so the
* source is scaled by 1 + Rs/Rct.

.subckt randles_site pin sol ictl rs=1k cdl=10n rct=100k
Vam pin lead 0
Rs lead x {rs}
Cdl x sol {cdl}
Vfar x faradaic 0
Rct faradaic interface {rct}
Veq interface sol 0.65
Gsens faradaic sol ictl 0 {1u * (1 + rs / rct)}
.ends randles_site

* returns to ground with the bench's 4 uA sink, so the WE loop never drives a bare pin
.subckt ical_site pin
Vam pin lead 0
Rs lead x 1k
Cdl x 0 10n
Ical x 0 4u
.ends ical_site

.subckt sensor_cell we1 we2 we3 we4 ce re ical ictl1 ictl2 ictl3 ictl4 rs=1k cdl=10n rct=100k
Xs1 we1 re ictl1 randles_site rs={rs} cdl={cdl} rct={rct}
Xs2 we2 re ictl2 randles_site rs={rs} cdl={cdl} rct={rct}
Xs3 we3 re ictl3 randles_site rs={rs} cdl={cdl} rct={rct}
Xs4 we4 re ictl4 randles_site rs={rs} cdl={cdl} rct={rct}
Rce ce re {rs}
Xcal ical ical_site

* pin loads
Cp1 we1 0 5p
Cp2 we2 0 5p
Cp3 we3 0 5p
Cp4 we4 0 5p
Cpce ce 0 5p
Cpre re 0 5p
Cpcal ical 0 5p
.ends sensor_cell

* references: vwe and vpark share one source on their own wires, 100 Ohm each
.subckt bench_refs vwe vpark vre vtop vcal vcal_level=1.8
Vwe_src nwe 0 1.65
Rwe nwe vwe 100
Rpark nwe vpark 100
Vre_src nre 0 1.0
Rre nre vre 100
Vtop_src ntop 0 2.6
Rtop ntop vtop 100
Vcal_src ncal 0 {vcal_level}
Rcal ncal vcal 100
.ends bench_refs
