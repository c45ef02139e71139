v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vb_ladder  diode-referenced tap ladder and select tree} -700 -420 0 0 0.4 0.4 {}
T {MD 6.3/2: about 0.45 V at 2 uA, same length as M4 and M6, which mirror it} -700 -380 0 0 0.2 0.2 {}
T {R0-R6 rhigh 0.5/3.7: 25 mV a tap at 2 uA} -700 -360 0 0 0.2 0.2 {}
T {RB rhigh 0.5/88: sets the ladder current near 2 uA at tt, which follows rhigh as the map cells' R1 and R2 do} -700 -340 0 0 0.2 0.2 {}
T {CD cmim 15x15 (340 fF): holds vb against the map cells' gate kick} -700 -320 0 0 0.2 0.2 {}
T {Select inverters at minimum size, static inputs} -700 -300 0 0 0.2 0.2 {}
T {MSA0-MPC1 transmission gates 0.3/0.13: the taps lie at 0.45 to 0.9 V, where a lone NMOS is nearly off at ss_cold; vb draws no DC current} -700 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MD l=2u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l2 lab=tap0}
C {lab_pin.sym} -580 -170 0 1 {name=l3 lab=tap0}
C {lab_pin.sym} -580 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rhigh.sym} -580 -100 0 0 {name=R0 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -130 0 1 {name=lr0p lab=tap0}
C {lab_pin.sym} -580 -70 0 1 {name=lr0m lab=tap1}
C {sg13g2_pr/rhigh.sym} -580 -20 0 0 {name=R1 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -50 0 1 {name=lr1p lab=tap1}
C {lab_pin.sym} -580 10 0 1 {name=lr1m lab=tap2}
C {sg13g2_pr/rhigh.sym} -580 60 0 0 {name=R2 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 30 0 1 {name=lr2p lab=tap2}
C {lab_pin.sym} -580 90 0 1 {name=lr2m lab=tap3}
C {sg13g2_pr/rhigh.sym} -580 140 0 0 {name=R3 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 110 0 1 {name=lr3p lab=tap3}
C {lab_pin.sym} -580 170 0 1 {name=lr3m lab=tap4}
C {sg13g2_pr/rhigh.sym} -580 220 0 0 {name=R4 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 190 0 1 {name=lr4p lab=tap4}
C {lab_pin.sym} -580 250 0 1 {name=lr4m lab=tap5}
C {sg13g2_pr/rhigh.sym} -580 300 0 0 {name=R5 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 270 0 1 {name=lr5p lab=tap5}
C {lab_pin.sym} -580 330 0 1 {name=lr5m lab=tap6}
C {sg13g2_pr/rhigh.sym} -580 380 0 0 {name=R6 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 350 0 1 {name=lr6p lab=tap6}
C {lab_pin.sym} -580 410 0 1 {name=lr6m lab=tap7}
C {sg13g2_pr/rhigh.sym} -580 460 0 0 {name=RB w=0.5e-6 l=88e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 430 0 1 {name=lrbp lab=tap7}
C {lab_pin.sym} -580 490 0 1 {name=lrbm lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CD model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=lcdp lab=vb}
C {lab_pin.sym} 500 -170 0 1 {name=lcdm lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=lip0s lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=lip0g lab=sel0}
C {lab_pin.sym} -280 -270 0 1 {name=lip0d lab=sel0_b}
C {lab_pin.sym} -280 -300 0 1 {name=lip0b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=lin0d lab=sel0_b}
C {lab_pin.sym} -320 -200 0 0 {name=lin0g lab=sel0}
C {lab_pin.sym} -280 -170 0 1 {name=lin0s lab=vss}
C {lab_pin.sym} -280 -200 0 1 {name=lin0b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=lip1s lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=lip1g lab=sel1}
C {lab_pin.sym} -80 -270 0 1 {name=lip1d lab=sel1_b}
C {lab_pin.sym} -80 -300 0 1 {name=lip1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=lin1d lab=sel1_b}
C {lab_pin.sym} -120 -200 0 0 {name=lin1g lab=sel1}
C {lab_pin.sym} -80 -170 0 1 {name=lin1s lab=vss}
C {lab_pin.sym} -80 -200 0 1 {name=lin1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=lip2s lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=lip2g lab=sel2}
C {lab_pin.sym} 120 -270 0 1 {name=lip2d lab=sel2_b}
C {lab_pin.sym} 120 -300 0 1 {name=lip2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=lin2d lab=sel2_b}
C {lab_pin.sym} 80 -200 0 0 {name=lin2g lab=sel2}
C {lab_pin.sym} 120 -170 0 1 {name=lin2s lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=lin2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MSA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=lda0 lab=tap0}
C {lab_pin.sym} -320 0 0 0 {name=lga0 lab=sel0_b}
C {lab_pin.sym} -280 30 0 1 {name=lsa0 lab=pick0_0}
C {lab_pin.sym} -280 0 0 1 {name=lka0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 0 0 0 {name=MPA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -30 0 1 {name=lpda0 lab=tap0}
C {lab_pin.sym} -200 0 0 0 {name=lpga0 lab=sel0}
C {lab_pin.sym} -160 30 0 1 {name=lpsa0 lab=pick0_0}
C {lab_pin.sym} -160 0 0 1 {name=lpka0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=MSA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 90 0 1 {name=lda1 lab=tap1}
C {lab_pin.sym} -320 120 0 0 {name=lga1 lab=sel0}
C {lab_pin.sym} -280 150 0 1 {name=lsa1 lab=pick0_0}
C {lab_pin.sym} -280 120 0 1 {name=lka1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 120 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 90 0 1 {name=lpda1 lab=tap1}
C {lab_pin.sym} -200 120 0 0 {name=lpga1 lab=sel0_b}
C {lab_pin.sym} -160 150 0 1 {name=lpsa1 lab=pick0_0}
C {lab_pin.sym} -160 120 0 1 {name=lpka1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=MSA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=lda2 lab=tap2}
C {lab_pin.sym} -320 240 0 0 {name=lga2 lab=sel0_b}
C {lab_pin.sym} -280 270 0 1 {name=lsa2 lab=pick0_1}
C {lab_pin.sym} -280 240 0 1 {name=lka2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 240 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 210 0 1 {name=lpda2 lab=tap2}
C {lab_pin.sym} -200 240 0 0 {name=lpga2 lab=sel0}
C {lab_pin.sym} -160 270 0 1 {name=lpsa2 lab=pick0_1}
C {lab_pin.sym} -160 240 0 1 {name=lpka2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MSA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=lda3 lab=tap3}
C {lab_pin.sym} -320 360 0 0 {name=lga3 lab=sel0}
C {lab_pin.sym} -280 390 0 1 {name=lsa3 lab=pick0_1}
C {lab_pin.sym} -280 360 0 1 {name=lka3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 360 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 330 0 1 {name=lpda3 lab=tap3}
C {lab_pin.sym} -200 360 0 0 {name=lpga3 lab=sel0_b}
C {lab_pin.sym} -160 390 0 1 {name=lpsa3 lab=pick0_1}
C {lab_pin.sym} -160 360 0 1 {name=lpka3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 480 0 0 {name=MSA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 450 0 1 {name=lda4 lab=tap4}
C {lab_pin.sym} -320 480 0 0 {name=lga4 lab=sel0_b}
C {lab_pin.sym} -280 510 0 1 {name=lsa4 lab=pick0_2}
C {lab_pin.sym} -280 480 0 1 {name=lka4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 480 0 0 {name=MPA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 450 0 1 {name=lpda4 lab=tap4}
C {lab_pin.sym} -200 480 0 0 {name=lpga4 lab=sel0}
C {lab_pin.sym} -160 510 0 1 {name=lpsa4 lab=pick0_2}
C {lab_pin.sym} -160 480 0 1 {name=lpka4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MSA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=lda5 lab=tap5}
C {lab_pin.sym} -320 600 0 0 {name=lga5 lab=sel0}
C {lab_pin.sym} -280 630 0 1 {name=lsa5 lab=pick0_2}
C {lab_pin.sym} -280 600 0 1 {name=lka5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 0 {name=MPA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 570 0 1 {name=lpda5 lab=tap5}
C {lab_pin.sym} -200 600 0 0 {name=lpga5 lab=sel0_b}
C {lab_pin.sym} -160 630 0 1 {name=lpsa5 lab=pick0_2}
C {lab_pin.sym} -160 600 0 1 {name=lpka5 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=MSA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 690 0 1 {name=lda6 lab=tap6}
C {lab_pin.sym} -320 720 0 0 {name=lga6 lab=sel0_b}
C {lab_pin.sym} -280 750 0 1 {name=lsa6 lab=pick0_3}
C {lab_pin.sym} -280 720 0 1 {name=lka6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 720 0 0 {name=MPA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 690 0 1 {name=lpda6 lab=tap6}
C {lab_pin.sym} -200 720 0 0 {name=lpga6 lab=sel0}
C {lab_pin.sym} -160 750 0 1 {name=lpsa6 lab=pick0_3}
C {lab_pin.sym} -160 720 0 1 {name=lpka6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 840 0 0 {name=MSA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 810 0 1 {name=lda7 lab=tap7}
C {lab_pin.sym} -320 840 0 0 {name=lga7 lab=sel0}
C {lab_pin.sym} -280 870 0 1 {name=lsa7 lab=pick0_3}
C {lab_pin.sym} -280 840 0 1 {name=lka7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 840 0 0 {name=MPA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 810 0 1 {name=lpda7 lab=tap7}
C {lab_pin.sym} -200 840 0 0 {name=lpga7 lab=sel0_b}
C {lab_pin.sym} -160 870 0 1 {name=lpsa7 lab=pick0_3}
C {lab_pin.sym} -160 840 0 1 {name=lpka7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=ldb0 lab=pick0_0}
C {lab_pin.sym} -20 0 0 0 {name=lgb0 lab=sel1_b}
C {lab_pin.sym} 20 30 0 1 {name=lsb0 lab=pick1_0}
C {lab_pin.sym} 20 0 0 1 {name=lkb0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=lpdb0 lab=pick0_0}
C {lab_pin.sym} 100 0 0 0 {name=lpgb0 lab=sel1}
C {lab_pin.sym} 140 30 0 1 {name=lpsb0 lab=pick1_0}
C {lab_pin.sym} 140 0 0 1 {name=lpkb0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=ldb1 lab=pick0_1}
C {lab_pin.sym} -20 240 0 0 {name=lgb1 lab=sel1}
C {lab_pin.sym} 20 270 0 1 {name=lsb1 lab=pick1_0}
C {lab_pin.sym} 20 240 0 1 {name=lkb1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 240 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 1 {name=lpdb1 lab=pick0_1}
C {lab_pin.sym} 100 240 0 0 {name=lpgb1 lab=sel1_b}
C {lab_pin.sym} 140 270 0 1 {name=lpsb1 lab=pick1_0}
C {lab_pin.sym} 140 240 0 1 {name=lpkb1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MSB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=ldb2 lab=pick0_2}
C {lab_pin.sym} -20 480 0 0 {name=lgb2 lab=sel1_b}
C {lab_pin.sym} 20 510 0 1 {name=lsb2 lab=pick1_1}
C {lab_pin.sym} 20 480 0 1 {name=lkb2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 480 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 450 0 1 {name=lpdb2 lab=pick0_2}
C {lab_pin.sym} 100 480 0 0 {name=lpgb2 lab=sel1}
C {lab_pin.sym} 140 510 0 1 {name=lpsb2 lab=pick1_1}
C {lab_pin.sym} 140 480 0 1 {name=lpkb2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MSB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=ldb3 lab=pick0_3}
C {lab_pin.sym} -20 720 0 0 {name=lgb3 lab=sel1}
C {lab_pin.sym} 20 750 0 1 {name=lsb3 lab=pick1_1}
C {lab_pin.sym} 20 720 0 1 {name=lkb3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 720 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 690 0 1 {name=lpdb3 lab=pick0_3}
C {lab_pin.sym} 100 720 0 0 {name=lpgb3 lab=sel1_b}
C {lab_pin.sym} 140 750 0 1 {name=lpsb3 lab=pick1_1}
C {lab_pin.sym} 140 720 0 1 {name=lpkb3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=ldc0 lab=pick1_0}
C {lab_pin.sym} 280 0 0 0 {name=lgc0 lab=sel2_b}
C {lab_pin.sym} 320 30 0 1 {name=lsc0 lab=vb}
C {lab_pin.sym} 320 0 0 1 {name=lkc0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=lpdc0 lab=pick1_0}
C {lab_pin.sym} 400 0 0 0 {name=lpgc0 lab=sel2}
C {lab_pin.sym} 440 30 0 1 {name=lpsc0 lab=vb}
C {lab_pin.sym} 440 0 0 1 {name=lpkc0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MSC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=ldc1 lab=pick1_1}
C {lab_pin.sym} 280 240 0 0 {name=lgc1 lab=sel2}
C {lab_pin.sym} 320 270 0 1 {name=lsc1 lab=vb}
C {lab_pin.sym} 320 240 0 1 {name=lkc1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=MPC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=lpdc1 lab=pick1_1}
C {lab_pin.sym} 400 240 0 0 {name=lpgc1 lab=sel2_b}
C {lab_pin.sym} 440 270 0 1 {name=lpsc1 lab=vb}
C {lab_pin.sym} 440 240 0 1 {name=lpkc1 lab=vdd}
C {ipin.sym} -800 0 0 0 {name=p1 lab=sel0}
C {ipin.sym} -800 40 0 0 {name=p2 lab=sel1}
C {ipin.sym} -800 80 0 0 {name=p3 lab=sel2}
C {opin.sym} 600 0 0 0 {name=p4 lab=vb}
C {iopin.sym} 600 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 300 0 0 {name=p6 lab=vss}
