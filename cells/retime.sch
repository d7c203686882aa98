v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/retime.py. Edit the description and draw again, not this file.} -650 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPfck l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNfck l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 190 0 0 0 {name=MPf1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 190 110 0 0 {name=MPf1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 190 250 0 0 {name=MNf1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 110 0 0 {name=MPf2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 250 0 0 {name=MNf2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MNf2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 110 0 0 {name=MPf3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 250 0 0 {name=MNf3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 360 0 0 {name=MNf3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 110 0 0 {name=MPfq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 250 0 0 {name=MNfq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1010 0 0 {name=MPc1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MNc1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 190 1010 0 0 {name=MPc2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 190 1150 0 0 {name=MNc2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 900 0 0 {name=MPr1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1010 0 0 {name=MPr1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1010 0 0 {name=MPr1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1150 0 0 {name=MNr1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1260 0 0 {name=MNr1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 1010 0 0 {name=MPr2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 1150 0 0 {name=MNr2a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 1260 0 0 {name=MNr2b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1010 0 0 {name=MPr3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1150 0 0 {name=MNr3a l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1260 0 0 {name=MNr3b l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 1010 0 0 {name=MPrq l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 1150 0 0 {name=MNrq l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 2660 0 0 {name=Rnb w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -160 2860 0 0 {name=Cnb w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 20 2100 0 0 {name=Rm1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 2100 0 0 {name=Rm2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=Mm1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2340 0 0 {name=Mm2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=Mm3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2340 0 0 {name=Mm4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2520 0 0 {name=Mmc1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2520 0 0 {name=Mmc2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2700 0 0 {name=Mmt l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 2100 0 0 {name=Rs1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 2100 0 0 {name=Rs2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=Ms1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2340 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2340 0 0 {name=Ms3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2340 0 0 {name=Ms4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2520 0 0 {name=Msc1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2520 0 0 {name=Msc2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2700 0 0 {name=Mst l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=Mcp1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2100 0 0 {name=Mcp2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=Mc1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2340 0 0 {name=Mc2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2520 0 0 {name=Mct l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2100 0 0 {name=MPq l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2340 0 0 {name=MNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2100 0 0 {name=MPcp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2340 0 0 {name=MNcp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 3400 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 3400 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 3400 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 3400 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 3400 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 3400 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 3400 0 0 {name=CW8 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 3400 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 3400 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 3400 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 3400 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 3530 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 3530 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 3530 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 3530 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 3530 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 3530 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 3530 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 3530 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 3530 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 3530 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 3530 0 0 {name=CW23 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 3530 0 0 {name=CW24 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 3660 0 0 {name=CW25 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 3660 0 0 {name=CW26 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 3660 0 0 {name=CW27 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 3660 0 0 {name=CW28 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 3660 0 0 {name=CW29 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 3660 0 0 {name=CW30 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 3660 0 0 {name=CW31 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 3660 0 0 {name=CW32 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 3660 0 0 {name=CW33 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 3660 0 0 {name=CW34 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 3660 0 0 {name=CW35 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 3660 0 0 {name=CW36 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 3790 0 0 {name=CW37 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 3790 0 0 {name=CW38 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 3790 0 0 {name=CW39 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 3790 0 0 {name=CW40 C=1f model=cparasitic spiceprefix=X}
C {ipin.sym} -200 250 0 0 {name=p1 lab=d}
C {ipin.sym} -200 60 0 0 {name=p2 lab=pre}
C {ipin.sym} -200 1070 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 1900 0 0 {name=p4 lab=ckp}
C {ipin.sym} -200 1940 0 0 {name=p5 lab=ckn}
C {ipin.sym} -200 2500 0 0 {name=p6 lab=nbias}
C {opin.sym} 3300 2000 0 0 {name=p7 lab=q}
C {opin.sym} 3300 2300 0 0 {name=p8 lab=copy}
C {iopin.sym} -200 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p10 lab=vss}
N -200 60 -190 60 {lab=pre}
N -200 250 -190 250 {lab=d}
N -200 1070 -190 1070 {lab=clk}
N -200 2500 -140 2500 {lab=nbias}
N -190 60 -190 110 {lab=pre}
N -190 110 -40 110 {lab=pre}
N -190 210 80 210 {lab=d}
N -190 210 -190 250 {lab=d}
N -190 1010 -30 1010 {lab=clk}
N -190 1010 -190 1070 {lab=clk}
N -160 2820 -140 2820 {lab=nbf}
N -160 2820 -160 2830 {lab=nbf}
N -140 2500 -140 2630 {lab=nbias}
N -140 2690 -140 2820 {lab=nbf}
N -40 110 -20 110 {lab=pre}
N -40 110 -40 250 {lab=pre}
N -40 250 -20 250 {lab=pre}
N -30 1010 -20 1010 {lab=clk}
N -30 1010 -30 1150 {lab=clk}
N -30 1150 -20 1150 {lab=clk}
N -20 3440 0 3440 {lab=vss}
N -20 3440 -20 3570 {lab=vss}
N -20 3570 0 3570 {lab=vss}
N -20 3570 -20 3700 {lab=vss}
N -20 3700 0 3700 {lab=vss}
N -20 3700 -20 3830 {lab=vss}
N -20 3830 0 3830 {lab=vss}
N 0 3430 0 3440 {lab=vss}
N 0 3440 120 3440 {lab=vss}
N 0 3560 0 3570 {lab=vss}
N 0 3570 120 3570 {lab=vss}
N 0 3690 0 3700 {lab=vss}
N 0 3700 120 3700 {lab=vss}
N 0 3820 0 3830 {lab=vss}
N 0 3830 120 3830 {lab=vss}
N 20 70 30 70 {lab=vdd}
N 20 70 20 80 {lab=vdd}
N 20 110 30 110 {lab=vdd}
N 20 140 20 150 {lab=prei}
N 20 150 110 150 {lab=prei}
N 20 150 20 220 {lab=prei}
N 20 250 30 250 {lab=vss}
N 20 280 20 290 {lab=vss}
N 20 290 30 290 {lab=vss}
N 20 970 30 970 {lab=vdd}
N 20 970 20 980 {lab=vdd}
N 20 1010 30 1010 {lab=vdd}
N 20 1040 20 1050 {lab=ckb}
N 20 1050 110 1050 {lab=ckb}
N 20 1050 20 1120 {lab=ckb}
N 20 1150 30 1150 {lab=vss}
N 20 1180 20 1190 {lab=vss}
N 20 1190 30 1190 {lab=vss}
N 20 2130 20 2140 {lab=m_n}
N 20 2140 20 2310 {lab=m_n}
N 20 2340 50 2340 {lab=vss}
N 20 2370 20 2380 {lab=ma}
N 20 2380 20 2400 {lab=ma}
N 20 2400 100 2400 {lab=ma}
N 30 70 30 110 {lab=vdd}
N 30 250 30 290 {lab=vss}
N 30 970 30 1010 {lab=vdd}
N 30 1150 30 1190 {lab=vss}
N 80 210 80 250 {lab=d}
N 80 250 150 250 {lab=d}
N 100 2400 180 2400 {lab=ma}
N 100 2400 100 2490 {lab=ma}
N 100 2520 130 2520 {lab=vss}
N 100 2550 100 2560 {lab=mt}
N 100 2560 260 2560 {lab=mt}
N 110 110 170 110 {lab=prei}
N 110 110 110 150 {lab=prei}
N 110 150 300 150 {lab=prei}
N 110 1010 160 1010 {lab=ckb}
N 110 1010 110 1050 {lab=ckb}
N 120 3430 120 3440 {lab=vss}
N 120 3440 240 3440 {lab=vss}
N 120 3560 120 3570 {lab=vss}
N 120 3570 240 3570 {lab=vss}
N 120 3690 120 3700 {lab=vss}
N 120 3700 240 3700 {lab=vss}
N 120 3820 120 3830 {lab=vss}
N 120 3830 240 3830 {lab=vss}
N 130 2340 140 2340 {lab=r_qb}
N 150 0 170 0 {lab=d}
N 150 0 150 250 {lab=d}
N 150 250 170 250 {lab=d}
N 160 1010 170 1010 {lab=ckb}
N 160 1010 160 1150 {lab=ckb}
N 160 1150 170 1150 {lab=ckb}
N 180 2130 180 2140 {lab=m_p}
N 180 2140 180 2250 {lab=m_p}
N 180 2250 500 2250 {lab=m_p}
N 180 2250 180 2300 {lab=m_p}
N 180 2300 260 2300 {lab=m_p}
N 180 2300 180 2310 {lab=m_p}
N 180 2340 210 2340 {lab=vss}
N 180 2370 180 2400 {lab=ma}
N 210 -40 220 -40 {lab=vdd}
N 210 -40 210 -30 {lab=vdd}
N 210 0 220 0 {lab=vdd}
N 210 30 210 40 {lab=f_a}
N 210 40 210 80 {lab=f_a}
N 210 110 220 110 {lab=vdd}
N 210 140 210 170 {lab=f_n1}
N 210 170 210 210 {lab=f_n1}
N 210 210 270 210 {lab=f_n1}
N 210 210 210 220 {lab=f_n1}
N 210 250 220 250 {lab=vss}
N 210 280 210 290 {lab=vss}
N 210 290 220 290 {lab=vss}
N 210 970 220 970 {lab=vdd}
N 210 970 210 980 {lab=vdd}
N 210 1010 220 1010 {lab=vdd}
N 210 1040 210 1050 {lab=ck}
N 210 1050 210 1120 {lab=ck}
N 210 1150 220 1150 {lab=vss}
N 210 1180 210 1190 {lab=vss}
N 210 1190 220 1190 {lab=vss}
N 220 -40 220 0 {lab=vdd}
N 220 0 220 110 {lab=vdd}
N 220 250 220 290 {lab=vss}
N 220 970 220 1010 {lab=vdd}
N 220 1150 220 1190 {lab=vss}
N 240 3430 240 3440 {lab=vss}
N 240 3440 360 3440 {lab=vss}
N 240 3560 240 3570 {lab=vss}
N 240 3570 360 3570 {lab=vss}
N 240 3690 240 3700 {lab=vss}
N 240 3700 360 3700 {lab=vss}
N 240 3820 240 3830 {lab=vss}
N 240 3830 360 3830 {lab=vss}
N 260 2300 260 2340 {lab=m_p}
N 260 2340 300 2340 {lab=m_p}
N 260 2560 420 2560 {lab=mt}
N 260 2560 260 2670 {lab=mt}
N 260 2700 270 2700 {lab=vss}
N 260 2730 260 2740 {lab=vss}
N 260 2740 270 2740 {lab=vss}
N 270 210 270 250 {lab=f_n1}
N 270 250 360 250 {lab=f_n1}
N 270 2700 270 2740 {lab=vss}
N 300 110 350 110 {lab=prei}
N 300 110 300 150 {lab=prei}
N 310 1010 360 1010 {lab=frame}
N 310 1010 310 1260 {lab=frame}
N 310 1260 360 1260 {lab=frame}
N 340 2300 420 2300 {lab=m_n}
N 340 2300 340 2310 {lab=m_n}
N 340 2340 370 2340 {lab=vss}
N 340 2370 340 2380 {lab=mb}
N 340 2380 420 2380 {lab=mb}
N 350 110 360 110 {lab=prei}
N 350 110 350 210 {lab=prei}
N 350 210 460 210 {lab=prei}
N 350 210 350 360 {lab=prei}
N 350 360 360 360 {lab=prei}
N 360 3430 360 3440 {lab=vss}
N 360 3440 480 3440 {lab=vss}
N 360 3490 360 3500 {lab=frame}
N 360 3560 360 3570 {lab=vss}
N 360 3570 480 3570 {lab=vss}
N 360 3690 360 3700 {lab=vss}
N 360 3700 480 3700 {lab=vss}
N 360 3820 360 3830 {lab=vss}
N 400 70 410 70 {lab=vdd}
N 400 70 400 80 {lab=vdd}
N 400 110 410 110 {lab=vdd}
N 400 140 400 150 {lab=f_n2}
N 400 150 490 150 {lab=f_n2}
N 400 150 400 170 {lab=f_n2}
N 400 170 400 220 {lab=f_n2}
N 400 250 410 250 {lab=vss}
N 400 280 400 290 {lab=f_b}
N 400 290 400 330 {lab=f_b}
N 400 360 410 360 {lab=vss}
N 400 390 400 400 {lab=vss}
N 400 400 410 400 {lab=vss}
N 400 860 410 860 {lab=vdd}
N 400 860 400 870 {lab=vdd}
N 400 900 410 900 {lab=vdd}
N 400 930 400 940 {lab=r_a}
N 400 940 400 970 {lab=r_a}
N 400 970 560 970 {lab=r_a}
N 400 970 400 980 {lab=r_a}
N 400 1010 410 1010 {lab=vdd}
N 400 1040 400 1050 {lab=r_x}
N 400 1050 560 1050 {lab=r_x}
N 400 1050 400 1120 {lab=r_x}
N 400 1150 410 1150 {lab=vss}
N 400 1180 400 1190 {lab=r_m}
N 400 1190 400 1230 {lab=r_m}
N 400 1260 410 1260 {lab=vss}
N 400 1290 400 1300 {lab=vss}
N 400 1300 410 1300 {lab=vss}
N 410 70 410 110 {lab=vdd}
N 410 250 410 360 {lab=vss}
N 410 360 410 400 {lab=vss}
N 410 860 410 900 {lab=vdd}
N 410 900 410 1010 {lab=vdd}
N 410 1150 410 1260 {lab=vss}
N 410 1260 410 1300 {lab=vss}
N 420 2300 420 2340 {lab=m_n}
N 420 2340 460 2340 {lab=m_n}
N 420 2380 500 2380 {lab=mb}
N 420 2380 420 2490 {lab=mb}
N 420 2520 450 2520 {lab=vss}
N 420 2550 420 2560 {lab=mt}
N 460 210 460 250 {lab=prei}
N 460 250 550 250 {lab=prei}
N 480 3430 480 3440 {lab=vss}
N 480 3440 600 3440 {lab=vss}
N 480 3560 480 3570 {lab=vss}
N 480 3570 600 3570 {lab=vss}
N 480 3690 480 3700 {lab=vss}
N 480 3700 600 3700 {lab=vss}
N 490 110 550 110 {lab=f_n2}
N 490 110 490 150 {lab=f_n2}
N 490 150 490 360 {lab=f_n2}
N 490 360 550 360 {lab=f_n2}
N 500 2250 500 2300 {lab=m_p}
N 500 2300 580 2300 {lab=m_p}
N 500 2300 500 2310 {lab=m_p}
N 500 2340 530 2340 {lab=vss}
N 500 2370 500 2380 {lab=mb}
N 560 970 560 980 {lab=r_a}
N 560 1010 590 1010 {lab=vdd}
N 560 1040 560 1050 {lab=r_x}
N 560 1050 560 1150 {lab=r_x}
N 560 1150 710 1150 {lab=r_x}
N 580 2300 580 2340 {lab=m_p}
N 580 2340 680 2340 {lab=m_p}
N 590 70 600 70 {lab=vdd}
N 590 70 590 80 {lab=vdd}
N 590 110 600 110 {lab=vdd}
N 590 140 590 150 {lab=f_qb}
N 590 150 680 150 {lab=f_qb}
N 590 150 590 220 {lab=f_qb}
N 590 250 600 250 {lab=vss}
N 590 280 590 290 {lab=f_c}
N 590 290 590 330 {lab=f_c}
N 590 360 600 360 {lab=vss}
N 590 390 590 400 {lab=vss}
N 590 400 600 400 {lab=vss}
N 600 70 600 110 {lab=vdd}
N 600 250 600 360 {lab=vss}
N 600 360 600 400 {lab=vss}
N 600 3430 600 3440 {lab=vss}
N 600 3440 720 3440 {lab=vss}
N 600 3560 600 3570 {lab=vss}
N 600 3570 720 3570 {lab=vss}
N 600 3690 600 3700 {lab=vss}
N 600 3700 720 3700 {lab=vss}
N 680 110 740 110 {lab=f_qb}
N 680 110 680 150 {lab=f_qb}
N 680 150 680 250 {lab=f_qb}
N 680 250 740 250 {lab=f_qb}
N 700 1010 710 1010 {lab=ck}
N 700 1010 700 1110 {lab=ck}
N 700 1110 810 1110 {lab=ck}
N 700 1110 700 1260 {lab=ck}
N 700 1260 710 1260 {lab=ck}
N 720 2130 720 2140 {lab=s_n}
N 720 2140 720 2310 {lab=s_n}
N 720 2340 750 2340 {lab=vss}
N 720 2370 720 2380 {lab=sa}
N 720 2380 800 2380 {lab=sa}
N 720 3430 720 3440 {lab=vss}
N 720 3440 840 3440 {lab=vss}
N 720 3560 720 3570 {lab=vss}
N 720 3570 840 3570 {lab=vss}
N 720 3690 720 3700 {lab=vss}
N 720 3700 840 3700 {lab=vss}
N 750 970 760 970 {lab=vdd}
N 750 970 750 980 {lab=vdd}
N 750 1010 760 1010 {lab=vdd}
N 750 1040 750 1050 {lab=r_y}
N 750 1050 840 1050 {lab=r_y}
N 750 1050 750 1120 {lab=r_y}
N 750 1150 760 1150 {lab=vss}
N 750 1180 750 1190 {lab=r_b}
N 750 1190 750 1230 {lab=r_b}
N 750 1260 760 1260 {lab=vss}
N 750 1290 750 1300 {lab=vss}
N 750 1300 760 1300 {lab=vss}
N 760 970 760 1010 {lab=vdd}
N 760 1150 760 1260 {lab=vss}
N 760 1260 760 1300 {lab=vss}
N 780 70 790 70 {lab=vdd}
N 780 70 780 80 {lab=vdd}
N 780 110 790 110 {lab=vdd}
N 780 140 780 150 {lab=frame}
N 780 150 780 220 {lab=frame}
N 780 250 790 250 {lab=vss}
N 780 280 780 290 {lab=vss}
N 780 290 790 290 {lab=vss}
N 790 70 790 110 {lab=vdd}
N 790 250 790 290 {lab=vss}
N 800 2380 880 2380 {lab=sa}
N 800 2380 800 2490 {lab=sa}
N 800 2520 830 2520 {lab=vss}
N 800 2550 800 2560 {lab=st}
N 800 2560 960 2560 {lab=st}
N 810 1110 810 1150 {lab=ck}
N 810 1150 900 1150 {lab=ck}
N 840 1010 900 1010 {lab=r_y}
N 840 1010 840 1050 {lab=r_y}
N 840 1050 840 1260 {lab=r_y}
N 840 1260 900 1260 {lab=r_y}
N 840 3430 840 3440 {lab=vss}
N 840 3440 960 3440 {lab=vss}
N 840 3560 840 3570 {lab=vss}
N 840 3570 960 3570 {lab=vss}
N 840 3690 840 3700 {lab=vss}
N 840 3700 960 3700 {lab=vss}
N 880 2130 880 2140 {lab=s_p}
N 880 2140 880 2250 {lab=s_p}
N 880 2250 1200 2250 {lab=s_p}
N 880 2250 880 2300 {lab=s_p}
N 880 2300 960 2300 {lab=s_p}
N 880 2300 880 2310 {lab=s_p}
N 880 2340 910 2340 {lab=vss}
N 880 2370 880 2380 {lab=sa}
N 940 970 950 970 {lab=vdd}
N 940 970 940 980 {lab=vdd}
N 940 1010 950 1010 {lab=vdd}
N 940 1040 940 1050 {lab=r_qb}
N 940 1050 1030 1050 {lab=r_qb}
N 940 1050 940 1120 {lab=r_qb}
N 940 1150 950 1150 {lab=vss}
N 940 1180 940 1190 {lab=r_c}
N 940 1190 940 1230 {lab=r_c}
N 940 1260 950 1260 {lab=vss}
N 940 1290 940 1300 {lab=vss}
N 940 1300 950 1300 {lab=vss}
N 950 970 950 1010 {lab=vdd}
N 950 1150 950 1260 {lab=vss}
N 950 1260 950 1300 {lab=vss}
N 960 2300 960 2340 {lab=s_p}
N 960 2340 1000 2340 {lab=s_p}
N 960 2560 1120 2560 {lab=st}
N 960 2560 960 2670 {lab=st}
N 960 2700 970 2700 {lab=vss}
N 960 2730 960 2740 {lab=vss}
N 960 2740 970 2740 {lab=vss}
N 960 3430 960 3440 {lab=vss}
N 960 3440 1080 3440 {lab=vss}
N 960 3560 960 3570 {lab=vss}
N 960 3570 1080 3570 {lab=vss}
N 960 3690 960 3700 {lab=vss}
N 960 3700 1080 3700 {lab=vss}
N 970 2700 970 2740 {lab=vss}
N 1030 1010 1080 1010 {lab=r_qb}
N 1030 1010 1030 1050 {lab=r_qb}
N 1040 2300 1120 2300 {lab=s_n}
N 1040 2300 1040 2310 {lab=s_n}
N 1040 2340 1070 2340 {lab=vss}
N 1040 2370 1040 2380 {lab=sb}
N 1040 2380 1120 2380 {lab=sb}
N 1080 1010 1090 1010 {lab=r_qb}
N 1080 1010 1080 1150 {lab=r_qb}
N 1080 1150 1090 1150 {lab=r_qb}
N 1080 3430 1080 3440 {lab=vss}
N 1080 3440 1200 3440 {lab=vss}
N 1080 3560 1080 3570 {lab=vss}
N 1080 3570 1200 3570 {lab=vss}
N 1080 3690 1080 3700 {lab=vss}
N 1080 3700 1200 3700 {lab=vss}
N 1120 2300 1120 2340 {lab=s_n}
N 1120 2340 1160 2340 {lab=s_n}
N 1120 2380 1200 2380 {lab=sb}
N 1120 2380 1120 2490 {lab=sb}
N 1120 2520 1150 2520 {lab=vss}
N 1120 2550 1120 2560 {lab=st}
N 1130 970 1140 970 {lab=vdd}
N 1130 970 1130 980 {lab=vdd}
N 1130 1010 1140 1010 {lab=vdd}
N 1130 1040 1130 1050 {lab=r_q}
N 1130 1050 1130 1120 {lab=r_q}
N 1130 1150 1140 1150 {lab=vss}
N 1130 1180 1130 1190 {lab=vss}
N 1130 1190 1140 1190 {lab=vss}
N 1140 970 1140 1010 {lab=vdd}
N 1140 1150 1140 1190 {lab=vss}
N 1200 2250 1200 2310 {lab=s_p}
N 1200 2340 1230 2340 {lab=vss}
N 1200 2370 1200 2380 {lab=sb}
N 1200 3430 1200 3440 {lab=vss}
N 1200 3440 1320 3440 {lab=vss}
N 1200 3560 1200 3570 {lab=vss}
N 1200 3570 1320 3570 {lab=vss}
N 1200 3690 1200 3700 {lab=vss}
N 1200 3700 1320 3700 {lab=vss}
N 1320 3430 1320 3440 {lab=vss}
N 1320 3560 1320 3570 {lab=vss}
N 1320 3690 1320 3700 {lab=vss}
N 1470 2100 1480 2100 {lab=c_d}
N 1470 2100 1470 2140 {lab=c_d}
N 1470 2140 1520 2140 {lab=c_d}
N 1520 2060 1530 2060 {lab=vdd}
N 1520 2060 1520 2070 {lab=vdd}
N 1520 2100 1530 2100 {lab=vdd}
N 1520 2130 1520 2140 {lab=c_d}
N 1520 2140 1610 2140 {lab=c_d}
N 1520 2140 1520 2310 {lab=c_d}
N 1520 2340 1550 2340 {lab=vss}
N 1520 2370 1520 2380 {lab=ct}
N 1520 2380 1600 2380 {lab=ct}
N 1530 2060 1530 2100 {lab=vdd}
N 1600 2380 1680 2380 {lab=ct}
N 1600 2380 1600 2490 {lab=ct}
N 1600 2520 1610 2520 {lab=vss}
N 1600 2550 1600 2560 {lab=vss}
N 1600 2560 1610 2560 {lab=vss}
N 1610 2100 1640 2100 {lab=c_d}
N 1610 2100 1610 2140 {lab=c_d}
N 1610 2520 1610 2560 {lab=vss}
N 1680 2060 1690 2060 {lab=vdd}
N 1680 2060 1680 2070 {lab=vdd}
N 1680 2100 1690 2100 {lab=vdd}
N 1680 2130 1680 2140 {lab=c_o}
N 1680 2140 1770 2140 {lab=c_o}
N 1680 2140 1680 2310 {lab=c_o}
N 1680 2340 1710 2340 {lab=vss}
N 1680 2370 1680 2380 {lab=ct}
N 1690 2060 1690 2100 {lab=vdd}
N 1770 2100 1870 2100 {lab=c_o}
N 1770 2100 1770 2140 {lab=c_o}
N 1870 2100 1880 2100 {lab=c_o}
N 1870 2100 1870 2140 {lab=c_o}
N 1870 2140 2150 2140 {lab=c_o}
N 1870 2140 1870 2340 {lab=c_o}
N 1870 2340 1880 2340 {lab=c_o}
N 1920 2060 1930 2060 {lab=vdd}
N 1920 2060 1920 2070 {lab=vdd}
N 1920 2100 1930 2100 {lab=vdd}
N 1920 2130 1920 2160 {lab=q}
N 1920 2160 1920 2310 {lab=q}
N 1920 2340 1930 2340 {lab=vss}
N 1920 2370 1920 2380 {lab=vss}
N 1920 2380 1930 2380 {lab=vss}
N 1930 2060 1930 2100 {lab=vdd}
N 1930 2340 1930 2380 {lab=vss}
N 2150 2100 2270 2100 {lab=c_o}
N 2150 2100 2150 2140 {lab=c_o}
N 2270 2100 2280 2100 {lab=c_o}
N 2270 2100 2270 2340 {lab=c_o}
N 2270 2340 2280 2340 {lab=c_o}
N 2320 2060 2330 2060 {lab=vdd}
N 2320 2060 2320 2070 {lab=vdd}
N 2320 2100 2330 2100 {lab=vdd}
N 2320 2130 2320 2140 {lab=copy}
N 2320 2140 2320 2310 {lab=copy}
N 2320 2340 2330 2340 {lab=vss}
N 2320 2370 2320 2380 {lab=vss}
N 2320 2380 2330 2380 {lab=vss}
N 2330 2060 2330 2100 {lab=vdd}
N 2330 2340 2330 2380 {lab=vss}
C {lab_pin.sym} 20 70 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 970 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 2070 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 180 2070 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 210 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 210 970 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 400 70 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 860 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 590 1010 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 590 70 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 720 2070 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 750 970 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 780 70 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 2070 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 940 970 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1130 970 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1520 2060 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1680 2060 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1920 2060 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2320 2060 1 0 {name=l20 lab=vdd}
C {lab_pin.sym} -160 2890 3 0 {name=l21 lab=vss}
C {lab_pin.sym} -20 3440 1 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 290 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1190 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 50 2340 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 130 2520 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 210 2340 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 210 290 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 210 1190 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 260 2740 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 370 2340 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 400 400 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 400 1300 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 450 2520 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 530 2340 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 590 400 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 750 2340 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 750 1300 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 290 3 0 {name=l39 lab=vss}
C {lab_pin.sym} 830 2520 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 910 2340 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 940 1300 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 960 2740 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 1070 2340 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1150 2520 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1130 1190 3 0 {name=l46 lab=vss}
C {lab_pin.sym} 1230 2340 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1550 2340 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1600 2560 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 1710 2340 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1920 2380 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 2320 2380 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 960 3370 1 0 {name=l53 lab=prei}
C {lab_pin.sym} 20 150 0 0 {name=l54 lab=prei}
C {lab_pin.sym} 120 3370 1 0 {name=l55 lab=pre}
C {lab_pin.sym} 360 1150 0 0 {name=l56 lab=pre}
C {lab_pin.sym} 520 1010 0 0 {name=l57 lab=pre}
C {lab_pin.sym} 360 3490 0 1 {name=l58 lab=frame}
C {lab_pin.sym} 310 1010 1 0 {name=l59 lab=frame}
C {lab_pin.sym} 780 150 0 0 {name=l60 lab=frame}
C {lab_pin.sym} 600 3500 1 0 {name=l61 lab=ck}
C {lab_pin.sym} 210 1050 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 360 900 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 700 1010 1 0 {name=l64 lab=ck}
C {lab_pin.sym} 1320 3500 1 0 {name=l65 lab=r_qb}
C {lab_pin.sym} 130 2340 3 0 {name=l66 lab=r_qb}
C {lab_pin.sym} 940 1050 0 0 {name=l67 lab=r_qb}
C {lab_pin.sym} 120 3630 1 0 {name=l68 lab=r_q}
C {lab_pin.sym} -20 2340 0 0 {name=l69 lab=r_q}
C {lab_pin.sym} 1130 1050 0 0 {name=l70 lab=r_q}
C {lab_pin.sym} 600 3370 1 0 {name=l71 lab=nbias}
C {lab_pin.sym} 240 3630 1 0 {name=l72 lab=nbf}
C {lab_pin.sym} -160 2820 1 0 {name=l73 lab=nbf}
C {lab_pin.sym} 220 2700 0 0 {name=l74 lab=nbf}
C {lab_pin.sym} 920 2700 0 0 {name=l75 lab=nbf}
C {lab_pin.sym} 1560 2520 0 0 {name=l76 lab=nbf}
C {lab_pin.sym} 840 3630 1 0 {name=l77 lab=m_n}
C {lab_pin.sym} 20 2140 0 0 {name=l78 lab=m_n}
C {lab_pin.sym} 340 2300 1 0 {name=l79 lab=m_n}
C {lab_pin.sym} 840 2340 0 0 {name=l80 lab=m_n}
C {lab_pin.sym} 720 3630 1 0 {name=l81 lab=m_p}
C {lab_pin.sym} 180 2140 0 0 {name=l82 lab=m_p}
C {lab_pin.sym} 480 3370 1 0 {name=l83 lab=ckn}
C {lab_pin.sym} 60 2520 0 0 {name=l84 lab=ckn}
C {lab_pin.sym} 1080 2520 0 0 {name=l85 lab=ckn}
C {lab_pin.sym} 360 3370 1 0 {name=l86 lab=ckp}
C {lab_pin.sym} 380 2520 0 0 {name=l87 lab=ckp}
C {lab_pin.sym} 760 2520 0 0 {name=l88 lab=ckp}
C {lab_pin.sym} 0 3760 1 0 {name=l89 lab=s_n}
C {lab_pin.sym} 720 2140 0 0 {name=l90 lab=s_n}
C {lab_pin.sym} 1040 2300 1 0 {name=l91 lab=s_n}
C {lab_pin.sym} 1480 2340 0 0 {name=l92 lab=s_n}
C {lab_pin.sym} 1320 3630 1 0 {name=l93 lab=s_p}
C {lab_pin.sym} 880 2140 0 0 {name=l94 lab=s_p}
C {lab_pin.sym} 1640 2340 0 0 {name=l95 lab=s_p}
C {lab_pin.sym} 1080 3370 1 0 {name=l96 lab=f_a}
C {lab_pin.sym} 210 40 0 0 {name=l97 lab=f_a}
C {lab_pin.sym} 0 3500 1 0 {name=l98 lab=f_b}
C {lab_pin.sym} 400 290 0 0 {name=l99 lab=f_b}
C {lab_pin.sym} 240 3500 1 0 {name=l100 lab=f_c}
C {lab_pin.sym} 590 290 0 0 {name=l101 lab=f_c}
C {lab_pin.sym} 1200 3500 1 0 {name=l102 lab=r_b}
C {lab_pin.sym} 750 1190 0 0 {name=l103 lab=r_b}
C {lab_pin.sym} 0 3630 1 0 {name=l104 lab=r_c}
C {lab_pin.sym} 940 1190 0 0 {name=l105 lab=r_c}
C {lab_pin.sym} 960 3500 1 0 {name=l106 lab=r_m}
C {lab_pin.sym} 400 1190 0 0 {name=l107 lab=r_m}
C {lab_pin.sym} 720 3500 1 0 {name=l108 lab=r_a}
C {lab_pin.sym} 400 940 0 0 {name=l109 lab=r_a}
C {lab_pin.sym} 1200 3370 1 0 {name=l110 lab=f_n1}
C {lab_pin.sym} 210 170 0 0 {name=l111 lab=f_n1}
C {lab_pin.sym} 120 3760 1 0 {name=l112 lab=ct}
C {lab_pin.sym} 1520 2380 3 0 {name=l113 lab=ct}
C {lab_pin.sym} 360 3630 1 0 {name=l114 lab=ma}
C {lab_pin.sym} 20 2380 0 0 {name=l115 lab=ma}
C {lab_pin.sym} 480 3630 1 0 {name=l116 lab=mb}
C {lab_pin.sym} 340 2380 3 0 {name=l117 lab=mb}
C {lab_pin.sym} 960 3630 1 0 {name=l118 lab=sa}
C {lab_pin.sym} 720 2380 3 0 {name=l119 lab=sa}
C {lab_pin.sym} 1080 3630 1 0 {name=l120 lab=sb}
C {lab_pin.sym} 1040 2380 3 0 {name=l121 lab=sb}
C {lab_pin.sym} 480 3500 1 0 {name=l122 lab=ckb}
C {lab_pin.sym} 20 1050 0 0 {name=l123 lab=ckb}
C {lab_pin.sym} 120 3500 1 0 {name=l124 lab=f_qb}
C {lab_pin.sym} 590 150 0 0 {name=l125 lab=f_qb}
C {lab_pin.sym} 240 3370 1 0 {name=l126 lab=clk}
C {lab_pin.sym} 240 3760 1 0 {name=l127 lab=c_d}
C {lab_pin.sym} 1470 2100 1 0 {name=l128 lab=c_d}
C {lab_pin.sym} 1320 3370 1 0 {name=l129 lab=f_n2}
C {lab_pin.sym} 400 170 0 1 {name=l130 lab=f_n2}
C {lab_pin.sym} 1080 3500 1 0 {name=l131 lab=r_y}
C {lab_pin.sym} 750 1050 0 0 {name=l132 lab=r_y}
C {lab_pin.sym} 840 3500 1 0 {name=l133 lab=r_x}
C {lab_pin.sym} 400 1050 0 0 {name=l134 lab=r_x}
C {lab_pin.sym} 600 3630 1 0 {name=l135 lab=mt}
C {lab_pin.sym} 100 2560 3 0 {name=l136 lab=mt}
C {lab_pin.sym} 1200 3630 1 0 {name=l137 lab=st}
C {lab_pin.sym} 800 2560 3 0 {name=l138 lab=st}
C {lab_pin.sym} 0 3370 1 0 {name=l139 lab=d}
C {lab_pin.sym} 360 3760 1 0 {name=l140 lab=c_o}
C {lab_pin.sym} 1680 2140 0 0 {name=l141 lab=c_o}
C {lab_pin.sym} 840 3370 1 0 {name=l142 lab=copy}
C {lab_pin.sym} 2320 2140 0 1 {name=l143 lab=copy}
C {lab_pin.sym} 720 3370 1 0 {name=l144 lab=q}
C {lab_pin.sym} 1920 2160 0 0 {name=l145 lab=q}
T {10 k and 150 fF: the tails'
switching does not kick
divbuf's own tails through
nbias; without it the
prescaler swallowed a cycle
per frame at slow and 2.4
GHz} -50 2830 0 0 0.15 0.15 {}
T {div inverter 6u/0.5u: the
PFD pin and 20 fF alone; the
wide PMOS turns on while c_o
still falls fast} 2020 2070 0 0 0.15 0.15 {}
T {copy inverter 2u/1u: lockdet
and the logic, off the PFD's
path} 2420 2070 0 0 0.15 0.15 {}
T {frame flip-flop: TSPC on the falling edge of pre, takes
pcounter's out} 0 -100 0 0 0.2 0.2 {}
T {clock inverter 1u/0.5u:
five small clock gates
at 600 MHz} -20 390 0 0 0.15 0.15 {}
T {stage 1: 1u PMOS, two in
series; 0.5u NMOS alone} 170 390 0 0 0.15 0.15 {}
T {precharge 0.8u: high
well within half a
prescaler cycle;
evaluate 1u} 360 480 0 0 0.15 0.15 {}
T {stage 3 1.2u pull-up
against the 0.6u stack,
weaker than stage 2} 550 480 0 0 0.15 0.15 {}
T {frame inverter 1u/0.5u:
two gates of the gating
stage} 740 390 0 0 0.15 0.15 {}
T {first retiming flip-flop: TSPC on the prescaler's clock, stage 1 gated
by frame and pre; its clock tracks the prescaler over the corners} 0 800 0 0 0.2 0.2 {}
T {first clock inverter
1.5u/0.75u: small load
on divbuf's output} -20 1290 0 0 0.15 0.15 {}
T {second clock inverter
3u/1.5u: six clock
gates; the pair puts the
sampling edge past the
slow corner's pre edge} 170 1290 0 0 0.15 0.15 {}
T {stage 1 NAND: 3u clock PMOS at
the top, so a data edge does
not swing its channel and kick
ck; 1.5u PMOS pair; 2u NMOS
stack with pre, the late
input, at the output} 360 1380 0 0 0.15 0.15 {}
T {precharge 1.5u; evaluate
2.5u, so r_y falls
before stage 3 pulls
r_qb} 710 1380 0 0 0.15 0.15 {}
T {stage 3 3u pull-up
against the 1.8u stack,
weaker than stage 2 so
r_q stays low at the
clock edge} 900 1380 0 0 0.15 0.15 {}
T {inverter 2u/1u: r_q and
r_qb are the CML
master's data pair} 1090 1290 0 0 0.15 0.15 {}
T {CML master-slave pair on ckp and ckn: the master samples r_q at the rising crossing of
ckp, so the div edge is set by ckp alone. Latches 6u by 0.5u tails on nbias through Rnb
and Cnb (3 x divbuf's reference, 160 uA), 2.6 k loads, 0.4 V swing; 4u clock pairs, 2u
track and hold pairs} 0 1940 0 0 0.2 0.2 {}
T {CML to CMOS: 6u pair, 12u PMOS mirror,
16u by 0.5u tail (425 uA at tt); c_o
falls on the tail current, which does
not follow the supply} 1480 1940 0 0 0.15 0.15 {}
T {wire loads until drawn: 20 fF on each net that leaves the
cell, 1 fF on each inner node} -20 3310 0 0 0.15 0.15 {}
