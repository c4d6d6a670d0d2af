v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode with enable} -300 -340 0 0 0.4 0.4 {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=vn}
C {opin.sym} -300 -120 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1A
l=3u
w=96u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=tail}
T {input pair, weak inversion, area for offset} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1B
l=3u
w=96u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPT
l=4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=avdd}
T {8 uA tail} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPB
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPN
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPCP
l=8u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=avdd}
T {cascode bias, long diode leaves MP3 about 0.3 V} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNB
l=16u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {1 uA reference} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MN1A
l=16u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=fa}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {5 uA fold sinks, long for offset} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1B
l=16u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=fb}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNP
l=16u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNC
l=16u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNCN
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {cascode bias} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN2A
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=da}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=fa}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MN2B
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=fb}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP3A
l=4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=pa}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=da}
C {lab_pin.sym} 620 570 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=avdd}
T {load mirror} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MP3B
l=4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=da}
C {lab_pin.sym} 920 570 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP4A
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l65 lab=da}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MP4B
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 1520 570 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPI
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=enb}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=en}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=avdd}
T {enable inverter} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MNI
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=en}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNSW
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=ib}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vss}
T {off state, bias pulled to vss} 640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MPSW1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 930 0 0 {name=l85 lab=out}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=en}
C {lab_pin.sym} 920 870 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 920 900 0 0 {name=l88 lab=avdd}
T {off state, pass pair gates to avdd} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPSW2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1180 900 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1220 870 0 0 {name=l91 lab=avdd}
C {lab_pin.sym} 1220 900 0 0 {name=l92 lab=avdd}
C {sg13g2_pr/rhigh.sym} 1500 900 0 0 {name=RL
w=0.5e-6
l=2580e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 870 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1500 930 0 0 {name=l94 lab=vcp}
T {7.7M to vcp, about 54 dB. The loop then recharges a 10 nF site at 0.1 uA within the shortest settle, and the 1 uF shelves stay above 0 dB at fast_hot (near 2 mm one rises back through it)} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l95 lab=cz}
C {lab_pin.sym} 0 1230 0 0 {name=l96 lab=avdd}
T {0.73 pF, trades the Rs 100, 10 nF sites at the cold corners against the Rs 10k sites at fast_hot} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1200 0 0 {name=RZ
w=0.5e-6
l=16e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1170 0 0 {name=l97 lab=out}
C {lab_pin.sym} 300 1230 0 0 {name=l98 lab=cz}
T {48k, zero near 4.5 MHz, sets the gain at the 3 to 5 MHz crossing at Rs 10k} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MNHTAIL
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1370 0 0 {name=l200 lab=tail}
C {lab_pin.sym} 280 1400 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 320 1430 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNHFA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=l204 lab=fa}
C {lab_pin.sym} 580 1400 0 0 {name=l205 lab=enb}
C {lab_pin.sym} 620 1430 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MNHFB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 0 {name=l208 lab=fb}
C {lab_pin.sym} 880 1400 0 0 {name=l209 lab=enb}
C {lab_pin.sym} 920 1430 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNHDA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l212 lab=da}
C {lab_pin.sym} 1180 1400 0 0 {name=l213 lab=enb}
C {lab_pin.sym} 1220 1430 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MNHVCN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1370 0 0 {name=l216 lab=vcn}
C {lab_pin.sym} 1480 1400 0 0 {name=l217 lab=enb}
C {lab_pin.sym} 1520 1430 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l219 lab=vss}
T {hold clamps: tail, fold, mirror and cascode nodes to vss, so no node is left to leakage} 300 1460 0 0 0.2 0.2 {}
