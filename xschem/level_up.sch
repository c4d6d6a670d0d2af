v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd to avdd level shifter} -300 -520 0 0 0.4 0.4 {}
T {sized for 1.08 V of gate drive at slow_cold} 40 -320 0 0 0.2 0.2 {}
T {weak, so the pull-downs win at 1.08 V gate drive} 340 -320 0 0 0.2 0.2 {}
T {drives 1 pF} 940 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=dvdd}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=in}
C {opin.sym} -300 -300 0 0 {name=p5 lab=out}
C {opin.sym} -300 -260 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=dvdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=in_inverted}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=in_inverted}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 320 -300 0 0 {name=l10 lab=avdd}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=right}
C {lab_pin.sym} 320 -270 0 0 {name=l12 lab=left}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 620 -300 0 0 {name=l14 lab=avdd}
C {lab_pin.sym} 580 -300 0 0 {name=l15 lab=left}
C {lab_pin.sym} 620 -270 0 0 {name=l16 lab=right}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=left}
C {lab_pin.sym} 320 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=in}
C {lab_pin.sym} 320 -170 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=right}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=in_inverted}
C {lab_pin.sym} 620 -170 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 920 -300 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 880 -300 0 0 {name=l27 lab=left}
C {lab_pin.sym} 920 -270 0 0 {name=l28 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 0 {name=l29 lab=out}
C {lab_pin.sym} 920 -200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=left}
C {lab_pin.sym} 920 -170 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l34 lab=avdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l35 lab=right}
C {lab_pin.sym} 1220 -270 0 0 {name=l36 lab=out_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=out_b}
C {lab_pin.sym} 1220 -200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 lab=right}
C {lab_pin.sym} 1220 -170 0 0 {name=l40 lab=vss}
