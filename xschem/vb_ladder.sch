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
C {tgate.sym} -300 0 0 0 {name=xa0}
C {lab_pin.sym} -340 0 0 0 {name=la0 lab=tap0}
C {lab_pin.sym} -260 0 0 1 {name=lb0 lab=pick0_0}
C {lab_pin.sym} -310 -40 0 0 {name=le0 lab=sel0_b}
C {lab_pin.sym} -310 40 0 0 {name=lf0 lab=sel0}
C {lab_pin.sym} -290 -40 0 1 {name=lv0 lab=vdd}
C {lab_pin.sym} -290 40 0 1 {name=lg0 lab=vss}
C {tgate.sym} -300 120 0 0 {name=xa1}
C {lab_pin.sym} -340 120 0 0 {name=la1 lab=tap1}
C {lab_pin.sym} -260 120 0 1 {name=lb1 lab=pick0_0}
C {lab_pin.sym} -310 80 0 0 {name=le1 lab=sel0}
C {lab_pin.sym} -310 160 0 0 {name=lf1 lab=sel0_b}
C {lab_pin.sym} -290 80 0 1 {name=lv1 lab=vdd}
C {lab_pin.sym} -290 160 0 1 {name=lg1 lab=vss}
C {tgate.sym} -300 240 0 0 {name=xa2}
C {lab_pin.sym} -340 240 0 0 {name=la2 lab=tap2}
C {lab_pin.sym} -260 240 0 1 {name=lb2 lab=pick0_1}
C {lab_pin.sym} -310 200 0 0 {name=le2 lab=sel0_b}
C {lab_pin.sym} -310 280 0 0 {name=lf2 lab=sel0}
C {lab_pin.sym} -290 200 0 1 {name=lv2 lab=vdd}
C {lab_pin.sym} -290 280 0 1 {name=lg2 lab=vss}
C {tgate.sym} -300 360 0 0 {name=xa3}
C {lab_pin.sym} -340 360 0 0 {name=la3 lab=tap3}
C {lab_pin.sym} -260 360 0 1 {name=lb3 lab=pick0_1}
C {lab_pin.sym} -310 320 0 0 {name=le3 lab=sel0}
C {lab_pin.sym} -310 400 0 0 {name=lf3 lab=sel0_b}
C {lab_pin.sym} -290 320 0 1 {name=lv3 lab=vdd}
C {lab_pin.sym} -290 400 0 1 {name=lg3 lab=vss}
C {tgate.sym} -300 480 0 0 {name=xa4}
C {lab_pin.sym} -340 480 0 0 {name=la4 lab=tap4}
C {lab_pin.sym} -260 480 0 1 {name=lb4 lab=pick0_2}
C {lab_pin.sym} -310 440 0 0 {name=le4 lab=sel0_b}
C {lab_pin.sym} -310 520 0 0 {name=lf4 lab=sel0}
C {lab_pin.sym} -290 440 0 1 {name=lv4 lab=vdd}
C {lab_pin.sym} -290 520 0 1 {name=lg4 lab=vss}
C {tgate.sym} -300 600 0 0 {name=xa5}
C {lab_pin.sym} -340 600 0 0 {name=la5 lab=tap5}
C {lab_pin.sym} -260 600 0 1 {name=lb5 lab=pick0_2}
C {lab_pin.sym} -310 560 0 0 {name=le5 lab=sel0}
C {lab_pin.sym} -310 640 0 0 {name=lf5 lab=sel0_b}
C {lab_pin.sym} -290 560 0 1 {name=lv5 lab=vdd}
C {lab_pin.sym} -290 640 0 1 {name=lg5 lab=vss}
C {tgate.sym} -300 720 0 0 {name=xa6}
C {lab_pin.sym} -340 720 0 0 {name=la6 lab=tap6}
C {lab_pin.sym} -260 720 0 1 {name=lb6 lab=pick0_3}
C {lab_pin.sym} -310 680 0 0 {name=le6 lab=sel0_b}
C {lab_pin.sym} -310 760 0 0 {name=lf6 lab=sel0}
C {lab_pin.sym} -290 680 0 1 {name=lv6 lab=vdd}
C {lab_pin.sym} -290 760 0 1 {name=lg6 lab=vss}
C {tgate.sym} -300 840 0 0 {name=xa7}
C {lab_pin.sym} -340 840 0 0 {name=la7 lab=tap7}
C {lab_pin.sym} -260 840 0 1 {name=lb7 lab=pick0_3}
C {lab_pin.sym} -310 800 0 0 {name=le7 lab=sel0}
C {lab_pin.sym} -310 880 0 0 {name=lf7 lab=sel0_b}
C {lab_pin.sym} -290 800 0 1 {name=lv7 lab=vdd}
C {lab_pin.sym} -290 880 0 1 {name=lg7 lab=vss}
C {tgate.sym} 0 0 0 0 {name=xb0}
C {lab_pin.sym} -40 0 0 0 {name=la8 lab=pick0_0}
C {lab_pin.sym} 40 0 0 1 {name=lb8 lab=pick1_0}
C {lab_pin.sym} -10 -40 0 0 {name=le8 lab=sel1_b}
C {lab_pin.sym} -10 40 0 0 {name=lf8 lab=sel1}
C {lab_pin.sym} 10 -40 0 1 {name=lv8 lab=vdd}
C {lab_pin.sym} 10 40 0 1 {name=lg8 lab=vss}
C {tgate.sym} 0 240 0 0 {name=xb1}
C {lab_pin.sym} -40 240 0 0 {name=la9 lab=pick0_1}
C {lab_pin.sym} 40 240 0 1 {name=lb9 lab=pick1_0}
C {lab_pin.sym} -10 200 0 0 {name=le9 lab=sel1}
C {lab_pin.sym} -10 280 0 0 {name=lf9 lab=sel1_b}
C {lab_pin.sym} 10 200 0 1 {name=lv9 lab=vdd}
C {lab_pin.sym} 10 280 0 1 {name=lg9 lab=vss}
C {tgate.sym} 0 480 0 0 {name=xb2}
C {lab_pin.sym} -40 480 0 0 {name=la10 lab=pick0_2}
C {lab_pin.sym} 40 480 0 1 {name=lb10 lab=pick1_1}
C {lab_pin.sym} -10 440 0 0 {name=le10 lab=sel1_b}
C {lab_pin.sym} -10 520 0 0 {name=lf10 lab=sel1}
C {lab_pin.sym} 10 440 0 1 {name=lv10 lab=vdd}
C {lab_pin.sym} 10 520 0 1 {name=lg10 lab=vss}
C {tgate.sym} 0 720 0 0 {name=xb3}
C {lab_pin.sym} -40 720 0 0 {name=la11 lab=pick0_3}
C {lab_pin.sym} 40 720 0 1 {name=lb11 lab=pick1_1}
C {lab_pin.sym} -10 680 0 0 {name=le11 lab=sel1}
C {lab_pin.sym} -10 760 0 0 {name=lf11 lab=sel1_b}
C {lab_pin.sym} 10 680 0 1 {name=lv11 lab=vdd}
C {lab_pin.sym} 10 760 0 1 {name=lg11 lab=vss}
C {tgate.sym} 300 0 0 0 {name=xc0}
C {lab_pin.sym} 260 0 0 0 {name=la12 lab=pick1_0}
C {lab_pin.sym} 340 0 0 1 {name=lb12 lab=vb}
C {lab_pin.sym} 290 -40 0 0 {name=le12 lab=sel2_b}
C {lab_pin.sym} 290 40 0 0 {name=lf12 lab=sel2}
C {lab_pin.sym} 310 -40 0 1 {name=lv12 lab=vdd}
C {lab_pin.sym} 310 40 0 1 {name=lg12 lab=vss}
C {tgate.sym} 300 240 0 0 {name=xc1}
C {lab_pin.sym} 260 240 0 0 {name=la13 lab=pick1_1}
C {lab_pin.sym} 340 240 0 1 {name=lb13 lab=vb}
C {lab_pin.sym} 290 200 0 0 {name=le13 lab=sel2}
C {lab_pin.sym} 290 280 0 0 {name=lf13 lab=sel2_b}
C {lab_pin.sym} 310 200 0 1 {name=lv13 lab=vdd}
C {lab_pin.sym} 310 280 0 1 {name=lg13 lab=vss}
C {ipin.sym} -800 0 0 0 {name=p1 lab=sel0}
C {ipin.sym} -800 40 0 0 {name=p2 lab=sel1}
C {ipin.sym} -800 80 0 0 {name=p3 lab=sel2}
C {opin.sym} 600 0 0 0 {name=p4 lab=vb}
C {iopin.sym} 600 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 300 0 0 {name=p6 lab=vss}
