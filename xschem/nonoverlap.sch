v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -200 -360 0 0 {name=p2 lab=ph1}
C {opin.sym} -200 -320 0 0 {name=p3 lab=ph1b}
C {opin.sym} -200 -280 0 0 {name=p4 lab=ph2}
C {opin.sym} -200 -240 0 0 {name=p5 lab=ph2b}
C {opin.sym} -200 -200 0 0 {name=p6 lab=strobe}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
T {Clock input} 60 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MNIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 80 -240 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum input load on the host clock} 250 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -240 0 0 {name=MPIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -210 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 -240 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 840 -270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -240 0 0 {name=MNIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -270 0 1 {name=l9 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1520 -240 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1560 -210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -240 0 0 {name=MPIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -210 0 1 {name=l13 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2240 -240 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2280 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Set gates} 60 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNSET1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l17 sig_type=std_logic lab=set1}
C {lab_pin.sym} 80 -40 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 -10 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {PMOS 4x for the series stack} 250 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -40 0 0 {name=MNSET1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -70 0 1 {name=l21 sig_type=std_logic lab=set1}
C {lab_pin.sym} 800 -40 0 0 {name=l22 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 840 -10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -40 0 0 {name=MPSET1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -10 0 1 {name=l25 sig_type=std_logic lab=set1_stack}
C {lab_pin.sym} 1520 -40 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1560 -70 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -40 0 0 {name=MPSET1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -10 0 1 {name=l29 sig_type=std_logic lab=set1}
C {lab_pin.sym} 2240 -40 0 0 {name=l30 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 2280 -70 0 1 {name=l31 sig_type=std_logic lab=set1_stack}
C {lab_pin.sym} 2280 -40 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MNSET2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l33 sig_type=std_logic lab=set2}
C {lab_pin.sym} 80 160 0 0 {name=l34 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 120 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MNSET2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l37 sig_type=std_logic lab=set2}
C {lab_pin.sym} 800 160 0 0 {name=l38 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 840 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 160 0 0 {name=MPSET2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l41 sig_type=std_logic lab=set2_stack}
C {lab_pin.sym} 1520 160 0 0 {name=l42 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1560 130 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 160 0 0 {name=MPSET2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 190 0 1 {name=l45 sig_type=std_logic lab=set2}
C {lab_pin.sym} 2240 160 0 0 {name=l46 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 2280 130 0 1 {name=l47 sig_type=std_logic lab=set2_stack}
C {lab_pin.sym} 2280 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Phase drivers} 60 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNPRE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l49 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 80 360 0 0 {name=l50 sig_type=std_logic lab=set1}
C {lab_pin.sym} 120 390 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {PMOS 0.45u speeds the phase fall to match the complement} 250 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 360 0 0 {name=MPPRE1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=l53 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 800 360 0 0 {name=l54 sig_type=std_logic lab=set1}
C {lab_pin.sym} 840 330 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 360 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=MNDRV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 330 0 1 {name=l57 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 360 0 0 {name=l58 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 1560 390 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 360 0 1 {name=l60 sig_type=std_logic lab=vss}
T {drives two switch gates plus 5 fF wire} 1690 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 360 0 0 {name=MPDRV1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 390 0 1 {name=l61 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2240 360 0 0 {name=l62 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 2280 330 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 360 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MNPASS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l65 sig_type=std_logic lab=ph1_pass}
C {lab_pin.sym} 80 560 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 590 0 1 {name=l67 sig_type=std_logic lab=set1}
C {lab_pin.sym} 120 560 0 1 {name=l68 sig_type=std_logic lab=vss}
T {always-on pass gate stands in for the PRE stage delay} 250 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 560 0 0 {name=MPPASS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 590 0 1 {name=l69 sig_type=std_logic lab=ph1_pass}
C {lab_pin.sym} 800 560 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 530 0 1 {name=l71 sig_type=std_logic lab=set1}
C {lab_pin.sym} 840 560 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=MNDRVB1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 530 0 1 {name=l73 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1520 560 0 0 {name=l74 sig_type=std_logic lab=ph1_pass}
C {lab_pin.sym} 1560 590 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 560 0 1 {name=l76 sig_type=std_logic lab=vss}
T {0.45u / 0.45u keeps the complement within 10 ps of the phase} 1690 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 560 0 0 {name=MPDRVB1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 590 0 1 {name=l77 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 2240 560 0 0 {name=l78 sig_type=std_logic lab=ph1_pass}
C {lab_pin.sym} 2280 530 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 560 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MNPRE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l81 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 80 760 0 0 {name=l82 sig_type=std_logic lab=set2}
C {lab_pin.sym} 120 790 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 760 0 0 {name=MPPRE2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 790 0 1 {name=l85 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 800 760 0 0 {name=l86 sig_type=std_logic lab=set2}
C {lab_pin.sym} 840 730 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 760 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 760 0 0 {name=MNDRV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 730 0 1 {name=l89 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1520 760 0 0 {name=l90 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 1560 790 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 760 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 760 0 0 {name=MPDRV2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 790 0 1 {name=l93 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2240 760 0 0 {name=l94 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 2280 730 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 760 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MNPASS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l97 sig_type=std_logic lab=ph2_pass}
C {lab_pin.sym} 80 960 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 990 0 1 {name=l99 sig_type=std_logic lab=set2}
C {lab_pin.sym} 120 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 960 0 0 {name=MPPASS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 990 0 1 {name=l101 sig_type=std_logic lab=ph2_pass}
C {lab_pin.sym} 800 960 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 930 0 1 {name=l103 sig_type=std_logic lab=set2}
C {lab_pin.sym} 840 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MNDRVB2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 930 0 1 {name=l105 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1520 960 0 0 {name=l106 sig_type=std_logic lab=ph2_pass}
C {lab_pin.sym} 1560 990 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 960 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 960 0 0 {name=MPDRVB2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 990 0 1 {name=l109 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 2240 960 0 0 {name=l110 sig_type=std_logic lab=ph2_pass}
C {lab_pin.sym} 2280 930 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 960 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {ph1 fall to ph2 rise delay} 60 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1160 0 0 {name=MNTRIG l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1130 0 1 {name=l113 sig_type=std_logic lab=trig}
C {lab_pin.sym} 80 1160 0 0 {name=l114 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 1190 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1160 0 1 {name=l116 sig_type=std_logic lab=vss}
T {L 0.18u holds the strobe 0.2 ns behind the ph1 fall at ff_hot} 250 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1160 0 0 {name=MPTRIG l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1190 0 1 {name=l117 sig_type=std_logic lab=trig}
C {lab_pin.sym} 800 1160 0 0 {name=l118 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 840 1130 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1160 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1160 0 0 {name=MNSLOW1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1130 0 1 {name=l121 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1520 1160 0 0 {name=l122 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1560 1190 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {L 3u pull-down sets the ph1 fall to ph2 rise gap, fast reset by the PMOS} 1690 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1160 0 0 {name=MPSLOW1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1190 0 1 {name=l125 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 2240 1160 0 0 {name=l126 sig_type=std_logic lab=trig}
C {lab_pin.sym} 2280 1130 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1160 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1360 0 0 {name=MCAP1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1360 0 0 {name=l130 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 120 1390 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1360 0 1 {name=l132 sig_type=std_logic lab=vss}
T {gate load for the gap delay, 2 to 2.8 ns over the corners} 250 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1360 0 0 {name=MNSQ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1330 0 1 {name=l133 sig_type=std_logic lab=slow1b}
C {lab_pin.sym} 800 1360 0 0 {name=l134 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 840 1390 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1360 0 1 {name=l136 sig_type=std_logic lab=vss}
T {minimum size limits crowbar on the slow edge} 970 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1360 0 0 {name=MPSQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1390 0 1 {name=l137 sig_type=std_logic lab=slow1b}
C {lab_pin.sym} 1520 1360 0 0 {name=l138 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1560 1330 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1360 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1360 0 0 {name=MNLATE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1330 0 1 {name=l141 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 2240 1360 0 0 {name=l142 sig_type=std_logic lab=slow1b}
C {lab_pin.sym} 2280 1390 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1360 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MPLATE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1590 0 1 {name=l145 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 80 1560 0 0 {name=l146 sig_type=std_logic lab=slow1b}
C {lab_pin.sym} 120 1530 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {ph2 fall to ph1 rise delay} 60 1650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MNFALL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l149 sig_type=std_logic lab=ph2_fall}
C {lab_pin.sym} 80 1760 0 0 {name=l150 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 120 1790 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1760 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1760 0 0 {name=MPFALL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l153 sig_type=std_logic lab=ph2_fall}
C {lab_pin.sym} 800 1760 0 0 {name=l154 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 840 1730 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1760 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1760 0 0 {name=MNSLOW2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1730 0 1 {name=l157 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1520 1760 0 0 {name=l158 sig_type=std_logic lab=ph2_fall}
C {lab_pin.sym} 1560 1790 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1760 0 1 {name=l160 sig_type=std_logic lab=vss}
T {L 2u pull-down sets the ph2 fall to ph1 rise gap near 1 ns} 1690 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1760 0 0 {name=MPSLOW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1790 0 1 {name=l161 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 2240 1760 0 0 {name=l162 sig_type=std_logic lab=ph2_fall}
C {lab_pin.sym} 2280 1730 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1760 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1960 0 0 {name=MCAP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1930 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1960 0 0 {name=l166 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 120 1990 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1960 0 1 {name=l168 sig_type=std_logic lab=vss}
T {gate load for the shorter gap} 250 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1960 0 0 {name=MNSQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1930 0 1 {name=l169 sig_type=std_logic lab=slow2b}
C {lab_pin.sym} 800 1960 0 0 {name=l170 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 840 1990 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1960 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1960 0 0 {name=MPSQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1990 0 1 {name=l173 sig_type=std_logic lab=slow2b}
C {lab_pin.sym} 1520 1960 0 0 {name=l174 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1560 1930 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1960 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1960 0 0 {name=MNLATE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1930 0 1 {name=l177 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 2240 1960 0 0 {name=l178 sig_type=std_logic lab=slow2b}
C {lab_pin.sym} 2280 1990 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1960 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2160 0 0 {name=MPLATE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2190 0 1 {name=l181 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 80 2160 0 0 {name=l182 sig_type=std_logic lab=slow2b}
C {lab_pin.sym} 120 2130 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {Strobe} 60 2250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2760 0 0 {name=MNSTBNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2730 0 1 {name=l213 sig_type=std_logic lab=strobe_bar}
C {lab_pin.sym} 80 2760 0 0 {name=l214 sig_type=std_logic lab=trig}
C {lab_pin.sym} 120 2790 0 1 {name=l215 sig_type=std_logic lab=stbn_stack}
C {lab_pin.sym} 120 2760 0 1 {name=l216 sig_type=std_logic lab=vss}
T {strobe is trig and ph1_late, so it ends with the ph2 rise} 250 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2760 0 0 {name=MNSTBNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2730 0 1 {name=l217 sig_type=std_logic lab=stbn_stack}
C {lab_pin.sym} 800 2760 0 0 {name=l218 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 840 2790 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2760 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2760 0 0 {name=MPSTBNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2790 0 1 {name=l221 sig_type=std_logic lab=strobe_bar}
C {lab_pin.sym} 1520 2760 0 0 {name=l222 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1560 2730 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 2760 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2760 0 0 {name=MPSTBNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2790 0 1 {name=l225 sig_type=std_logic lab=strobe_bar}
C {lab_pin.sym} 2240 2760 0 0 {name=l226 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 2280 2730 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2760 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2960 0 0 {name=MNSTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2930 0 1 {name=l229 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 80 2960 0 0 {name=l230 sig_type=std_logic lab=strobe_bar}
C {lab_pin.sym} 120 2990 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2960 0 1 {name=l232 sig_type=std_logic lab=vss}
T {drives the comparator clock, about 20 fF} 250 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2960 0 0 {name=MPSTB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2990 0 1 {name=l233 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 800 2960 0 0 {name=l234 sig_type=std_logic lab=strobe_bar}
C {lab_pin.sym} 840 2930 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2960 0 1 {name=l236 sig_type=std_logic lab=vdd}
