* power-up circuit: supply ramp with power-down asserted, four sites of Cdl cdlv and 1 kOhm
* references first, or (refdelay) the supplies first and the references 200 us later
.param refdelay=0
Vavdd avdd 0 pwl(0 0 100u {vdd})
Vdvdd dvdd 0 pwl(0 0 100u {dvdd})
Ibias avdd ibias pwl(0 0 100u 2u)
Vref_scale scale 0 pwl(0 0 {refdelay} 0 {refdelay + 100u} 1)
Ewe nwe 0 scale 0 1.65
Rwe nwe vwe 100
Rpark nwe vpark 100
Ere nre 0 scale 0 1.0
Rre nre vre 100
Etop ntop 0 scale 0 2.6
Rtop ntop vtop 100
Ecal ncal 0 scale 0 1.8
Rcal ncal vcal 100
Vctl ictl 0 0
Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs=1k cdl={cdlv} rct=1meg

* hold: the logic parks every site and keeps ical on the buses, so those lines follow dvdd
* and the rest stay low
Xdut avdd 0 dvdd we1 we2 we3 we4 ce re vre vwe vpark vtop vcal ical ibias out cmp
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 dvdd dvdd dvdd dvdd dvdd dvdd 0 potentiostat
Cout out 0 5p

