v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {map_cell  V-shaped map with capped crossbar current} -260 -420 0 0 0.4 0.4 {}
T {M2: gate at vss, a triode resistor\nat full drive (0.41 V, 4.5 uA at the\nvertex at tt); long so its resistance\nmatches R2's, and it rises with\ntemperature as mobility falls} -60 -320 0 0 0.15 0.15 {}
T {R2: rhigh, the other half of the load\n(0.43 V at the vertex at tt); with M2\nit keeps the falling branch's output\nresistance near 190 kOhm at tt, so\nabout 60 fF settles within a phase} -60 -220 0 0 0.15 0.15 {}
T {M1: short for gm, so R1\nsets the falling slope} -60 -20 0 0 0.15 0.15 {}
T {R1: degeneration, the falling slope\nfollows the load over R1; shorter puts\nff at 1.32 V into a period of 3, longer\nsplits the orbit at 1.08 V} -60 80 0 0 0.15 0.15 {}
T {M5: 7.7 x M7, caps M1 near 6.3 uA\nat tt, above the load's 4.5 uA, so\nthe falling branch reaches the vertex\nbefore the cap} -60 180 0 0 0.15 0.15 {}
T {M4: limiter on M3's drain, mirror\nof the ladder diode: 3.5 uA peak at\ntt, under the 3.6 uA crossbar cap;\nwide so that its bend lies above the\norbit at 1.08 to 1.32 V and 0 to 85 C} 140 -320 0 0 0.15 0.15 {}
T {M3: wide and short to keep\nthe follower drop low} 140 -120 0 0 0.15 0.15 {}
T {M6: 0.71 uA reference at tt,\nsame length as the ladder diode} 340 -320 0 0 0.15 0.15 {}
T {M7: 1:8 mirror diode} 340 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M2 l=4.4u w=0.775u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=load}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rhigh.sym} -80 -200 0 0 {name=R2 w=0.5e-6 l=29.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -230 0 1 {name=l5 lab=load}
C {lab_pin.sym} -80 -170 0 1 {name=l6 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.15u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l7 lab=vout}
C {lab_pin.sym} -120 0 0 0 {name=l8 lab=vin}
C {lab_pin.sym} -80 30 0 1 {name=l9 lab=source1}
C {lab_pin.sym} -80 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rhigh.sym} -80 100 0 0 {name=R1 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 70 0 1 {name=l11 lab=source1}
C {lab_pin.sym} -80 130 0 1 {name=l12 lab=source2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M5 l=2u w=3.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l13 lab=source2}
C {lab_pin.sym} -120 200 0 0 {name=l14 lab=vcap}
C {lab_pin.sym} -80 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M4 l=2u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 120 -270 0 1 {name=l19 lab=limited}
C {lab_pin.sym} 120 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l21 lab=limited}
C {lab_pin.sym} 80 -100 0 0 {name=l22 lab=vin}
C {lab_pin.sym} 120 -70 0 1 {name=l23 lab=vout}
C {lab_pin.sym} 120 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M6 l=2u w=0.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=vcap}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=2u w=0.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=vcap}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vcap}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=vin}
C {opin.sym} 500 0 0 0 {name=p2 lab=vout}
C {ipin.sym} -240 -10 0 0 {name=p3 lab=vb}
C {iopin.sym} 500 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 500 200 0 0 {name=p5 lab=vss}
