v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vb_ladder  diode-referenced tap ladder and select tree} -700 -420 0 0 0.4 0.4 {}
T {MD 0.25/4.4: same length as M2 and M4, so their overdrive follows the tap and not the threshold} -700 -380 0 0 0.2 0.2 {}
T {R0-R6 rhigh 0.5/2 (5.9 kOhm): 12 mV a tap at 2 uA} -700 -360 0 0 0.2 0.2 {}
T {RB rhigh 0.5/1.5 (4.4 kOhm): puts tap 7 at 9 mV} -700 -340 0 0 0.2 0.2 {}
T {CD cmim 15x15 (340 fF): holds vb against the map cells' gate kick, 20 ns with the ladder} -700 -320 0 0 0.2 0.2 {}
T {Select inverters at minimum size, static inputs} -700 -300 0 0 0.2 0.2 {}
T {MSA0-MSC1 NMOS 0.3/0.13: the taps sit below 0.1 V, so one NMOS passes them with 1.1 V of gate drive; vb draws no DC current} -700 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MD l=4.4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l2 lab=tap0}
C {lab_pin.sym} -580 -170 0 1 {name=l3 lab=tap0}
C {lab_pin.sym} -580 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rhigh.sym} -580 -100 0 0 {name=R0 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -130 0 1 {name=lr0p lab=tap0}
C {lab_pin.sym} -580 -70 0 1 {name=lr0m lab=tap1}
C {sg13g2_pr/rhigh.sym} -580 -20 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -50 0 1 {name=lr1p lab=tap1}
C {lab_pin.sym} -580 10 0 1 {name=lr1m lab=tap2}
C {sg13g2_pr/rhigh.sym} -580 60 0 0 {name=R2 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 30 0 1 {name=lr2p lab=tap2}
C {lab_pin.sym} -580 90 0 1 {name=lr2m lab=tap3}
C {sg13g2_pr/rhigh.sym} -580 140 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 110 0 1 {name=lr3p lab=tap3}
C {lab_pin.sym} -580 170 0 1 {name=lr3m lab=tap4}
C {sg13g2_pr/rhigh.sym} -580 220 0 0 {name=R4 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 190 0 1 {name=lr4p lab=tap4}
C {lab_pin.sym} -580 250 0 1 {name=lr4m lab=tap5}
C {sg13g2_pr/rhigh.sym} -580 300 0 0 {name=R5 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 270 0 1 {name=lr5p lab=tap5}
C {lab_pin.sym} -580 330 0 1 {name=lr5m lab=tap6}
C {sg13g2_pr/rhigh.sym} -580 380 0 0 {name=R6 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 350 0 1 {name=lr6p lab=tap6}
C {lab_pin.sym} -580 410 0 1 {name=lr6m lab=tap7}
C {sg13g2_pr/rhigh.sym} -580 460 0 0 {name=RB w=0.5e-6 l=1.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=MSA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 90 0 1 {name=lda1 lab=tap1}
C {lab_pin.sym} -320 120 0 0 {name=lga1 lab=sel0}
C {lab_pin.sym} -280 150 0 1 {name=lsa1 lab=pick0_0}
C {lab_pin.sym} -280 120 0 1 {name=lka1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=MSA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=lda2 lab=tap2}
C {lab_pin.sym} -320 240 0 0 {name=lga2 lab=sel0_b}
C {lab_pin.sym} -280 270 0 1 {name=lsa2 lab=pick0_1}
C {lab_pin.sym} -280 240 0 1 {name=lka2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MSA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=lda3 lab=tap3}
C {lab_pin.sym} -320 360 0 0 {name=lga3 lab=sel0}
C {lab_pin.sym} -280 390 0 1 {name=lsa3 lab=pick0_1}
C {lab_pin.sym} -280 360 0 1 {name=lka3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 480 0 0 {name=MSA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 450 0 1 {name=lda4 lab=tap4}
C {lab_pin.sym} -320 480 0 0 {name=lga4 lab=sel0_b}
C {lab_pin.sym} -280 510 0 1 {name=lsa4 lab=pick0_2}
C {lab_pin.sym} -280 480 0 1 {name=lka4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MSA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=lda5 lab=tap5}
C {lab_pin.sym} -320 600 0 0 {name=lga5 lab=sel0}
C {lab_pin.sym} -280 630 0 1 {name=lsa5 lab=pick0_2}
C {lab_pin.sym} -280 600 0 1 {name=lka5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=MSA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 690 0 1 {name=lda6 lab=tap6}
C {lab_pin.sym} -320 720 0 0 {name=lga6 lab=sel0_b}
C {lab_pin.sym} -280 750 0 1 {name=lsa6 lab=pick0_3}
C {lab_pin.sym} -280 720 0 1 {name=lka6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 840 0 0 {name=MSA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 810 0 1 {name=lda7 lab=tap7}
C {lab_pin.sym} -320 840 0 0 {name=lga7 lab=sel0}
C {lab_pin.sym} -280 870 0 1 {name=lsa7 lab=pick0_3}
C {lab_pin.sym} -280 840 0 1 {name=lka7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=ldb0 lab=pick0_0}
C {lab_pin.sym} -20 0 0 0 {name=lgb0 lab=sel1_b}
C {lab_pin.sym} 20 30 0 1 {name=lsb0 lab=pick1_0}
C {lab_pin.sym} 20 0 0 1 {name=lkb0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=ldb1 lab=pick0_1}
C {lab_pin.sym} -20 240 0 0 {name=lgb1 lab=sel1}
C {lab_pin.sym} 20 270 0 1 {name=lsb1 lab=pick1_0}
C {lab_pin.sym} 20 240 0 1 {name=lkb1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MSB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=ldb2 lab=pick0_2}
C {lab_pin.sym} -20 480 0 0 {name=lgb2 lab=sel1_b}
C {lab_pin.sym} 20 510 0 1 {name=lsb2 lab=pick1_1}
C {lab_pin.sym} 20 480 0 1 {name=lkb2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MSB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=ldb3 lab=pick0_3}
C {lab_pin.sym} -20 720 0 0 {name=lgb3 lab=sel1}
C {lab_pin.sym} 20 750 0 1 {name=lsb3 lab=pick1_1}
C {lab_pin.sym} 20 720 0 1 {name=lkb3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=ldc0 lab=pick1_0}
C {lab_pin.sym} 280 0 0 0 {name=lgc0 lab=sel2_b}
C {lab_pin.sym} 320 30 0 1 {name=lsc0 lab=vb}
C {lab_pin.sym} 320 0 0 1 {name=lkc0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MSC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=ldc1 lab=pick1_1}
C {lab_pin.sym} 280 240 0 0 {name=lgc1 lab=sel2}
C {lab_pin.sym} 320 270 0 1 {name=lsc1 lab=vb}
C {lab_pin.sym} 320 240 0 1 {name=lkc1 lab=vss}
C {ipin.sym} -800 0 0 0 {name=p1 lab=sel0}
C {ipin.sym} -800 40 0 0 {name=p2 lab=sel1}
C {ipin.sym} -800 80 0 0 {name=p3 lab=sel2}
C {opin.sym} 600 0 0 0 {name=p4 lab=vb}
C {iopin.sym} 600 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 300 0 0 {name=p6 lab=vss}
