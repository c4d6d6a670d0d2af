v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias distribution} -300 -520 0 0 0.4 0.4 {}
T {two units, 2 uA} 40 -20 0 0 0.2 0.2 {}
T {megohm filter, keeps the leg switching kicks off ib_ctrl} 340 180 0 0 0.2 0.2 {}
T {absorbs the leg switching charge} 20 180 0 0 0.2 0.2 {}
T {one unit per 1 uA leg} 340 -20 0 0 0.2 0.2 {}
T {cuts the leg when idle} 640 -170 0 0 0.2 0.2 {}
T {long, for output resistance over 0.4 to 1.6 V} 340 -470 0 0 0.2 0.2 {}
T {holds the gate at avdd when idle} 640 -620 0 0 0.2 0.2 {}
T {cmp_b and sink_b are not used} -300 160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=en_b}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=cmp}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=cmp_b}
C {ipin.sym} -300 -180 0 0 {name=p8 lab=sink}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=sink_b}
C {opin.sym} -300 -100 0 0 {name=p10 lab=ib_ctrl}
C {opin.sym} -300 -60 0 0 {name=p11 lab=ib_we}
C {opin.sym} -300 -20 0 0 {name=p12 lab=ib_trim}
C {opin.sym} -300 20 0 0 {name=p13 lab=ib_cmp}
C {opin.sym} -300 60 0 0 {name=p14 lab=isink}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0
l=10u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN8
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 320 230 0 0 {name=l8 lab=ctrl_gate}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=C1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 170 0 0 {name=l9 lab=ctrl_gate}
C {lab_pin.sym} 450 230 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C0
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 0 230 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=ctrl_ref}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=ctrl_gate}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=we_leg}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=cmp_leg}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=sink_leg}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 0 {name=l29 lab=we_ref}
C {lab_pin.sym} 620 -150 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 -150 0 0 {name=l31 lab=en}
C {lab_pin.sym} 620 -120 0 0 {name=l32 lab=we_leg}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MN6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 0 {name=l33 lab=cmp_ref}
C {lab_pin.sym} 920 -150 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 880 -150 0 0 {name=l35 lab=cmp}
C {lab_pin.sym} 920 -120 0 0 {name=l36 lab=cmp_leg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=MN7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -180 0 0 {name=l37 lab=isink}
C {lab_pin.sym} 1220 -150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=l39 lab=sink}
C {lab_pin.sym} 1220 -120 0 0 {name=l40 lab=sink_leg}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MP0
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -480 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 320 -450 0 0 {name=l42 lab=avdd}
C {lab_pin.sym} 280 -450 0 0 {name=l43 lab=ctrl_ref}
C {lab_pin.sym} 320 -420 0 0 {name=l44 lab=ctrl_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MP1
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -480 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 620 -450 0 0 {name=l46 lab=avdd}
C {lab_pin.sym} 580 -450 0 0 {name=l47 lab=we_ref}
C {lab_pin.sym} 620 -420 0 0 {name=l48 lab=we_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MP2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -480 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 920 -450 0 0 {name=l50 lab=avdd}
C {lab_pin.sym} 880 -450 0 0 {name=l51 lab=cmp_ref}
C {lab_pin.sym} 920 -420 0 0 {name=l52 lab=cmp_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -630 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 620 -600 0 0 {name=l54 lab=avdd}
C {lab_pin.sym} 580 -600 0 0 {name=l55 lab=en}
C {lab_pin.sym} 620 -570 0 0 {name=l56 lab=we_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MP4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -630 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} 920 -600 0 0 {name=l58 lab=avdd}
C {lab_pin.sym} 880 -600 0 0 {name=l59 lab=cmp}
C {lab_pin.sym} 920 -570 0 0 {name=l60 lab=cmp_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -450 0 0 {name=MP5
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -480 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 1520 -450 0 0 {name=l62 lab=avdd}
C {lab_pin.sym} 1480 -450 0 0 {name=l63 lab=ctrl_ref}
C {lab_pin.sym} 1520 -420 0 0 {name=l64 lab=ib_ctrl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -450 0 0 {name=MP6
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -480 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 1820 -450 0 0 {name=l66 lab=avdd}
C {lab_pin.sym} 1780 -450 0 0 {name=l67 lab=we_ref}
C {lab_pin.sym} 1820 -420 0 0 {name=l68 lab=ib_we}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -450 0 0 {name=MP7
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -480 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 2120 -450 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 2080 -450 0 0 {name=l71 lab=we_ref}
C {lab_pin.sym} 2120 -420 0 0 {name=l72 lab=ib_trim}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=MP8
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -480 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 2420 -450 0 0 {name=l74 lab=avdd}
C {lab_pin.sym} 2380 -450 0 0 {name=l75 lab=cmp_ref}
C {lab_pin.sym} 2420 -420 0 0 {name=l76 lab=ib_cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -150 0 0 {name=MN9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -180 0 0 {name=l300 lab=ib_trim}
C {lab_pin.sym} 2080 -150 0 0 {name=l301 lab=en_b}
C {lab_pin.sym} 2120 -120 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 2120 -150 0 0 {name=l303 lab=vss}
T {trim mirror bias to vss in hold} 2140 -100 0 0 0.2 0.2 {}
