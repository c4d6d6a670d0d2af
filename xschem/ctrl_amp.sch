v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input folded cascode driving the CE sink, with a sink limit and a floor for CE} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vre}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=re}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ce}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1A
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=re}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, weak inversion, area for offset} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1B
l=4u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vre}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNT
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {2 uA tail, low saturation voltage} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {1 uA reference, low saturation voltage for the tail} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNP
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNC
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPB
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=avdd}
T {0.5 uA branches} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPN
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 330 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 320 270 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPCP
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=avdd}
T {cascode bias} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNCN
l=12u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
T {cascode bias} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP1A
l=8u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=fa}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=avdd}
T {1.5 uA fold sources} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MP1B
l=8u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP2A
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=da}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=fa}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MP2B
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=g}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 320 570 0 0 {name=l55 lab=fb}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN4A
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=da}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=na}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MN4B
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=g}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN3A
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=na}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=da}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=vss}
T {load mirror} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MN3B
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=da}
C {lab_pin.sym} 1520 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNO
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=ce}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=g}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=sk}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {CE sink, saturated at 0.6 V and 38 uA at slow_cold, above the limit device} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MPO
l=8u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 930 0 0 {name=l77 lab=ce}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 320 870 0 0 {name=l79 lab=avdd}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=avdd}
T {4 uA standing current} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l81 lab=cz}
C {lab_pin.sym} 600 930 0 0 {name=l82 lab=vss}
T {1 pF with RZ rolls off the loop above 1 MHz for large Rs} 640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=RZ
w=0.5e-6
l=24.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 870 0 0 {name=l83 lab=g}
C {lab_pin.sym} 900 930 0 0 {name=l84 lab=cz}
T {80k, zero near 2 MHz} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CL
model=cap_cmim
w=100e-6
l=100e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l85 lab=cl}
C {lab_pin.sym} 1200 930 0 0 {name=l86 lab=vss}
T {15 pF lag} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 900 0 0 {name=RL
w=0.5e-6
l=1235e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 870 0 0 {name=l87 lab=g}
C {lab_pin.sym} 1500 930 0 0 {name=l88 lab=cl}
T {4M, lag zero near 2.7 kHz keeps the full DC gain} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNL
l=2u
w=200u
ng=100
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l200 lab=sk}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=vlim}
C {lab_pin.sym} 20 1230 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l203 lab=vss}
T {sink limit, 100 replica fingers, below MNO so that its source sits on vss like the replica's} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MNLR
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 0 {name=l204 lab=vlim}
C {lab_pin.sym} 280 1200 0 0 {name=l205 lab=vlim}
C {lab_pin.sym} 320 1230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l207 lab=vss}
T {limit replica, one finger at 1 uA} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MPL
l=8u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 0 0 {name=l208 lab=vlim}
C {lab_pin.sym} 580 1200 0 0 {name=l209 lab=vbp}
C {lab_pin.sym} 620 1170 0 0 {name=l210 lab=avdd}
C {lab_pin.sym} 620 1200 0 0 {name=l211 lab=avdd}
T {1 uA copy of the bias} 640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CLG
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l212 lab=vlim}
C {lab_pin.sym} 900 1230 0 0 {name=l213 lab=vss}
T {0.6 pF, damps the back-off loop} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RF1
w=0.5e-6
l=405e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 0 0 {name=l214 lab=vre}
C {lab_pin.sym} 1200 1230 0 0 {name=l215 lab=vfl}
T {1.31M over 1.60M, floor at 0.55 of vre} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1200 0 0 {name=RF2
w=0.5e-6
l=495e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1170 0 0 {name=l216 lab=vfl}
C {lab_pin.sym} 1500 1230 0 0 {name=l217 lab=vss}
T {0.34 uA from vre} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPFT
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l218 lab=ft}
C {lab_pin.sym} -20 1500 0 0 {name=l219 lab=vbp}
C {lab_pin.sym} 20 1470 0 0 {name=l220 lab=avdd}
C {lab_pin.sym} 20 1500 0 0 {name=l221 lab=avdd}
T {0.5 uA clamp tail} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=MPF1
l=4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1530 0 0 {name=l222 lab=co}
C {lab_pin.sym} 280 1500 0 0 {name=l223 lab=ce}
C {lab_pin.sym} 320 1470 0 0 {name=l224 lab=ft}
C {lab_pin.sym} 320 1500 0 0 {name=l225 lab=avdd}
T {clamp pair, weak inversion} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MPF2
l=4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1530 0 0 {name=l226 lab=cm}
C {lab_pin.sym} 580 1500 0 0 {name=l227 lab=vfl}
C {lab_pin.sym} 620 1470 0 0 {name=l228 lab=ft}
C {lab_pin.sym} 620 1500 0 0 {name=l229 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MNF1
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1470 0 0 {name=l230 lab=co}
C {lab_pin.sym} 880 1500 0 0 {name=l231 lab=cm}
C {lab_pin.sym} 920 1530 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l233 lab=vss}
T {clamp load mirror} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MNF2
l=8u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 0 0 {name=l234 lab=cm}
C {lab_pin.sym} 1180 1500 0 0 {name=l235 lab=cm}
C {lab_pin.sym} 1220 1530 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l237 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CF
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l238 lab=co}
C {lab_pin.sym} 1500 1530 0 0 {name=l239 lab=vss}
T {1.35 pF, dominant pole of the clamp} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNS
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l240 lab=sd}
C {lab_pin.sym} -20 1800 0 0 {name=l241 lab=co}
C {lab_pin.sym} 20 1830 0 0 {name=l242 lab=ce}
C {lab_pin.sym} 20 1800 0 0 {name=l243 lab=vss}
T {floor follower, up to 100 uA into CE, off with co near vss in normal use} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1800 0 0 {name=MPS
l=1u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1830 0 0 {name=l244 lab=sd}
C {lab_pin.sym} 280 1800 0 0 {name=l245 lab=sd}
C {lab_pin.sym} 320 1770 0 0 {name=l246 lab=avdd}
C {lab_pin.sym} 320 1800 0 0 {name=l247 lab=avdd}
T {follower current sense, ten fingers} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MPK
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1830 0 0 {name=l248 lab=kb}
C {lab_pin.sym} 580 1800 0 0 {name=l249 lab=sd}
C {lab_pin.sym} 620 1770 0 0 {name=l250 lab=avdd}
C {lab_pin.sym} 620 1800 0 0 {name=l251 lab=avdd}
T {one finger, a tenth of the follower current} 640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MNK
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1770 0 0 {name=l252 lab=kb}
C {lab_pin.sym} 880 1800 0 0 {name=l253 lab=kb}
C {lab_pin.sym} 920 1830 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MNK2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l256 lab=vlim}
C {lab_pin.sym} 1180 1800 0 0 {name=l257 lab=kb}
C {lab_pin.sym} 1220 1830 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l259 lab=vss}
T {takes it from the replica feed, and the limit backs off until the follower carries about 9 uA} 1240 1850 0 0 0.2 0.2 {}
