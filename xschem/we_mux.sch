v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {electrode switches} -300 -520 0 0 0.4 0.4 {}
T {force switch, 2 kOhm at slow_cold} 40 -320 0 0 0.2 0.2 {}
T {sense switch, carries no current} 640 -320 0 0 0.2 0.2 {}
T {park switch, 100 Ohm at slow_cold for 8 uA} 1240 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=force}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=sense}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=vpark}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=we1}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=we2}
C {iopin.sym} -300 -180 0 0 {name=p8 lab=we3}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=we4}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=ical}
C {ipin.sym} -300 -60 0 0 {name=p11 lab=c1}
C {ipin.sym} -300 -20 0 0 {name=p12 lab=c1_b}
C {ipin.sym} -300 20 0 0 {name=p13 lab=c2}
C {ipin.sym} -300 60 0 0 {name=p14 lab=c2_b}
C {ipin.sym} -300 100 0 0 {name=p15 lab=c3}
C {ipin.sym} -300 140 0 0 {name=p16 lab=c3_b}
C {ipin.sym} -300 180 0 0 {name=p17 lab=c4}
C {ipin.sym} -300 220 0 0 {name=p18 lab=c4_b}
C {ipin.sym} -300 260 0 0 {name=p19 lab=cc}
C {ipin.sym} -300 300 0 0 {name=p20 lab=cc_b}
C {ipin.sym} -300 340 0 0 {name=p21 lab=p1}
C {ipin.sym} -300 380 0 0 {name=p22 lab=p1_b}
C {ipin.sym} -300 420 0 0 {name=p23 lab=p2}
C {ipin.sym} -300 460 0 0 {name=p24 lab=p2_b}
C {ipin.sym} -300 500 0 0 {name=p25 lab=p3}
C {ipin.sym} -300 540 0 0 {name=p26 lab=p3_b}
C {ipin.sym} -300 580 0 0 {name=p27 lab=p4}
C {ipin.sym} -300 620 0 0 {name=p28 lab=p4_b}
C {ipin.sym} -300 660 0 0 {name=p29 lab=pc}
C {ipin.sym} -300 700 0 0 {name=p30 lab=pc_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MNF1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=we1}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -300 0 0 {name=MPF1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 -330 0 0 {name=l5 lab=we1}
C {lab_pin.sym} 270 -300 0 0 {name=l6 lab=avdd}
C {lab_pin.sym} 230 -300 0 0 {name=l7 lab=c1_b}
C {lab_pin.sym} 270 -270 0 0 {name=l8 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=we1}
C {lab_pin.sym} 620 -300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 -300 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 620 -270 0 0 {name=l12 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -300 0 0 {name=MPS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 -330 0 0 {name=l13 lab=we1}
C {lab_pin.sym} 870 -300 0 0 {name=l14 lab=avdd}
C {lab_pin.sym} 830 -300 0 0 {name=l15 lab=c1_b}
C {lab_pin.sym} 870 -270 0 0 {name=l16 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MNP1
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 0 {name=l17 lab=we1}
C {lab_pin.sym} 1220 -300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 1220 -270 0 0 {name=l20 lab=vpark}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -300 0 0 {name=MPP1
l=0.45u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 -330 0 0 {name=l21 lab=we1}
C {lab_pin.sym} 1470 -300 0 0 {name=l22 lab=avdd}
C {lab_pin.sym} 1430 -300 0 0 {name=l23 lab=p1_b}
C {lab_pin.sym} 1470 -270 0 0 {name=l24 lab=vpark}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNF2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=we2}
C {lab_pin.sym} 20 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=c2}
C {lab_pin.sym} 20 -70 0 0 {name=l28 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -100 0 0 {name=MPF2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 -130 0 0 {name=l29 lab=we2}
C {lab_pin.sym} 270 -100 0 0 {name=l30 lab=avdd}
C {lab_pin.sym} 230 -100 0 0 {name=l31 lab=c2_b}
C {lab_pin.sym} 270 -70 0 0 {name=l32 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=we2}
C {lab_pin.sym} 620 -100 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 620 -70 0 0 {name=l36 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -100 0 0 {name=MPS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 -130 0 0 {name=l37 lab=we2}
C {lab_pin.sym} 870 -100 0 0 {name=l38 lab=avdd}
C {lab_pin.sym} 830 -100 0 0 {name=l39 lab=c2_b}
C {lab_pin.sym} 870 -70 0 0 {name=l40 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNP2
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 lab=we2}
C {lab_pin.sym} 1220 -100 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 1220 -70 0 0 {name=l44 lab=vpark}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -100 0 0 {name=MPP2
l=0.45u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 -130 0 0 {name=l45 lab=we2}
C {lab_pin.sym} 1470 -100 0 0 {name=l46 lab=avdd}
C {lab_pin.sym} 1430 -100 0 0 {name=l47 lab=p2_b}
C {lab_pin.sym} 1470 -70 0 0 {name=l48 lab=vpark}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNF3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l49 lab=we3}
C {lab_pin.sym} 20 100 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l51 lab=c3}
C {lab_pin.sym} 20 130 0 0 {name=l52 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 100 0 0 {name=MPF3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 70 0 0 {name=l53 lab=we3}
C {lab_pin.sym} 270 100 0 0 {name=l54 lab=avdd}
C {lab_pin.sym} 230 100 0 0 {name=l55 lab=c3_b}
C {lab_pin.sym} 270 130 0 0 {name=l56 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l57 lab=we3}
C {lab_pin.sym} 620 100 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l59 lab=c3}
C {lab_pin.sym} 620 130 0 0 {name=l60 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 100 0 0 {name=MPS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 70 0 0 {name=l61 lab=we3}
C {lab_pin.sym} 870 100 0 0 {name=l62 lab=avdd}
C {lab_pin.sym} 830 100 0 0 {name=l63 lab=c3_b}
C {lab_pin.sym} 870 130 0 0 {name=l64 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNP3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l65 lab=we3}
C {lab_pin.sym} 1220 100 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l67 lab=p3}
C {lab_pin.sym} 1220 130 0 0 {name=l68 lab=vpark}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 100 0 0 {name=MPP3
l=0.45u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 70 0 0 {name=l69 lab=we3}
C {lab_pin.sym} 1470 100 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 1430 100 0 0 {name=l71 lab=p3_b}
C {lab_pin.sym} 1470 130 0 0 {name=l72 lab=vpark}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNF4
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l73 lab=we4}
C {lab_pin.sym} 20 300 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l75 lab=c4}
C {lab_pin.sym} 20 330 0 0 {name=l76 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=MPF4
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 270 0 0 {name=l77 lab=we4}
C {lab_pin.sym} 270 300 0 0 {name=l78 lab=avdd}
C {lab_pin.sym} 230 300 0 0 {name=l79 lab=c4_b}
C {lab_pin.sym} 270 330 0 0 {name=l80 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MNS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l81 lab=we4}
C {lab_pin.sym} 620 300 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l83 lab=c4}
C {lab_pin.sym} 620 330 0 0 {name=l84 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 300 0 0 {name=MPS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 270 0 0 {name=l85 lab=we4}
C {lab_pin.sym} 870 300 0 0 {name=l86 lab=avdd}
C {lab_pin.sym} 830 300 0 0 {name=l87 lab=c4_b}
C {lab_pin.sym} 870 330 0 0 {name=l88 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNP4
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l89 lab=we4}
C {lab_pin.sym} 1220 300 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l91 lab=p4}
C {lab_pin.sym} 1220 330 0 0 {name=l92 lab=vpark}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 300 0 0 {name=MPP4
l=0.45u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 270 0 0 {name=l93 lab=we4}
C {lab_pin.sym} 1470 300 0 0 {name=l94 lab=avdd}
C {lab_pin.sym} 1430 300 0 0 {name=l95 lab=p4_b}
C {lab_pin.sym} 1470 330 0 0 {name=l96 lab=vpark}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNFC
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l97 lab=ical}
C {lab_pin.sym} 20 500 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l99 lab=cc}
C {lab_pin.sym} 20 530 0 0 {name=l100 lab=force}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 500 0 0 {name=MPFC
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 470 0 0 {name=l101 lab=ical}
C {lab_pin.sym} 270 500 0 0 {name=l102 lab=avdd}
C {lab_pin.sym} 230 500 0 0 {name=l103 lab=cc_b}
C {lab_pin.sym} 270 530 0 0 {name=l104 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MNSC
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l105 lab=ical}
C {lab_pin.sym} 620 500 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l107 lab=cc}
C {lab_pin.sym} 620 530 0 0 {name=l108 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 500 0 0 {name=MPSC
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 470 0 0 {name=l109 lab=ical}
C {lab_pin.sym} 870 500 0 0 {name=l110 lab=avdd}
C {lab_pin.sym} 830 500 0 0 {name=l111 lab=cc_b}
C {lab_pin.sym} 870 530 0 0 {name=l112 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNPC
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 0 {name=l113 lab=ical}
C {lab_pin.sym} 1220 500 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l115 lab=pc}
C {lab_pin.sym} 1220 530 0 0 {name=l116 lab=vpark}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 500 0 0 {name=MPPC
l=0.45u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 470 0 0 {name=l117 lab=ical}
C {lab_pin.sym} 1470 500 0 0 {name=l118 lab=avdd}
C {lab_pin.sym} 1430 500 0 0 {name=l119 lab=pc_b}
C {lab_pin.sym} 1470 530 0 0 {name=l120 lab=vpark}
