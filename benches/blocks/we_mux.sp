* we_mux on resistance, off leakage and bus capacitance
Vavdd avdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vmid mid 0 1.65

* on resistance: we1 parked with 8 uA, we2 selected with 12 uA, 1 uA through its sense switch
Vpark_r park_r 0 1.65
Vforce_r force_r 0 1.65
Iwe1_r 0 we1_r 8u
Iwe2_r 0 we2_r 11u
Isense_r 0 sense_r 1u
Xres avdd 0 force_r sense_r park_r we1_r we2_r we3_r we4_r ical_r
+ low high high low low high low high low high
+ high low low high high low high low high low
+ we_mux

* off leakage: nothing selected or parked, force stepped by 0.3 V either side of the pins
.param force_step=0.3
Vforce_up force_up 0 {1.65 + force_step}
Vforce_mid force_mid 0 1.65
Vforce_down force_down 0 {1.65 - force_step}
Xleak_up avdd 0 force_up mid mid we1_u we2_u we3_u we4_u ical_u
+ low high low high low high low high low high
+ low high low high low high low high low high
+ we_mux
Xleak_mid avdd 0 force_mid mid mid we1_m we2_m we3_m we4_m ical_m
+ low high low high low high low high low high
+ low high low high low high low high low high
+ we_mux
Xleak_down avdd 0 force_down mid mid we1_d we2_d we3_d we4_d ical_d
+ low high low high low high low high low high
+ low high low high low high low high low high
+ we_mux
Vwe1_u we1_u 0 1.65
Vwe2_u we2_u 0 1.65
Vwe3_u we3_u 0 1.65
Vwe4_u we4_u 0 1.65
Vical_u ical_u 0 1.65
Vwe1_m we1_m 0 1.65
Vwe2_m we2_m 0 1.65
Vwe3_m we3_m 0 1.65
Vwe4_m we4_m 0 1.65
Vical_m ical_m 0 1.65
Vwe1_d we1_d 0 1.65
Vwe2_d we2_d 0 1.65
Vwe3_d we3_d 0 1.65
Vwe4_d we4_d 0 1.65
Vical_d ical_d 0 1.65

* bus capacitance: we1 selected, the others parked, every pin held at 1.65 V
Vforce_c force_c 0 1.65 ac 1
Vsense_c sense_c 0 1.65 ac 1
Xcap_force avdd 0 force_c mid mid mid mid mid mid mid
+ high low low high low high low high low high
+ low high high low high low high low high low
+ we_mux
Xcap_sense avdd 0 mid sense_c mid mid mid mid mid mid
+ high low low high low high low high low high
+ low high high low high low high low high low
+ we_mux

.control
set num_threads=1
op
let park_ohm = (v(we1_r) - v(park_r)) / 8u
let force_ohm = (v(we2_r) - v(force_r)) / 12u
let sense_ohm = (v(sense_r) - v(we2_r)) / 1u
print park_ohm force_ohm sense_ohm

* current out of the force bus into each pin, less the same pin at zero bias
let we1_up_pa = (i(vwe1_u) - i(vwe1_m)) * 1e12
let we2_up_pa = (i(vwe2_u) - i(vwe2_m)) * 1e12
let we3_up_pa = (i(vwe3_u) - i(vwe3_m)) * 1e12
let we4_up_pa = (i(vwe4_u) - i(vwe4_m)) * 1e12
let ical_up_pa = (i(vical_u) - i(vical_m)) * 1e12
let we1_down_pa = (i(vwe1_m) - i(vwe1_d)) * 1e12
let ical_down_pa = (i(vical_m) - i(vical_d)) * 1e12
print we1_up_pa we2_up_pa we3_up_pa we4_up_pa ical_up_pa we1_down_pa ical_down_pa
let force_bus_up_pa = -i(vforce_up) * 1e12
let force_bus_mid_pa = -i(vforce_mid) * 1e12
print force_bus_up_pa force_bus_mid_pa

ac lin 1 1meg 1meg
let force_ff = -imag(i(vforce_c)) / (2 * pi * 1e6) * 1e15
let sense_ff = -imag(i(vsense_c)) / (2 * pi * 1e6) * 1e15
print force_ff sense_ff
.endc
.end
