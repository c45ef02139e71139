v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=vss}
T {StrongARM latch with nmos input pair and NOR SR latch} -400 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {strobe buffer, min size to keep the clk pin load near 2 fF} 80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sized with MB1P} 80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l9 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} -20 450 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2x stage drives tail and reset gates (about 8 fF) in 40 ps} 80 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l13 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} -20 650 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 680 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sized with MB2P} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {reset to vdd in the strobe-low phase, small to keep node cap low} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l21 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 170 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {as MR1} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as MR1} 780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 600 0 0 {name=l30 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 720 570 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as MR1} 780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l34 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {latch pmos, L=0.2u above min to cut its mismatch} 1380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l37 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l38 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matched to MP5} 1380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l42 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l43 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {latch nmos, L=0.2u keeps the latch share of offset near 4 mV} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l45 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l46 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l47 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matched to MN3} 1380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l49 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l50 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {input pair, WL=1.0 um2 gives 5.5 mV sigma and 12 fF gate cap, W/L=4 integrates at 0.54 V CM (ss_cold)} 1980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matched to MI1} 1980 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 450 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l58 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l60 sig_type=std_logic lab=vss}
T {tail, min L, pulls tail to vss in about 50 ps} 1980 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MV1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l61 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l62 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {skewed low (wide nmos, min pmos) so the xn/yn common-mode dip never sets both} 2580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MV1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l65 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l66 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {buffers xn/yn from the SR latch state, which otherwise gave 10 mV offset} 2580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MV2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l69 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l70 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MV1N} 2580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MV2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l73 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l74 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {as MV1P} 2580 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MS1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l77 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l78 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {NOR latch, series pmos 2x the nmos, holds out through reset} 3180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=MS2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l82 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l83 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {as MS1P} 3180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l86 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {NOR latch nmos, min width} 3180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l90 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as MS1N} 3180 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l93 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l94 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {mirror of MS1P} 3780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=MS4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l97 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l98 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {mirror of MS2P} 3780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 400 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l101 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l102 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {mirror of MS1N} 3780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 1 {name=l105 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mirror of MS2N} 3780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MDI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l112 sig_type=std_logic lab=vss}
T {dummy at the end of the MI1/MI2 finger group, keeps the outer fingers' surroundings equal} 1380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=MDI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as MDI1, at the other end} 1980 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MDL1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l120 sig_type=std_logic lab=vss}
T {dummy at the end of the MN3/MN4 finger group} 2580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 900 0 0 {name=MDL2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as MDL1, at the other end} 3180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 900 0 0 {name=MDP1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 870 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 900 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 930 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 900 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {dummy at the end of the MP5/MP6 finger group} 3780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 900 0 0 {name=MDP2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 870 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 930 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 900 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as MDP1, at the other end} 4380 840 0 0 0.2 0.2 {}
