v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/vco.py. Edit the description and draw again, not this file.} -400 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.5u w=280u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MDC l=0.13u w=280u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=RC w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 0 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 200 0 0 {name=MENC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 400 0 0 {name=MENG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT l=0.5u w=6440u ng=1610 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MTC l=0.13u w=6440u ng=1610 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 1 {name=MR2 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MR1 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 1 {name=MN4 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MN3 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MP1 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 1 {name=MP2 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 850 400 1 0 {name=CF w=46.4e-6 l=46.4e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MN1 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 1 {name=MN2 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CVA0 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1320 130 0 1 {name=MVA0 l=0.5u w=65u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 1420 190 0 0 {name=RVA0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 480 0 0 {name=CVB0 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1320 610 0 1 {name=MVB0 l=0.5u w=65u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 1420 670 0 0 {name=RVB0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CVA1 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1620 130 0 1 {name=MVA1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 1720 190 0 0 {name=RVA1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=CVB1 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1620 610 0 1 {name=MVB1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 1720 670 0 0 {name=RVB1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CVA2 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1920 130 0 1 {name=MVA2 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2020 190 0 0 {name=RVA2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 480 0 0 {name=CVB2 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1920 610 0 1 {name=MVB2 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2020 670 0 0 {name=RVB2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CVA3 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2220 130 0 1 {name=MVA3 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2320 190 0 0 {name=RVA3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 480 0 0 {name=CVB3 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2220 610 0 1 {name=MVB3 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2320 670 0 0 {name=RVB3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CCA w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2520 130 0 0 {name=MCA l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2400 190 0 0 {name=RTA w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2500 480 0 0 {name=CCB w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2520 610 0 0 {name=MCB l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 2400 670 0 0 {name=RTB w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=ML l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MLC l=0.13u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 1390 0 0 {name=RL3 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 1520 0 0 {name=RL2 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 1650 0 0 {name=RL1 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 1390 0 0 {name=CT3 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 320 1520 0 0 {name=CT2 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 440 1650 0 0 {name=CT1 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=MG l=0.5u w=51.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1240 0 0 {name=MGC l=0.13u w=51.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1420 0 0 {name=MG1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MG2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 1420 0 0 {name=CG w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 1300 1250 0 0 {name=CW1 C=100f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 1250 0 0 {name=CW2 C=100f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 1250 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 1250 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 1250 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 1250 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 1250 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2140 1250 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1380 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 1380 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 1380 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 1380 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 1380 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 1380 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 1380 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2140 1380 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1510 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 1510 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 1510 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 1510 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 1510 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 1510 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 1510 0 0 {name=CW23 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2140 1510 0 0 {name=CW24 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1640 0 0 {name=CW25 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 1640 0 0 {name=CW26 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1540 1640 0 0 {name=CW27 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 1640 0 0 {name=CW28 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 1640 0 0 {name=CW29 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 1640 0 0 {name=CW30 C=1f model=cparasitic spiceprefix=X}
C {iopin.sym} 900 -420 0 0 {name=p1 lab=lp}
C {iopin.sym} 900 -380 0 0 {name=p2 lab=ln}
C {ipin.sym} 1100 300 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -460 380 0 0 {name=p4 lab=vtail}
C {ipin.sym} 2400 300 0 0 {name=p5 lab=vtemp}
C {ipin.sym} -460 -200 0 0 {name=p6 lab=en}
C {iopin.sym} -460 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -460 -380 0 0 {name=p8 lab=vss}
N -270 0 -260 0 {lab=en}
N -270 0 -270 200 {lab=en}
N -270 200 -260 200 {lab=en}
N -270 200 -270 400 {lab=en}
N -270 400 -260 400 {lab=en}
N -220 -40 -210 -40 {lab=vdd}
N -220 -40 -220 -30 {lab=vdd}
N -220 0 -210 0 {lab=vdd}
N -220 30 -220 40 {lab=vg}
N -220 40 -130 40 {lab=vg}
N -220 160 -210 160 {lab=vdd}
N -220 160 -220 170 {lab=vdd}
N -220 200 -210 200 {lab=vdd}
N -220 360 -210 360 {lab=vdd}
N -220 360 -220 370 {lab=vdd}
N -220 400 -210 400 {lab=vdd}
N -220 430 -220 440 {lab=vcg}
N -220 440 90 440 {lab=vcg}
N -210 -40 -210 0 {lab=vdd}
N -210 160 -210 200 {lab=vdd}
N -210 360 -210 400 {lab=vdd}
N -130 0 -30 0 {lab=vg}
N -130 0 -130 40 {lab=vg}
N -50 140 -20 140 {lab=vtail}
N -50 140 -50 330 {lab=vtail}
N -50 330 20 330 {lab=vtail}
N -30 0 -20 0 {lab=vg}
N -30 0 -30 180 {lab=vg}
N -30 180 20 180 {lab=vg}
N 20 -40 30 -40 {lab=vdd}
N 20 -40 20 -30 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 20 30 20 40 {lab=x}
N 20 40 20 100 {lab=x}
N 20 100 110 100 {lab=x}
N 20 100 20 110 {lab=x}
N 20 140 60 140 {lab=vdd}
N 20 170 20 180 {lab=vg}
N 20 180 20 260 {lab=vg}
N 20 320 20 330 {lab=vtail}
N 20 330 20 340 {lab=vtail}
N 20 340 230 340 {lab=vtail}
N 20 1060 30 1060 {lab=vdd}
N 20 1060 20 1070 {lab=vdd}
N 20 1100 30 1100 {lab=vdd}
N 20 1130 20 1140 {lab=y}
N 20 1140 20 1210 {lab=y}
N 20 1240 60 1240 {lab=vdd}
N 20 1270 20 1280 {lab=t3}
N 20 1280 20 1350 {lab=t3}
N 20 1350 200 1350 {lab=t3}
N 20 1350 20 1360 {lab=t3}
N 20 1420 20 1430 {lab=t2}
N 20 1430 20 1480 {lab=t2}
N 20 1480 320 1480 {lab=t2}
N 20 1480 20 1490 {lab=t2}
N 20 1550 20 1560 {lab=t1}
N 20 1560 20 1610 {lab=t1}
N 20 1610 440 1610 {lab=t1}
N 20 1610 20 1620 {lab=t1}
N 30 -40 30 0 {lab=vdd}
N 30 1060 30 1100 {lab=vdd}
N 90 440 180 440 {lab=vcg}
N 90 440 90 680 {lab=vcg}
N 90 680 220 680 {lab=vcg}
N 110 100 110 130 {lab=x}
N 110 130 180 130 {lab=x}
N 140 300 180 300 {lab=vdd}
N 170 480 180 480 {lab=vss}
N 170 480 170 520 {lab=vss}
N 170 520 180 520 {lab=vss}
N 180 130 180 270 {lab=x}
N 180 330 180 360 {lab=vcg}
N 180 360 290 360 {lab=vcg}
N 180 360 180 440 {lab=vcg}
N 180 440 180 450 {lab=vcg}
N 180 510 180 520 {lab=vss}
N 200 1350 200 1360 {lab=t3}
N 220 300 230 300 {lab=vtail}
N 220 480 230 480 {lab=d1}
N 220 640 250 640 {lab=vss}
N 220 670 220 680 {lab=vcg}
N 230 300 380 300 {lab=vtail}
N 230 300 230 340 {lab=vtail}
N 230 480 370 480 {lab=d1}
N 290 140 380 140 {lab=vcg}
N 290 140 290 360 {lab=vcg}
N 320 1480 320 1490 {lab=t2}
N 370 100 420 100 {lab=pc}
N 370 100 370 180 {lab=pc}
N 370 180 420 180 {lab=pc}
N 370 440 420 440 {lab=d1}
N 370 440 370 480 {lab=d1}
N 370 480 380 480 {lab=d1}
N 420 -40 430 -40 {lab=vdd}
N 420 -40 420 -30 {lab=vdd}
N 420 0 430 0 {lab=vdd}
N 420 30 420 100 {lab=pc}
N 420 100 420 110 {lab=pc}
N 420 140 430 140 {lab=vdd}
N 420 180 420 270 {lab=pc}
N 420 300 460 300 {lab=vdd}
N 420 330 420 440 {lab=d1}
N 420 440 420 450 {lab=d1}
N 420 480 430 480 {lab=vss}
N 420 510 420 520 {lab=vss}
N 420 520 430 520 {lab=vss}
N 430 -40 430 0 {lab=vdd}
N 430 110 430 140 {lab=vdd}
N 430 480 430 520 {lab=vss}
N 440 1610 440 1620 {lab=t1}
N 670 1380 720 1380 {lab=gc}
N 670 1380 670 1420 {lab=gc}
N 670 1420 680 1420 {lab=gc}
N 670 1520 720 1520 {lab=gm}
N 670 1520 670 1560 {lab=gm}
N 670 1560 680 1560 {lab=gm}
N 720 220 730 220 {lab=ptop}
N 720 220 720 230 {lab=ptop}
N 720 260 730 260 {lab=ptop}
N 720 290 720 300 {lab=lp}
N 720 300 720 380 {lab=lp}
N 720 380 890 380 {lab=lp}
N 720 380 720 510 {lab=lp}
N 720 540 730 540 {lab=vss}
N 720 570 720 580 {lab=vss}
N 720 580 730 580 {lab=vss}
N 720 1060 730 1060 {lab=vdd}
N 720 1060 720 1070 {lab=vdd}
N 720 1100 730 1100 {lab=vdd}
N 720 1130 720 1140 {lab=gz}
N 720 1140 720 1210 {lab=gz}
N 720 1240 760 1240 {lab=vdd}
N 720 1270 720 1380 {lab=gc}
N 720 1380 900 1380 {lab=gc}
N 720 1380 720 1390 {lab=gc}
N 720 1420 750 1420 {lab=vss}
N 720 1450 720 1520 {lab=gm}
N 720 1520 720 1530 {lab=gm}
N 720 1560 730 1560 {lab=vss}
N 720 1590 720 1600 {lab=vss}
N 720 1600 730 1600 {lab=vss}
N 730 220 970 220 {lab=ptop}
N 730 220 730 260 {lab=ptop}
N 730 540 730 580 {lab=vss}
N 730 1060 730 1100 {lab=vdd}
N 730 1560 730 1600 {lab=vss}
N 880 400 890 400 {lab=lp}
N 890 380 1030 380 {lab=lp}
N 890 380 890 400 {lab=lp}
N 900 1380 900 1390 {lab=gc}
N 970 220 980 220 {lab=ptop}
N 970 220 970 260 {lab=ptop}
N 970 260 980 260 {lab=ptop}
N 970 540 980 540 {lab=vss}
N 970 540 970 580 {lab=vss}
N 970 580 980 580 {lab=vss}
N 980 220 980 230 {lab=ptop}
N 980 290 980 300 {lab=ln}
N 980 300 980 510 {lab=ln}
N 980 570 980 580 {lab=vss}
N 1020 260 1030 260 {lab=lp}
N 1020 540 1030 540 {lab=lp}
N 1030 260 1030 380 {lab=lp}
N 1030 380 1030 540 {lab=lp}
N 1270 130 1300 130 {lab=vss}
N 1270 610 1300 610 {lab=vss}
N 1280 1290 1300 1290 {lab=vss}
N 1280 1290 1280 1420 {lab=vss}
N 1280 1420 1300 1420 {lab=vss}
N 1280 1420 1280 1550 {lab=vss}
N 1280 1550 1300 1550 {lab=vss}
N 1280 1550 1280 1680 {lab=vss}
N 1280 1680 1300 1680 {lab=vss}
N 1300 30 1300 40 {lab=sA0}
N 1300 40 1300 90 {lab=sA0}
N 1300 90 1410 90 {lab=sA0}
N 1300 90 1300 100 {lab=sA0}
N 1300 160 1300 170 {lab=sA0}
N 1300 170 1410 170 {lab=sA0}
N 1300 510 1300 520 {lab=sB0}
N 1300 520 1300 570 {lab=sB0}
N 1300 570 1410 570 {lab=sB0}
N 1300 570 1300 580 {lab=sB0}
N 1300 640 1300 650 {lab=sB0}
N 1300 650 1410 650 {lab=sB0}
N 1300 1280 1300 1290 {lab=vss}
N 1300 1290 1420 1290 {lab=vss}
N 1300 1410 1300 1420 {lab=vss}
N 1300 1420 1420 1420 {lab=vss}
N 1300 1540 1300 1550 {lab=vss}
N 1300 1550 1420 1550 {lab=vss}
N 1300 1670 1300 1680 {lab=vss}
N 1300 1680 1420 1680 {lab=vss}
N 1410 90 1410 150 {lab=sA0}
N 1410 150 1420 150 {lab=sA0}
N 1410 150 1410 170 {lab=sA0}
N 1410 570 1410 630 {lab=sB0}
N 1410 630 1420 630 {lab=sB0}
N 1410 630 1410 650 {lab=sB0}
N 1420 150 1420 160 {lab=sA0}
N 1420 630 1420 640 {lab=sB0}
N 1420 1280 1420 1290 {lab=vss}
N 1420 1290 1540 1290 {lab=vss}
N 1420 1410 1420 1420 {lab=vss}
N 1420 1420 1540 1420 {lab=vss}
N 1420 1540 1420 1550 {lab=vss}
N 1420 1550 1540 1550 {lab=vss}
N 1420 1670 1420 1680 {lab=vss}
N 1420 1680 1540 1680 {lab=vss}
N 1540 1280 1540 1290 {lab=vss}
N 1540 1290 1660 1290 {lab=vss}
N 1540 1410 1540 1420 {lab=vss}
N 1540 1420 1660 1420 {lab=vss}
N 1540 1540 1540 1550 {lab=vss}
N 1540 1550 1660 1550 {lab=vss}
N 1540 1670 1540 1680 {lab=vss}
N 1540 1680 1660 1680 {lab=vss}
N 1570 130 1600 130 {lab=vss}
N 1570 610 1600 610 {lab=vss}
N 1600 30 1600 40 {lab=sA1}
N 1600 40 1600 90 {lab=sA1}
N 1600 90 1710 90 {lab=sA1}
N 1600 90 1600 100 {lab=sA1}
N 1600 160 1600 170 {lab=sA1}
N 1600 170 1710 170 {lab=sA1}
N 1600 510 1600 520 {lab=sB1}
N 1600 520 1600 570 {lab=sB1}
N 1600 570 1710 570 {lab=sB1}
N 1600 570 1600 580 {lab=sB1}
N 1600 640 1600 650 {lab=sB1}
N 1600 650 1710 650 {lab=sB1}
N 1660 1280 1660 1290 {lab=vss}
N 1660 1290 1780 1290 {lab=vss}
N 1660 1410 1660 1420 {lab=vss}
N 1660 1420 1780 1420 {lab=vss}
N 1660 1540 1660 1550 {lab=vss}
N 1660 1550 1780 1550 {lab=vss}
N 1660 1670 1660 1680 {lab=vss}
N 1660 1680 1780 1680 {lab=vss}
N 1710 90 1710 150 {lab=sA1}
N 1710 150 1720 150 {lab=sA1}
N 1710 150 1710 170 {lab=sA1}
N 1710 570 1710 630 {lab=sB1}
N 1710 630 1720 630 {lab=sB1}
N 1710 630 1710 650 {lab=sB1}
N 1720 150 1720 160 {lab=sA1}
N 1720 220 1720 230 {lab=t1}
N 1720 230 1730 230 {lab=t1}
N 1720 630 1720 640 {lab=sB1}
N 1720 700 1720 710 {lab=t1}
N 1720 710 1730 710 {lab=t1}
N 1730 230 1730 710 {lab=t1}
N 1780 1280 1780 1290 {lab=vss}
N 1780 1290 1900 1290 {lab=vss}
N 1780 1410 1780 1420 {lab=vss}
N 1780 1420 1900 1420 {lab=vss}
N 1780 1540 1780 1550 {lab=vss}
N 1780 1550 1900 1550 {lab=vss}
N 1780 1670 1780 1680 {lab=vss}
N 1780 1680 1900 1680 {lab=vss}
N 1870 130 1900 130 {lab=vss}
N 1870 610 1900 610 {lab=vss}
N 1900 30 1900 40 {lab=sA2}
N 1900 40 1900 90 {lab=sA2}
N 1900 90 2010 90 {lab=sA2}
N 1900 90 1900 100 {lab=sA2}
N 1900 160 1900 170 {lab=sA2}
N 1900 170 2010 170 {lab=sA2}
N 1900 510 1900 520 {lab=sB2}
N 1900 520 1900 570 {lab=sB2}
N 1900 570 2010 570 {lab=sB2}
N 1900 570 1900 580 {lab=sB2}
N 1900 640 1900 650 {lab=sB2}
N 1900 650 2010 650 {lab=sB2}
N 1900 1280 1900 1290 {lab=vss}
N 1900 1290 2020 1290 {lab=vss}
N 1900 1410 1900 1420 {lab=vss}
N 1900 1420 2020 1420 {lab=vss}
N 1900 1540 1900 1550 {lab=vss}
N 1900 1550 2020 1550 {lab=vss}
N 1900 1670 1900 1680 {lab=vss}
N 2010 90 2010 150 {lab=sA2}
N 2010 150 2020 150 {lab=sA2}
N 2010 150 2010 170 {lab=sA2}
N 2010 570 2010 630 {lab=sB2}
N 2010 630 2020 630 {lab=sB2}
N 2010 630 2010 650 {lab=sB2}
N 2020 150 2020 160 {lab=sA2}
N 2020 220 2020 230 {lab=t2}
N 2020 230 2030 230 {lab=t2}
N 2020 630 2020 640 {lab=sB2}
N 2020 700 2020 710 {lab=t2}
N 2020 710 2030 710 {lab=t2}
N 2020 1280 2020 1290 {lab=vss}
N 2020 1290 2140 1290 {lab=vss}
N 2020 1410 2020 1420 {lab=vss}
N 2020 1420 2140 1420 {lab=vss}
N 2020 1540 2020 1550 {lab=vss}
N 2020 1550 2140 1550 {lab=vss}
N 2030 230 2030 710 {lab=t2}
N 2140 1280 2140 1290 {lab=vss}
N 2140 1410 2140 1420 {lab=vss}
N 2140 1540 2140 1550 {lab=vss}
N 2170 130 2200 130 {lab=vss}
N 2170 610 2200 610 {lab=vss}
N 2200 30 2200 40 {lab=sA3}
N 2200 40 2200 90 {lab=sA3}
N 2200 90 2310 90 {lab=sA3}
N 2200 90 2200 100 {lab=sA3}
N 2200 160 2200 170 {lab=sA3}
N 2200 170 2310 170 {lab=sA3}
N 2200 510 2200 520 {lab=sB3}
N 2200 520 2200 570 {lab=sB3}
N 2200 570 2310 570 {lab=sB3}
N 2200 570 2200 580 {lab=sB3}
N 2200 640 2200 650 {lab=sB3}
N 2200 650 2310 650 {lab=sB3}
N 2310 90 2310 150 {lab=sA3}
N 2310 150 2320 150 {lab=sA3}
N 2310 150 2310 170 {lab=sA3}
N 2310 570 2310 630 {lab=sB3}
N 2310 630 2320 630 {lab=sB3}
N 2310 630 2310 650 {lab=sB3}
N 2320 150 2320 160 {lab=sA3}
N 2320 220 2320 230 {lab=t3}
N 2320 230 2320 320 {lab=t3}
N 2320 320 2330 320 {lab=t3}
N 2320 630 2320 640 {lab=sB3}
N 2320 700 2320 710 {lab=t3}
N 2320 710 2330 710 {lab=t3}
N 2330 320 2330 710 {lab=t3}
N 2400 130 2490 130 {lab=cA}
N 2400 130 2400 160 {lab=cA}
N 2400 300 2540 300 {lab=vtemp}
N 2400 610 2490 610 {lab=cB}
N 2400 610 2400 640 {lab=cB}
N 2470 550 2540 550 {lab=vtemp}
N 2470 550 2470 650 {lab=vtemp}
N 2470 650 2540 650 {lab=vtemp}
N 2490 90 2500 90 {lab=cA}
N 2490 90 2490 130 {lab=cA}
N 2490 130 2500 130 {lab=cA}
N 2490 570 2500 570 {lab=cB}
N 2490 570 2490 610 {lab=cB}
N 2490 610 2500 610 {lab=cB}
N 2500 30 2500 90 {lab=cA}
N 2500 510 2500 570 {lab=cB}
N 2540 90 2620 90 {lab=vtemp}
N 2540 90 2540 100 {lab=vtemp}
N 2540 130 2570 130 {lab=vss}
N 2540 160 2540 180 {lab=vtemp}
N 2540 180 2620 180 {lab=vtemp}
N 2540 180 2540 300 {lab=vtemp}
N 2540 300 2540 550 {lab=vtemp}
N 2540 550 2540 580 {lab=vtemp}
N 2540 610 2570 610 {lab=vss}
N 2540 640 2540 650 {lab=vtemp}
N 2620 90 2620 180 {lab=vtemp}
C {lab_pin.sym} -220 -40 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 160 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} -220 360 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 60 140 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 1060 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 60 1240 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 140 300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 610 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -40 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 430 110 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 300 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 720 1060 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 1240 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2020 1220 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 1680 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 170 520 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 200 1420 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 250 640 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 1550 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 520 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 440 1680 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 720 580 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 750 1420 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 720 1600 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 900 1450 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 970 580 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 1270 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1270 610 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1280 1290 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 220 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 700 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 1570 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1570 610 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1870 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1870 610 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2170 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2170 610 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2570 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2570 610 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1300 1350 1 0 {name=l41 lab=vg}
C {lab_pin.sym} -220 40 3 0 {name=l42 lab=vg}
C {lab_pin.sym} -20 1100 0 0 {name=l43 lab=vg}
C {lab_pin.sym} 380 0 0 0 {name=l44 lab=vg}
C {lab_pin.sym} 680 1100 0 0 {name=l45 lab=vg}
C {lab_pin.sym} 1660 1220 1 0 {name=l46 lab=vtail}
C {lab_pin.sym} -220 230 3 0 {name=l47 lab=vtail}
C {lab_pin.sym} -50 140 1 0 {name=l48 lab=vtail}
C {lab_pin.sym} -20 1240 0 0 {name=l49 lab=vtail}
C {lab_pin.sym} 680 1240 0 0 {name=l50 lab=vtail}
C {lab_pin.sym} 1900 1220 1 0 {name=l51 lab=en}
C {lab_pin.sym} -270 0 1 0 {name=l52 lab=en}
C {lab_pin.sym} 1540 1480 1 0 {name=l53 lab=gc}
C {lab_pin.sym} 180 640 0 0 {name=l54 lab=gc}
C {lab_pin.sym} 670 1380 1 0 {name=l55 lab=gc}
C {lab_pin.sym} 2400 220 3 0 {name=l56 lab=gc}
C {lab_pin.sym} 2400 700 3 0 {name=l57 lab=gc}
C {lab_pin.sym} 1300 1220 1 0 {name=l58 lab=lp}
C {lab_pin.sym} 720 300 0 0 {name=l59 lab=lp}
C {lab_pin.sym} 1300 -30 1 0 {name=l60 lab=lp}
C {lab_pin.sym} 1600 -30 1 0 {name=l61 lab=lp}
C {lab_pin.sym} 1900 -30 1 0 {name=l62 lab=lp}
C {lab_pin.sym} 2200 -30 1 0 {name=l63 lab=lp}
C {lab_pin.sym} 2500 -30 1 0 {name=l64 lab=lp}
C {lab_pin.sym} 1420 1220 1 0 {name=l65 lab=ln}
C {lab_pin.sym} 680 260 0 0 {name=l66 lab=ln}
C {lab_pin.sym} 680 540 0 0 {name=l67 lab=ln}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=ln}
C {lab_pin.sym} 980 300 0 0 {name=l69 lab=ln}
C {lab_pin.sym} 1300 450 1 0 {name=l70 lab=ln}
C {lab_pin.sym} 1600 450 1 0 {name=l71 lab=ln}
C {lab_pin.sym} 1900 450 1 0 {name=l72 lab=ln}
C {lab_pin.sym} 2200 450 1 0 {name=l73 lab=ln}
C {lab_pin.sym} 2500 450 1 0 {name=l74 lab=ln}
C {lab_pin.sym} 1540 1220 1 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 1340 130 0 1 {name=l76 lab=vctrl}
C {lab_pin.sym} 1340 610 0 1 {name=l77 lab=vctrl}
C {lab_pin.sym} 1640 130 0 1 {name=l78 lab=vctrl}
C {lab_pin.sym} 1640 610 0 1 {name=l79 lab=vctrl}
C {lab_pin.sym} 1940 130 0 1 {name=l80 lab=vctrl}
C {lab_pin.sym} 1940 610 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 2240 130 0 1 {name=l82 lab=vctrl}
C {lab_pin.sym} 2240 610 0 1 {name=l83 lab=vctrl}
C {lab_pin.sym} 1420 1480 1 0 {name=l84 lab=gz}
C {lab_pin.sym} 720 1140 0 0 {name=l85 lab=gz}
C {lab_pin.sym} 1900 1350 1 0 {name=l86 lab=y}
C {lab_pin.sym} 20 1140 0 0 {name=l87 lab=y}
C {lab_pin.sym} 1660 1480 1 0 {name=l88 lab=gm}
C {lab_pin.sym} 670 1520 1 0 {name=l89 lab=gm}
C {lab_pin.sym} 1780 1610 1 0 {name=l90 lab=cA}
C {lab_pin.sym} 2400 130 1 0 {name=l91 lab=cA}
C {lab_pin.sym} 1900 1610 1 0 {name=l92 lab=cB}
C {lab_pin.sym} 2400 610 1 0 {name=l93 lab=cB}
C {lab_pin.sym} 1420 1350 1 0 {name=l94 lab=pc}
C {lab_pin.sym} 370 100 1 0 {name=l95 lab=pc}
C {lab_pin.sym} 1780 1480 1 0 {name=l96 lab=sA0}
C {lab_pin.sym} 1300 40 0 0 {name=l97 lab=sA0}
C {lab_pin.sym} 2020 1480 1 0 {name=l98 lab=sA1}
C {lab_pin.sym} 1600 40 0 0 {name=l99 lab=sA1}
C {lab_pin.sym} 1300 1610 1 0 {name=l100 lab=sA2}
C {lab_pin.sym} 1900 40 0 0 {name=l101 lab=sA2}
C {lab_pin.sym} 1540 1610 1 0 {name=l102 lab=sA3}
C {lab_pin.sym} 2200 40 0 0 {name=l103 lab=sA3}
C {lab_pin.sym} 1900 1480 1 0 {name=l104 lab=sB0}
C {lab_pin.sym} 1300 520 0 0 {name=l105 lab=sB0}
C {lab_pin.sym} 2140 1480 1 0 {name=l106 lab=sB1}
C {lab_pin.sym} 1600 520 0 0 {name=l107 lab=sB1}
C {lab_pin.sym} 1420 1610 1 0 {name=l108 lab=sB2}
C {lab_pin.sym} 1900 520 0 0 {name=l109 lab=sB2}
C {lab_pin.sym} 1660 1610 1 0 {name=l110 lab=sB3}
C {lab_pin.sym} 2200 520 0 0 {name=l111 lab=sB3}
C {lab_pin.sym} 1780 1350 1 0 {name=l112 lab=d1}
C {lab_pin.sym} 230 480 1 0 {name=l113 lab=d1}
C {lab_pin.sym} 2140 1220 1 0 {name=l114 lab=x}
C {lab_pin.sym} 20 40 0 0 {name=l115 lab=x}
C {lab_pin.sym} 1540 1350 1 0 {name=l116 lab=ptop}
C {lab_pin.sym} 420 170 3 0 {name=l117 lab=ptop}
C {lab_pin.sym} 720 220 1 0 {name=l118 lab=ptop}
C {lab_pin.sym} 1780 1220 1 0 {name=l119 lab=vtemp}
C {lab_pin.sym} 1660 1350 1 0 {name=l120 lab=vcg}
C {lab_pin.sym} -220 440 3 0 {name=l121 lab=vcg}
C {lab_pin.sym} 2020 1350 1 0 {name=l122 lab=t1}
C {lab_pin.sym} 20 1560 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 1720 230 0 0 {name=l124 lab=t1}
C {lab_pin.sym} 2140 1350 1 0 {name=l125 lab=t2}
C {lab_pin.sym} 20 1430 0 0 {name=l126 lab=t2}
C {lab_pin.sym} 2020 230 0 0 {name=l127 lab=t2}
C {lab_pin.sym} 1300 1480 1 0 {name=l128 lab=t3}
C {lab_pin.sym} 20 1280 0 0 {name=l129 lab=t3}
C {lab_pin.sym} 2320 230 0 0 {name=l130 lab=t3}
T {reference, L 0.5 um for
output resistance} 120 -30 0 0 0.15 0.15 {}
T {reference cascode, density
of MTC} 120 110 0 0 0.15 0.15 {}
T {about 0.9 k: I R sets the
drain voltage of MD and MT} 160 260 0 0 0.15 0.15 {}
T {tail, 23 x MD, about 4.7 mA} 520 -30 0 0 0.15 0.15 {}
T {tail cascode, its gate
regulated so that pc follows
x} 520 110 0 0 0.15 0.15 {}
T {holds vcg near 0.45 V while
the oscillator starts} 320 610 0 0 0.15 0.15 {}
T {fixed tank capacitance, sets
the band centre} 890 -130 0 0 0.15 0.15 {}
T {offset ladder feed, about
150 uA} 120 1070 0 0 0.15 0.15 {}
T {1.2 k steps: taps near 0.18,
0.36, 0.54 V} 160 1360 0 0 0.15 0.15 {}
T {feed of gc, about 45 uA} 820 1070 0 0 0.15 0.15 {}
T {two diodes: gc follows the
threshold and falls with
temperature} 820 1390 0 0 0.15 0.15 {}
T {gc bypass} 1010 1390 0 0 0.15 0.15 {}
T {en low pulls vg, vtail and
vcg to vdd: the tail,
ladder and gc feeds turn
off} -400 520 0 0 0.15 0.15 {}
T {regulator: MR1 and MR2 (L 2
um) compare pc with x, MN3 and
MN4 (L 4 um) mirror} 160 800 0 0 0.15 0.15 {}
T {pairs: NMOS 240 um and PMOS 480 um
(body on ptop), wide for headroom at
1.14 V} 700 700 0 0 0.15 0.15 {}
T {segment 0: 65 um varactor,
offset from vss} 1280 -150 0 0 0.15 0.15 {}
T {segment 1: 45 um varactor,
offset from t1} 1580 -150 0 0 0.15 0.15 {}
T {segment 2: 38 um varactor,
offset from t2} 1880 -150 0 0 0.15 0.15 {}
T {segment 3: 38 um varactor,
offset from t3} 2180 -150 0 0 0.15 0.15 {}
T {coupling 32 um (about 5 x the varactor); 2 k bias settles in
4 ns; varactor widths set each segment's share of Kvco} 1280 850 0 0 0.15 0.15 {}
T {compensation pair: C falls
as vtemp rises and gc
falls, cancelling the band
drift} 2480 -150 0 0 0.15 0.15 {}
T {tap bypass} 420 1380 0 0 0.15 0.15 {}
T {wire loads until the cell is drawn in layout} 1280 1160 0 0 0.15 0.15 {}
