v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass pair over the unity PMOS mirror} -300 -420 0 0 0.4 0.4 {}
T {W/L 5 for headroom at slow_cold, 540 um2 for 1/f noise} 60 -300 0 0 0.2 0.2 {}
T {cascodes in their own wells, tied to source} 60 -140 0 0 0.2 0.2 {}
T {150 mV saturation at 8 uA} 60 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=avdd}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=force}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=copy}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MP2
l=10.4u
w=52u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 20 -280 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} -20 -280 0 0 {name=l3 lab=n2}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP0
l=1u
w=24u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=n2}
C {lab_pin.sym} -20 -120 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 20 -90 0 0 {name=l8 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -280 0 0 {name=MP3
l=10.4u
w=52u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -310 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 260 -280 0 0 {name=l10 lab=avdd}
C {lab_pin.sym} 220 -280 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 260 -250 0 0 {name=l12 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -120 0 0 {name=MP1
l=1u
w=24u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -150 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 260 -120 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 260 -90 0 0 {name=l16 lab=copy}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -120 0 0 {name=MPHN2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 0 {name=l100 lab=avdd}
C {lab_pin.sym} 460 -120 0 0 {name=l101 lab=en}
C {lab_pin.sym} 500 -90 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 500 -120 0 0 {name=l103 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -120 0 0 {name=MPHN3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -150 0 0 {name=l104 lab=avdd}
C {lab_pin.sym} 660 -120 0 0 {name=l105 lab=en}
C {lab_pin.sym} 700 -90 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 700 -120 0 0 {name=l107 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -120 0 0 {name=MPHCOPY
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -150 0 0 {name=l108 lab=avdd}
C {lab_pin.sym} 860 -120 0 0 {name=l109 lab=en}
C {lab_pin.sym} 900 -90 0 0 {name=l110 lab=copy}
C {lab_pin.sym} 900 -120 0 0 {name=l111 lab=avdd}
T {hold pull-ups: mirror sources and the trim mirror input to avdd} 480 -60 0 0 0.2 0.2 {}
