v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/capbank.py. Edit the description and draw again, not this file.} -40 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MBP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MBN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RA0 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=RB0 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=CA0 w=11.8e-6 l=11.8e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MS0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 260 2 0 {name=CB0 w=11.8e-6 l=11.8e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 20 0 0 {name=MDA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MDB0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 520 0 0 {name=MBP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 660 0 0 {name=MBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 520 0 0 {name=RA1 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 720 0 0 {name=RB1 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 460 0 0 {name=CA1 w=16.69e-6 l=16.69e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=MS1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 780 2 0 {name=CB1 w=16.69e-6 l=16.69e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 540 0 0 {name=MDA1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 720 0 0 {name=MDB1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1040 0 0 {name=MBP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1180 0 0 {name=MBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 1040 0 0 {name=RA2 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 1240 0 0 {name=RB2 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 980 0 0 {name=CA2 w=23.6e-6 l=23.6e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=MS2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 1300 2 0 {name=CB2 w=23.6e-6 l=23.6e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1060 0 0 {name=MDA2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1240 0 0 {name=MDB2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1560 0 0 {name=MBP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1700 0 0 {name=MBN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 1560 0 0 {name=RA3 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 1760 0 0 {name=RB3 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 1500 0 0 {name=CA3 w=33.38e-6 l=33.38e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1660 0 0 {name=MS3 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 1820 2 0 {name=CB3 w=33.38e-6 l=33.38e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1580 0 0 {name=MDA3 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1760 0 0 {name=MDB3 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=CW1 C=100f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2280 0 0 {name=CW2 C=100f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2280 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2280 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2280 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2280 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2280 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2280 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2410 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2410 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2410 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2410 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2410 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2410 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2410 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2410 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2540 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2540 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2540 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2540 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2540 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2540 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2540 0 0 {name=CW23 C=1f model=cparasitic spiceprefix=X}
C {iopin.sym} 1200 -300 0 0 {name=p1 lab=lp}
C {iopin.sym} 1200 -260 0 0 {name=p2 lab=ln}
C {ipin.sym} -300 1560 0 0 {name=p3 lab=band3}
C {ipin.sym} -300 1040 0 0 {name=p4 lab=band2}
C {ipin.sym} -300 520 0 0 {name=p5 lab=band1}
C {ipin.sym} -300 0 0 0 {name=p6 lab=band0}
C {iopin.sym} -300 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=vss}
N -300 0 -30 0 {lab=band0}
N -300 520 -30 520 {lab=band1}
N -300 1040 -30 1040 {lab=band2}
N -300 1560 -30 1560 {lab=band3}
N -30 0 -20 0 {lab=band0}
N -30 0 -30 140 {lab=band0}
N -30 140 -20 140 {lab=band0}
N -30 520 -20 520 {lab=band1}
N -30 520 -30 660 {lab=band1}
N -30 660 -20 660 {lab=band1}
N -30 1040 -20 1040 {lab=band2}
N -30 1040 -30 1180 {lab=band2}
N -30 1180 -20 1180 {lab=band2}
N -30 1560 -20 1560 {lab=band3}
N -30 1560 -30 1700 {lab=band3}
N -30 1700 -20 1700 {lab=band3}
N -20 2320 0 2320 {lab=vss}
N -20 2320 -20 2450 {lab=vss}
N -20 2450 0 2450 {lab=vss}
N -20 2450 -20 2580 {lab=vss}
N -20 2580 0 2580 {lab=vss}
N 0 2310 0 2320 {lab=vss}
N 0 2320 120 2320 {lab=vss}
N 0 2440 0 2450 {lab=vss}
N 0 2450 120 2450 {lab=vss}
N 0 2570 0 2580 {lab=vss}
N 0 2580 120 2580 {lab=vss}
N 20 -40 30 -40 {lab=vdd}
N 20 -40 20 -30 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 20 30 20 40 {lab=bandn0}
N 20 40 110 40 {lab=bandn0}
N 20 40 20 60 {lab=bandn0}
N 20 60 20 110 {lab=bandn0}
N 20 140 30 140 {lab=vss}
N 20 170 20 180 {lab=vss}
N 20 180 30 180 {lab=vss}
N 20 480 30 480 {lab=vdd}
N 20 480 20 490 {lab=vdd}
N 20 520 30 520 {lab=vdd}
N 20 550 20 560 {lab=bandn1}
N 20 560 110 560 {lab=bandn1}
N 20 560 20 580 {lab=bandn1}
N 20 580 20 630 {lab=bandn1}
N 20 660 30 660 {lab=vss}
N 20 690 20 700 {lab=vss}
N 20 700 30 700 {lab=vss}
N 20 1000 30 1000 {lab=vdd}
N 20 1000 20 1010 {lab=vdd}
N 20 1040 30 1040 {lab=vdd}
N 20 1070 20 1080 {lab=bandn2}
N 20 1080 110 1080 {lab=bandn2}
N 20 1080 20 1100 {lab=bandn2}
N 20 1100 20 1150 {lab=bandn2}
N 20 1180 30 1180 {lab=vss}
N 20 1210 20 1220 {lab=vss}
N 20 1220 30 1220 {lab=vss}
N 20 1520 30 1520 {lab=vdd}
N 20 1520 20 1530 {lab=vdd}
N 20 1560 30 1560 {lab=vdd}
N 20 1590 20 1600 {lab=bandn3}
N 20 1600 110 1600 {lab=bandn3}
N 20 1600 20 1620 {lab=bandn3}
N 20 1620 20 1670 {lab=bandn3}
N 20 1700 30 1700 {lab=vss}
N 20 1730 20 1740 {lab=vss}
N 20 1740 30 1740 {lab=vss}
N 30 -40 30 0 {lab=vdd}
N 30 140 30 180 {lab=vss}
N 30 480 30 520 {lab=vdd}
N 30 660 30 700 {lab=vss}
N 30 1000 30 1040 {lab=vdd}
N 30 1180 30 1220 {lab=vss}
N 30 1520 30 1560 {lab=vdd}
N 30 1700 30 1740 {lab=vss}
N 110 0 180 0 {lab=bandn0}
N 110 0 110 40 {lab=bandn0}
N 110 520 180 520 {lab=bandn1}
N 110 520 110 560 {lab=bandn1}
N 110 1040 180 1040 {lab=bandn2}
N 110 1040 110 1080 {lab=bandn2}
N 110 1560 180 1560 {lab=bandn3}
N 110 1560 110 1600 {lab=bandn3}
N 120 2310 120 2320 {lab=vss}
N 120 2320 240 2320 {lab=vss}
N 120 2370 120 2380 {lab=bandn0}
N 120 2440 120 2450 {lab=vss}
N 120 2450 240 2450 {lab=vss}
N 120 2570 120 2580 {lab=vss}
N 120 2580 240 2580 {lab=vss}
N 180 0 220 0 {lab=bandn0}
N 180 0 180 100 {lab=bandn0}
N 180 100 670 100 {lab=bandn0}
N 180 100 180 140 {lab=bandn0}
N 180 140 220 140 {lab=bandn0}
N 180 520 220 520 {lab=bandn1}
N 180 520 180 620 {lab=bandn1}
N 180 620 670 620 {lab=bandn1}
N 180 620 180 660 {lab=bandn1}
N 180 660 220 660 {lab=bandn1}
N 180 1040 220 1040 {lab=bandn2}
N 180 1040 180 1140 {lab=bandn2}
N 180 1140 670 1140 {lab=bandn2}
N 180 1140 180 1180 {lab=bandn2}
N 180 1180 220 1180 {lab=bandn2}
N 180 1560 220 1560 {lab=bandn3}
N 180 1560 180 1660 {lab=bandn3}
N 180 1660 670 1660 {lab=bandn3}
N 180 1660 180 1700 {lab=bandn3}
N 180 1700 220 1700 {lab=bandn3}
N 240 2310 240 2320 {lab=vss}
N 240 2320 360 2320 {lab=vss}
N 240 2440 240 2450 {lab=vss}
N 240 2450 360 2450 {lab=vss}
N 240 2500 240 2510 {lab=bandn3}
N 240 2570 240 2580 {lab=vss}
N 240 2580 360 2580 {lab=vss}
N 260 -40 270 -40 {lab=vdd}
N 260 -40 260 -30 {lab=vdd}
N 260 0 270 0 {lab=vdd}
N 260 30 260 40 {lab=bandb0}
N 260 40 430 40 {lab=bandb0}
N 260 40 260 110 {lab=bandb0}
N 260 140 270 140 {lab=vss}
N 260 170 260 180 {lab=vss}
N 260 180 270 180 {lab=vss}
N 260 480 270 480 {lab=vdd}
N 260 480 260 490 {lab=vdd}
N 260 520 270 520 {lab=vdd}
N 260 550 260 560 {lab=bandb1}
N 260 560 430 560 {lab=bandb1}
N 260 560 260 630 {lab=bandb1}
N 260 660 270 660 {lab=vss}
N 260 690 260 700 {lab=vss}
N 260 700 270 700 {lab=vss}
N 260 1000 270 1000 {lab=vdd}
N 260 1000 260 1010 {lab=vdd}
N 260 1040 270 1040 {lab=vdd}
N 260 1070 260 1080 {lab=bandb2}
N 260 1080 430 1080 {lab=bandb2}
N 260 1080 260 1150 {lab=bandb2}
N 260 1180 270 1180 {lab=vss}
N 260 1210 260 1220 {lab=vss}
N 260 1220 270 1220 {lab=vss}
N 260 1520 270 1520 {lab=vdd}
N 260 1520 260 1530 {lab=vdd}
N 260 1560 270 1560 {lab=vdd}
N 260 1590 260 1600 {lab=bandb3}
N 260 1600 430 1600 {lab=bandb3}
N 260 1600 260 1670 {lab=bandb3}
N 260 1700 270 1700 {lab=vss}
N 260 1730 260 1740 {lab=vss}
N 260 1740 270 1740 {lab=vss}
N 270 -40 270 -30 {lab=vdd}
N 270 -30 270 0 {lab=vdd}
N 270 140 270 180 {lab=vss}
N 270 480 270 490 {lab=vdd}
N 270 490 270 520 {lab=vdd}
N 270 660 270 700 {lab=vss}
N 270 1000 270 1010 {lab=vdd}
N 270 1010 270 1040 {lab=vdd}
N 270 1180 270 1220 {lab=vss}
N 270 1520 270 1530 {lab=vdd}
N 270 1530 270 1560 {lab=vdd}
N 270 1700 270 1740 {lab=vss}
N 360 2310 360 2320 {lab=vss}
N 360 2320 480 2320 {lab=vss}
N 360 2440 360 2450 {lab=vss}
N 360 2450 480 2450 {lab=vss}
N 360 2500 360 2510 {lab=bandb0}
N 360 2570 360 2580 {lab=vss}
N 360 2580 480 2580 {lab=vss}
N 430 40 460 40 {lab=bandb0}
N 430 40 430 240 {lab=bandb0}
N 430 240 460 240 {lab=bandb0}
N 430 560 460 560 {lab=bandb1}
N 430 560 430 760 {lab=bandb1}
N 430 760 460 760 {lab=bandb1}
N 430 1080 460 1080 {lab=bandb2}
N 430 1080 430 1280 {lab=bandb2}
N 430 1280 460 1280 {lab=bandb2}
N 430 1600 460 1600 {lab=bandb3}
N 430 1600 430 1800 {lab=bandb3}
N 430 1800 460 1800 {lab=bandb3}
N 460 -40 470 -40 {lab=a0}
N 460 -40 460 -30 {lab=a0}
N 460 30 460 40 {lab=bandb0}
N 460 160 700 160 {lab=b0}
N 460 160 460 170 {lab=b0}
N 460 230 460 240 {lab=bandb0}
N 460 480 470 480 {lab=a1}
N 460 480 460 490 {lab=a1}
N 460 550 460 560 {lab=bandb1}
N 460 680 700 680 {lab=b1}
N 460 680 460 690 {lab=b1}
N 460 750 460 760 {lab=bandb1}
N 460 1000 470 1000 {lab=a2}
N 460 1000 460 1010 {lab=a2}
N 460 1070 460 1080 {lab=bandb2}
N 460 1200 700 1200 {lab=b2}
N 460 1200 460 1210 {lab=b2}
N 460 1270 460 1280 {lab=bandb2}
N 460 1520 470 1520 {lab=a3}
N 460 1520 460 1530 {lab=a3}
N 460 1590 460 1600 {lab=bandb3}
N 460 1720 700 1720 {lab=b3}
N 460 1720 460 1730 {lab=b3}
N 460 1790 460 1800 {lab=bandb3}
N 470 -40 470 -20 {lab=a0}
N 470 -20 700 -20 {lab=a0}
N 470 480 470 500 {lab=a1}
N 470 500 700 500 {lab=a1}
N 470 1000 470 1020 {lab=a2}
N 470 1020 700 1020 {lab=a2}
N 470 1520 470 1540 {lab=a3}
N 470 1540 700 1540 {lab=a3}
N 480 2310 480 2320 {lab=vss}
N 480 2320 600 2320 {lab=vss}
N 480 2370 480 2380 {lab=bandn1}
N 480 2440 480 2450 {lab=vss}
N 480 2450 600 2450 {lab=vss}
N 480 2500 480 2510 {lab=bandb1}
N 480 2570 480 2580 {lab=vss}
N 480 2580 600 2580 {lab=vss}
N 600 2310 600 2320 {lab=vss}
N 600 2320 720 2320 {lab=vss}
N 600 2440 600 2450 {lab=vss}
N 600 2450 720 2450 {lab=vss}
N 600 2500 600 2510 {lab=bandb2}
N 600 2570 600 2580 {lab=vss}
N 600 2580 720 2580 {lab=vss}
N 670 20 910 20 {lab=bandn0}
N 670 20 670 100 {lab=bandn0}
N 670 100 680 100 {lab=bandn0}
N 670 540 910 540 {lab=bandn1}
N 670 540 670 620 {lab=bandn1}
N 670 620 680 620 {lab=bandn1}
N 670 1060 910 1060 {lab=bandn2}
N 670 1060 670 1140 {lab=bandn2}
N 670 1140 680 1140 {lab=bandn2}
N 670 1580 910 1580 {lab=bandn3}
N 670 1580 670 1660 {lab=bandn3}
N 670 1660 680 1660 {lab=bandn3}
N 700 -30 700 -20 {lab=a0}
N 700 -20 720 -20 {lab=a0}
N 700 160 720 160 {lab=b0}
N 700 160 700 230 {lab=b0}
N 700 290 700 300 {lab=ln}
N 700 490 700 500 {lab=a1}
N 700 500 720 500 {lab=a1}
N 700 680 720 680 {lab=b1}
N 700 680 700 750 {lab=b1}
N 700 810 700 820 {lab=ln}
N 700 1010 700 1020 {lab=a2}
N 700 1020 720 1020 {lab=a2}
N 700 1200 720 1200 {lab=b2}
N 700 1200 700 1270 {lab=b2}
N 700 1330 700 1340 {lab=ln}
N 700 1530 700 1540 {lab=a3}
N 700 1540 720 1540 {lab=a3}
N 700 1720 720 1720 {lab=b3}
N 700 1720 700 1790 {lab=b3}
N 720 -20 960 -20 {lab=a0}
N 720 -20 720 70 {lab=a0}
N 720 100 760 100 {lab=vss}
N 720 130 720 160 {lab=b0}
N 720 160 960 160 {lab=b0}
N 720 500 960 500 {lab=a1}
N 720 500 720 590 {lab=a1}
N 720 620 760 620 {lab=vss}
N 720 650 720 680 {lab=b1}
N 720 680 960 680 {lab=b1}
N 720 1020 960 1020 {lab=a2}
N 720 1020 720 1110 {lab=a2}
N 720 1140 760 1140 {lab=vss}
N 720 1170 720 1200 {lab=b2}
N 720 1200 960 1200 {lab=b2}
N 720 1540 960 1540 {lab=a3}
N 720 1540 720 1630 {lab=a3}
N 720 1660 760 1660 {lab=vss}
N 720 1690 720 1720 {lab=b3}
N 720 1720 960 1720 {lab=b3}
N 720 2310 720 2320 {lab=vss}
N 720 2320 840 2320 {lab=vss}
N 720 2440 720 2450 {lab=vss}
N 720 2450 840 2450 {lab=vss}
N 720 2500 720 2510 {lab=bandb3}
N 720 2570 720 2580 {lab=vss}
N 840 2310 840 2320 {lab=vss}
N 840 2370 840 2380 {lab=bandn2}
N 840 2440 840 2450 {lab=vss}
N 910 20 920 20 {lab=bandn0}
N 910 20 910 200 {lab=bandn0}
N 910 200 920 200 {lab=bandn0}
N 910 540 920 540 {lab=bandn1}
N 910 540 910 720 {lab=bandn1}
N 910 720 920 720 {lab=bandn1}
N 910 1060 920 1060 {lab=bandn2}
N 910 1060 910 1240 {lab=bandn2}
N 910 1240 920 1240 {lab=bandn2}
N 910 1580 920 1580 {lab=bandn3}
N 910 1580 910 1760 {lab=bandn3}
N 910 1760 920 1760 {lab=bandn3}
N 960 -20 960 -10 {lab=a0}
N 960 20 970 20 {lab=vss}
N 960 50 960 60 {lab=vss}
N 960 60 970 60 {lab=vss}
N 960 160 960 170 {lab=b0}
N 960 200 970 200 {lab=vss}
N 960 230 960 240 {lab=vss}
N 960 240 970 240 {lab=vss}
N 960 240 960 250 {lab=vss}
N 960 500 960 510 {lab=a1}
N 960 540 970 540 {lab=vss}
N 960 570 960 580 {lab=vss}
N 960 580 970 580 {lab=vss}
N 960 680 960 690 {lab=b1}
N 960 720 970 720 {lab=vss}
N 960 750 960 760 {lab=vss}
N 960 760 970 760 {lab=vss}
N 960 760 960 770 {lab=vss}
N 960 1020 960 1030 {lab=a2}
N 960 1060 970 1060 {lab=vss}
N 960 1090 960 1100 {lab=vss}
N 960 1100 970 1100 {lab=vss}
N 960 1200 960 1210 {lab=b2}
N 960 1240 970 1240 {lab=vss}
N 960 1270 960 1280 {lab=vss}
N 960 1280 970 1280 {lab=vss}
N 960 1280 960 1290 {lab=vss}
N 960 1540 960 1550 {lab=a3}
N 960 1580 970 1580 {lab=vss}
N 960 1610 960 1620 {lab=vss}
N 960 1620 970 1620 {lab=vss}
N 960 1720 960 1730 {lab=b3}
N 960 1760 970 1760 {lab=vss}
N 960 1790 960 1800 {lab=vss}
N 960 1800 970 1800 {lab=vss}
N 960 1800 960 1810 {lab=vss}
N 970 20 970 60 {lab=vss}
N 970 200 970 240 {lab=vss}
N 970 540 970 580 {lab=vss}
N 970 720 970 760 {lab=vss}
N 970 1060 970 1100 {lab=vss}
N 970 1240 970 1280 {lab=vss}
N 970 1580 970 1620 {lab=vss}
N 970 1760 970 1800 {lab=vss}
C {lab_pin.sym} 20 -40 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 480 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 1000 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 1520 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 270 490 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 270 1010 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 270 1530 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 720 2250 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 2320 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 180 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 700 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 1220 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 1740 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 260 180 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 700 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 260 1220 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 260 1740 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 760 620 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 760 1140 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 760 1660 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 960 60 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 960 250 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 960 580 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 960 770 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 960 1100 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 960 1290 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 960 1620 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 960 1810 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 0 2250 1 0 {name=l31 lab=lp}
C {lab_pin.sym} 700 -90 1 0 {name=l32 lab=lp}
C {lab_pin.sym} 700 430 1 0 {name=l33 lab=lp}
C {lab_pin.sym} 700 950 1 0 {name=l34 lab=lp}
C {lab_pin.sym} 700 1470 1 0 {name=l35 lab=lp}
C {lab_pin.sym} 120 2250 1 0 {name=l36 lab=ln}
C {lab_pin.sym} 700 300 0 1 {name=l37 lab=ln}
C {lab_pin.sym} 700 820 0 1 {name=l38 lab=ln}
C {lab_pin.sym} 700 1340 0 1 {name=l39 lab=ln}
C {lab_pin.sym} 700 1850 3 0 {name=l40 lab=ln}
C {lab_pin.sym} 360 2500 0 1 {name=l41 lab=bandb0}
C {lab_pin.sym} 260 40 0 0 {name=l42 lab=bandb0}
C {lab_pin.sym} 480 2500 0 1 {name=l43 lab=bandb1}
C {lab_pin.sym} 260 560 0 0 {name=l44 lab=bandb1}
C {lab_pin.sym} 600 2500 0 1 {name=l45 lab=bandb2}
C {lab_pin.sym} 260 1080 0 0 {name=l46 lab=bandb2}
C {lab_pin.sym} 720 2500 0 1 {name=l47 lab=bandb3}
C {lab_pin.sym} 260 1600 0 0 {name=l48 lab=bandb3}
C {lab_pin.sym} 600 2250 1 0 {name=l49 lab=band0}
C {lab_pin.sym} 480 2250 1 0 {name=l50 lab=band1}
C {lab_pin.sym} 360 2250 1 0 {name=l51 lab=band2}
C {lab_pin.sym} 240 2250 1 0 {name=l52 lab=band3}
C {lab_pin.sym} 840 2250 1 0 {name=l53 lab=a0}
C {lab_pin.sym} 470 -20 3 0 {name=l54 lab=a0}
C {lab_pin.sym} 240 2380 1 0 {name=l55 lab=a1}
C {lab_pin.sym} 470 500 3 0 {name=l56 lab=a1}
C {lab_pin.sym} 600 2380 1 0 {name=l57 lab=a2}
C {lab_pin.sym} 470 1020 3 0 {name=l58 lab=a2}
C {lab_pin.sym} 0 2510 1 0 {name=l59 lab=a3}
C {lab_pin.sym} 470 1540 3 0 {name=l60 lab=a3}
C {lab_pin.sym} 0 2380 1 0 {name=l61 lab=b0}
C {lab_pin.sym} 460 160 1 0 {name=l62 lab=b0}
C {lab_pin.sym} 360 2380 1 0 {name=l63 lab=b1}
C {lab_pin.sym} 460 680 1 0 {name=l64 lab=b1}
C {lab_pin.sym} 720 2380 1 0 {name=l65 lab=b2}
C {lab_pin.sym} 460 1200 1 0 {name=l66 lab=b2}
C {lab_pin.sym} 120 2510 1 0 {name=l67 lab=b3}
C {lab_pin.sym} 460 1720 1 0 {name=l68 lab=b3}
C {lab_pin.sym} 120 2370 0 1 {name=l69 lab=bandn0}
C {lab_pin.sym} 20 60 0 1 {name=l70 lab=bandn0}
C {lab_pin.sym} 480 2370 0 1 {name=l71 lab=bandn1}
C {lab_pin.sym} 20 580 0 1 {name=l72 lab=bandn1}
C {lab_pin.sym} 840 2370 0 1 {name=l73 lab=bandn2}
C {lab_pin.sym} 20 1100 0 1 {name=l74 lab=bandn2}
C {lab_pin.sym} 240 2500 0 1 {name=l75 lab=bandn3}
C {lab_pin.sym} 20 1620 0 1 {name=l76 lab=bandn3}
T {band0: pair 11.8 um a side (1 x the least
unit), switch 20 um} 560 -200 0 0 0.15 0.15 {}
T {band1: pair 16.69 um a side (2 x the least
unit), switch 40 um} 560 320 0 0 0.15 0.15 {}
T {band2: pair 23.6 um a side (4 x the least
unit), switch 80 um} 560 840 0 0 0.15 0.15 {}
T {band3: pair 33.38 um a side (8 x the least
unit), switch 160 um} 560 1360 0 0 0.15 0.15 {}
T {bit inverter drives the switch gate;
buffer drives the plate bias so the bit
source carries no plate current} -40 -200 0 0 0.15 0.15 {}
T {5 k holds switched-out plates at
vdd with little loss; pull-downs
(1/20 of the switch) switch a pair
in within 5 ns; the switch is wide
so its loss stays a small part of
the tank loss} 1080 0 0 0 0.15 0.15 {}
T {wire loads until the cell is drawn in layout} -20 2190 0 0 0.15 0.15 {}
