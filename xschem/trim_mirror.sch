v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS trim mirror, k = (54 + code + half/2)/77} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=in}
C {opin.sym} -400 -580 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=code0}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=code1}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=code2}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=code3}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=code4}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=code5}
C {ipin.sym} -400 -260 0 0 {name=p12 lab=half}
T {cascode bias from ib} -100 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -640 0 0 {name=MBA
l=2u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -670 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -80 -610 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -120 -640 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -80 -640 0 0 {name=l4 lab=vss}
T {cascode density at 4 uA} -60 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -500 0 0 {name=MBB
l=4u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -530 0 0 {name=l5 lab=nb}
C {lab_pin.sym} -80 -470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -120 -500 0 0 {name=l7 lab=nb}
C {lab_pin.sym} -80 -500 0 0 {name=l8 lab=vss}
T {sets the leg drain near 0.55 V at tt} -60 -560 0 0 0.2 0.2 {}
T {diode side, 77 units} 200 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -640 0 0 {name=MCD
l=2u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -670 0 0 {name=l9 lab=in}
C {lab_pin.sym} 220 -610 0 0 {name=l10 lab=y}
C {lab_pin.sym} 180 -640 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 220 -640 0 0 {name=l12 lab=vss}
T {wide cascode in weak inversion} 240 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MSD
l=1u
w=77u
ng=77
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 0 {name=l13 lab=dd}
C {lab_pin.sym} 220 -470 0 0 {name=l14 lab=y}
C {lab_pin.sym} 180 -500 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 220 -500 0 0 {name=l16 lab=vss}
T {always on, copies the leg switch drop} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -360 0 0 {name=MN2
l=30u
w=77u
ng=77
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -390 0 0 {name=l17 lab=dd}
C {lab_pin.sym} 220 -330 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 -360 0 0 {name=l19 lab=in}
C {lab_pin.sym} 220 -360 0 0 {name=l20 lab=vss}
T {unit 1u/30u: low gm/I and large area for 1/f noise} 240 -420 0 0 0.2 0.2 {}
T {output legs} 560 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -640 0 0 {name=MCO
l=2u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 0 {name=l21 lab=out}
C {lab_pin.sym} 580 -610 0 0 {name=l22 lab=x}
C {lab_pin.sym} 540 -640 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 580 -640 0 0 {name=l24 lab=vss}
T {same as MCD} 600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -500 0 0 {name=MSLB
l=1u
w=54u
ng=54
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 0 {name=l25 lab=dB}
C {lab_pin.sym} 580 -470 0 0 {name=l26 lab=x}
C {lab_pin.sym} 540 -500 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 580 -500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -360 0 0 {name=MNLB
l=30u
w=54u
ng=54
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -390 0 0 {name=l29 lab=dB}
C {lab_pin.sym} 580 -330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 540 -360 0 0 {name=l31 lab=in}
C {lab_pin.sym} 580 -360 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -500 0 0 {name=MSL0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -530 0 0 {name=l33 lab=d0}
C {lab_pin.sym} 780 -470 0 0 {name=l34 lab=x}
C {lab_pin.sym} 740 -500 0 0 {name=l35 lab=code0}
C {lab_pin.sym} 780 -500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -360 0 0 {name=MNL0
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -390 0 0 {name=l37 lab=d0}
C {lab_pin.sym} 780 -330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 740 -360 0 0 {name=l39 lab=in}
C {lab_pin.sym} 780 -360 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -500 0 0 {name=MSL1
l=1u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -530 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 980 -470 0 0 {name=l42 lab=x}
C {lab_pin.sym} 940 -500 0 0 {name=l43 lab=code1}
C {lab_pin.sym} 980 -500 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -360 0 0 {name=MNL1
l=30u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -390 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 980 -330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 940 -360 0 0 {name=l47 lab=in}
C {lab_pin.sym} 980 -360 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -500 0 0 {name=MSL2
l=1u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -530 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 1180 -470 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1140 -500 0 0 {name=l51 lab=code2}
C {lab_pin.sym} 1180 -500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -360 0 0 {name=MNL2
l=30u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -390 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 1180 -330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1140 -360 0 0 {name=l55 lab=in}
C {lab_pin.sym} 1180 -360 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -500 0 0 {name=MSL3
l=1u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -530 0 0 {name=l57 lab=d3}
C {lab_pin.sym} 1380 -470 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1340 -500 0 0 {name=l59 lab=code3}
C {lab_pin.sym} 1380 -500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -360 0 0 {name=MNL3
l=30u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -390 0 0 {name=l61 lab=d3}
C {lab_pin.sym} 1380 -330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1340 -360 0 0 {name=l63 lab=in}
C {lab_pin.sym} 1380 -360 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -500 0 0 {name=MSL4
l=1u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -530 0 0 {name=l65 lab=d4}
C {lab_pin.sym} 1580 -470 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1540 -500 0 0 {name=l67 lab=code4}
C {lab_pin.sym} 1580 -500 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -360 0 0 {name=MNL4
l=30u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -390 0 0 {name=l69 lab=d4}
C {lab_pin.sym} 1580 -330 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1540 -360 0 0 {name=l71 lab=in}
C {lab_pin.sym} 1580 -360 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -500 0 0 {name=MSL5
l=1u
w=32u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -530 0 0 {name=l73 lab=d5}
C {lab_pin.sym} 1780 -470 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1740 -500 0 0 {name=l75 lab=code5}
C {lab_pin.sym} 1780 -500 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -360 0 0 {name=MNL5
l=30u
w=32u
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -390 0 0 {name=l77 lab=d5}
C {lab_pin.sym} 1780 -330 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1740 -360 0 0 {name=l79 lab=in}
C {lab_pin.sym} 1780 -360 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -500 0 0 {name=MSLH
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -530 0 0 {name=l81 lab=dh}
C {lab_pin.sym} 1980 -470 0 0 {name=l82 lab=x}
C {lab_pin.sym} 1940 -500 0 0 {name=l83 lab=half}
C {lab_pin.sym} 1980 -500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -360 0 0 {name=MNLH
l=60u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -390 0 0 {name=l85 lab=dh}
C {lab_pin.sym} 1980 -330 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1940 -360 0 0 {name=l87 lab=in}
C {lab_pin.sym} 1980 -360 0 0 {name=l88 lab=vss}
T {half unit as double length, narrow devices match poorly} 2000 -280 0 0 0.2 0.2 {}
