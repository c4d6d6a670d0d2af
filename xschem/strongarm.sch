v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier, StrongARM latch, SR latch and dvdd output} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -840 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -800 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=dvdd}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -640 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -600 0 0 {name=p7 lab=ib}
C {opin.sym} -400 -560 0 0 {name=p8 lab=q}
T {preamplifier, gain about 7 at tt} -100 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -60 -780 0 0 {name=RA1
w=1e-6
l=200e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -60 -810 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -60 -750 0 0 {name=l2 lab=pn}
C {sg13g2_pr/rhigh.sym} 100 -780 0 0 {name=RA2
w=1e-6
l=200e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -810 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 100 -750 0 0 {name=l4 lab=pp}
T {300 k loads} 140 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -660 0 0 {name=MA3
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -690 0 0 {name=l5 lab=pn}
C {lab_pin.sym} -60 -630 0 0 {name=l6 lab=cn}
C {lab_pin.sym} -100 -660 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} -60 -660 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -660 0 0 {name=MA4
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -690 0 0 {name=l9 lab=pp}
C {lab_pin.sym} 100 -630 0 0 {name=l10 lab=cp}
C {lab_pin.sym} 60 -660 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 100 -660 0 0 {name=l12 lab=vss}
T {cascodes keep the latch kickback off inp} 120 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -560 0 0 {name=MA1
l=5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -590 0 0 {name=l13 lab=cn}
C {lab_pin.sym} -60 -530 0 0 {name=l14 lab=ts}
C {lab_pin.sym} -100 -560 0 0 {name=l15 lab=inp}
C {lab_pin.sym} -60 -560 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -560 0 0 {name=MA2
l=5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -590 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 100 -530 0 0 {name=l18 lab=ts}
C {lab_pin.sym} 60 -560 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 100 -560 0 0 {name=l20 lab=vss}
T {300 um2 per side, 0.6 mV sigma} 120 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -440 0 0 {name=MB0
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -470 0 0 {name=l21 lab=ib}
C {lab_pin.sym} -60 -410 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -100 -440 0 0 {name=l23 lab=ib}
C {lab_pin.sym} -60 -440 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -440 0 0 {name=MT0
l=4u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -470 0 0 {name=l25 lab=ts}
C {lab_pin.sym} 100 -410 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 60 -440 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 100 -440 0 0 {name=l28 lab=vss}
T {2 uA tail, twice ib} 120 -490 0 0 0.2 0.2 {}
T {StrongARM latch, x1 falls when inp > inn} 400 -900 0 0 0.2 0.2 {}
T {long cross-coupled pair for matching, speed is not needed} 400 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -840 0 0 {name=MP7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -870 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 420 -810 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 380 -840 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 420 -840 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -840 0 0 {name=MP5
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -870 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 540 -810 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 500 -840 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 540 -840 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -840 0 0 {name=MP6
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -870 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 660 -810 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 620 -840 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 660 -840 0 0 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -840 0 0 {name=MP8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -870 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 780 -810 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 740 -840 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 780 -840 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -700 0 0 {name=MN3
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -730 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 540 -670 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 500 -700 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 540 -700 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -700 0 0 {name=MN4
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -730 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 660 -670 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 620 -700 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 660 -700 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=MP9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 420 -670 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 380 -700 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 420 -700 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -700 0 0 {name=MP10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -730 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} 780 -670 0 0 {name=l58 lab=a2}
C {lab_pin.sym} 740 -700 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 780 -700 0 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -560 0 0 {name=MN1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -590 0 0 {name=l61 lab=a1}
C {lab_pin.sym} 540 -530 0 0 {name=l62 lab=tl}
C {lab_pin.sym} 500 -560 0 0 {name=l63 lab=pp}
C {lab_pin.sym} 540 -560 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -560 0 0 {name=MN2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -590 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 660 -530 0 0 {name=l66 lab=tl}
C {lab_pin.sym} 620 -560 0 0 {name=l67 lab=pn}
C {lab_pin.sym} 660 -560 0 0 {name=l68 lab=vss}
T {16 um2, its offset divided by the preamplifier gain} 680 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -420 0 0 {name=MN0
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -450 0 0 {name=l69 lab=tl}
C {lab_pin.sym} 600 -390 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 560 -420 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 600 -420 0 0 {name=l72 lab=vss}
T {weak tail keeps the input pair near threshold, for matching} 620 -470 0 0 0.2 0.2 {}
T {equal loads on x1 and x2 whatever the stored state} 1000 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -840 0 0 {name=MP16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -870 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1020 -810 0 0 {name=l74 lab=s}
C {lab_pin.sym} 980 -840 0 0 {name=l75 lab=x1}
C {lab_pin.sym} 1020 -840 0 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -700 0 0 {name=MN16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 0 {name=l77 lab=s}
C {lab_pin.sym} 1020 -670 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 -700 0 0 {name=l79 lab=x1}
C {lab_pin.sym} 1020 -700 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -840 0 0 {name=MP17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -870 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 1140 -810 0 0 {name=l82 lab=r}
C {lab_pin.sym} 1100 -840 0 0 {name=l83 lab=x2}
C {lab_pin.sym} 1140 -840 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -700 0 0 {name=MN17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -730 0 0 {name=l85 lab=r}
C {lab_pin.sym} 1140 -670 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1100 -700 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 1140 -700 0 0 {name=l88 lab=vss}
T {NOR SR latch, holds through reset} 1300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -840 0 0 {name=MP11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -870 0 0 {name=l89 lab=avdd}
C {lab_pin.sym} 1320 -810 0 0 {name=l90 lab=m1}
C {lab_pin.sym} 1280 -840 0 0 {name=l91 lab=r}
C {lab_pin.sym} 1320 -840 0 0 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MP12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -730 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 1320 -670 0 0 {name=l94 lab=qh}
C {lab_pin.sym} 1280 -700 0 0 {name=l95 lab=qbh}
C {lab_pin.sym} 1320 -700 0 0 {name=l96 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -560 0 0 {name=MN11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -590 0 0 {name=l97 lab=qh}
C {lab_pin.sym} 1320 -530 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1280 -560 0 0 {name=l99 lab=r}
C {lab_pin.sym} 1320 -560 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -560 0 0 {name=MN12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -590 0 0 {name=l101 lab=qh}
C {lab_pin.sym} 1440 -530 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1400 -560 0 0 {name=l103 lab=qbh}
C {lab_pin.sym} 1440 -560 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -840 0 0 {name=MP13
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -870 0 0 {name=l105 lab=avdd}
C {lab_pin.sym} 1620 -810 0 0 {name=l106 lab=m2}
C {lab_pin.sym} 1580 -840 0 0 {name=l107 lab=s}
C {lab_pin.sym} 1620 -840 0 0 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=MP14
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -730 0 0 {name=l109 lab=m2}
C {lab_pin.sym} 1620 -670 0 0 {name=l110 lab=qbh}
C {lab_pin.sym} 1580 -700 0 0 {name=l111 lab=qh}
C {lab_pin.sym} 1620 -700 0 0 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -560 0 0 {name=MN13
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -590 0 0 {name=l113 lab=qbh}
C {lab_pin.sym} 1620 -530 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1580 -560 0 0 {name=l115 lab=s}
C {lab_pin.sym} 1620 -560 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -560 0 0 {name=MN14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -590 0 0 {name=l117 lab=qbh}
C {lab_pin.sym} 1740 -530 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1700 -560 0 0 {name=l119 lab=qh}
C {lab_pin.sym} 1740 -560 0 0 {name=l120 lab=vss}
T {dvdd inverter, thick gates take the avdd swing} 1900 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -840 0 0 {name=MP15
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -870 0 0 {name=l121 lab=dvdd}
C {lab_pin.sym} 1920 -810 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1880 -840 0 0 {name=l123 lab=qbh}
C {lab_pin.sym} 1920 -840 0 0 {name=l124 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -700 0 0 {name=MN15
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -730 0 0 {name=l125 lab=q}
C {lab_pin.sym} 1920 -670 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1880 -700 0 0 {name=l127 lab=qbh}
C {lab_pin.sym} 1920 -700 0 0 {name=l128 lab=vss}
