v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {Switch and hold-side dummies} 60 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 -240 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -210 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {equal area with MP, so the two channel charges partly cancel} 250 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -240 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -210 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 -240 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 840 -270 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 840 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -240 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -270 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 -240 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1560 -210 0 1 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 1560 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half-width dummy takes back the hold-side half of the MN charge} 1690 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -240 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -210 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 2240 -240 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 2280 -270 0 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 2280 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {half-width dummy for MP} 2410 -280 0 0 0.2 0.2 {}
