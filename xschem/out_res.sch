v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transimpedance resistor} -300 -260 0 0 0.4 0.4 {}
T {2 um wide for matching at the top of the trim range} 40 -120 0 0 0.2 0.2 {}
T {holds out through the strobe and filters kickback} 180 -60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vtop}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1
w=2e-6
l=282.6e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vtop}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=out}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=C1
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l3 lab=out}
C {lab_pin.sym} 160 -70 0 0 {name=l4 lab=vss}
