v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {map_cell  V-shaped map with limited crossbar current} -260 -300 0 0 0.4 0.4 {}
T {M1 1.8/0.15: short and wide, so R1 sets the falling branch} -260 250 0 0 0.2 0.2 {}
T {R1 rhigh 0.5/31.5 (93 kOhm): linearises M1 and holds its full-input current near the limit} -260 270 0 0 0.2 0.2 {}
T {M2 0.26/4.4: triode load at a low vb, 2.2 uA at the vertex} -260 290 0 0 0.2 0.2 {}
T {M3 4.2/0.14: wide follower in subthreshold, body at its source for a 0.25 V drop} -260 310 0 0 0.2 0.2 {}
T {M4 0.47/4.4: limiter, 3.1 uA at full input, same length as M2 and the vb diode} -260 330 0 0 0.2 0.2 {}
T {M3 body needs an isolated p-well} 200 -150 0 0 0.2 0.2 {}
T {its junction to the vdd ring (18 to 21 fF on vout) is not extracted,
so the benches add the kit's isolbox} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M1 l=0.15u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -120 100 0 0 {name=l2 lab=vin}
C {lab_pin.sym} -80 130 0 1 {name=l3 lab=source1}
C {lab_pin.sym} -80 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} -80 190 0 0 {name=R1 w=0.5e-6 l=31.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 160 0 1 {name=l5 lab=source1}
C {lab_pin.sym} -80 220 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=M2 l=4.4u w=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l8 lab=vb}
C {lab_pin.sym} -80 -70 0 1 {name=l9 lab=vout}
C {lab_pin.sym} -80 -100 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.14u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=limited}
C {lab_pin.sym} 80 0 0 0 {name=l12 lab=vin}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=vout}
C {lab_pin.sym} 120 0 0 1 {name=l14 lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M4 l=4.4u w=0.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 80 -150 0 0 {name=l16 lab=vb}
C {lab_pin.sym} 120 -120 0 1 {name=l17 lab=limited}
C {lab_pin.sym} 120 -150 0 1 {name=l18 lab=vdd}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=vin}
C {opin.sym} 300 0 0 0 {name=p2 lab=vout}
C {ipin.sym} -240 -10 0 0 {name=p3 lab=vb}
C {iopin.sym} 300 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 300 200 0 0 {name=p5 lab=vss}
