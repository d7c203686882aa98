v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/retime.py. Edit the description and draw again, not this file.} -30 -300 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 1010 0 0 {name=MPq l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 1150 0 0 {name=MNq l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1860 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1860 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1860 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1860 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1860 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1860 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1860 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1860 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1860 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1860 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 1860 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2060 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2060 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2060 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2060 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2060 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2060 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2060 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2060 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2060 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2060 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {ipin.sym} -200 250 0 0 {name=p1 lab=d}
C {ipin.sym} -200 60 0 0 {name=p2 lab=pre}
C {ipin.sym} -200 1070 0 0 {name=p3 lab=clk}
C {opin.sym} 1260 1070 0 0 {name=p4 lab=q}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vss}
N -200 60 -190 60 {lab=pre}
N -200 250 -190 250 {lab=d}
N -200 1070 -190 1070 {lab=clk}
N -190 60 -190 110 {lab=pre}
N -190 110 -40 110 {lab=pre}
N -190 210 80 210 {lab=d}
N -190 210 -190 250 {lab=d}
N -190 1010 -30 1010 {lab=clk}
N -190 1010 -190 1070 {lab=clk}
N -40 110 -20 110 {lab=pre}
N -40 110 -40 250 {lab=pre}
N -40 250 -20 250 {lab=pre}
N -30 1010 -20 1010 {lab=clk}
N -30 1010 -30 1150 {lab=clk}
N -30 1150 -20 1150 {lab=clk}
N 0 1890 0 1900 {lab=vss}
N 0 1900 120 1900 {lab=vss}
N 0 2090 0 2100 {lab=vss}
N 0 2100 120 2100 {lab=vss}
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
N 30 70 30 110 {lab=vdd}
N 30 250 30 290 {lab=vss}
N 30 970 30 1010 {lab=vdd}
N 30 1150 30 1190 {lab=vss}
N 80 210 80 250 {lab=d}
N 80 250 150 250 {lab=d}
N 110 110 170 110 {lab=prei}
N 110 110 110 150 {lab=prei}
N 110 150 300 150 {lab=prei}
N 110 1010 160 1010 {lab=ckb}
N 110 1010 110 1050 {lab=ckb}
N 120 1890 120 1900 {lab=vss}
N 120 1900 240 1900 {lab=vss}
N 120 2090 120 2100 {lab=vss}
N 120 2100 240 2100 {lab=vss}
N 150 0 170 0 {lab=d}
N 150 0 150 250 {lab=d}
N 150 250 170 250 {lab=d}
N 160 1010 170 1010 {lab=ckb}
N 160 1010 160 1150 {lab=ckb}
N 160 1150 170 1150 {lab=ckb}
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
N 240 1890 240 1900 {lab=vss}
N 240 1900 360 1900 {lab=vss}
N 240 2090 240 2100 {lab=vss}
N 240 2100 360 2100 {lab=vss}
N 270 210 270 250 {lab=f_n1}
N 270 250 360 250 {lab=f_n1}
N 300 110 350 110 {lab=prei}
N 300 110 300 150 {lab=prei}
N 310 1010 360 1010 {lab=frame}
N 310 1010 310 1260 {lab=frame}
N 310 1260 360 1260 {lab=frame}
N 350 110 360 110 {lab=prei}
N 350 110 350 210 {lab=prei}
N 350 210 460 210 {lab=prei}
N 350 210 350 360 {lab=prei}
N 350 360 360 360 {lab=prei}
N 360 1890 360 1900 {lab=vss}
N 360 1900 480 1900 {lab=vss}
N 360 2090 360 2100 {lab=vss}
N 360 2100 480 2100 {lab=vss}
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
N 460 210 460 250 {lab=prei}
N 460 250 550 250 {lab=prei}
N 480 1890 480 1900 {lab=vss}
N 480 1900 600 1900 {lab=vss}
N 480 2090 480 2100 {lab=vss}
N 480 2100 600 2100 {lab=vss}
N 490 110 550 110 {lab=f_n2}
N 490 110 490 150 {lab=f_n2}
N 490 150 490 360 {lab=f_n2}
N 490 360 550 360 {lab=f_n2}
N 560 970 560 980 {lab=r_a}
N 560 1010 590 1010 {lab=vdd}
N 560 1040 560 1050 {lab=r_x}
N 560 1050 560 1150 {lab=r_x}
N 560 1150 710 1150 {lab=r_x}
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
N 600 1890 600 1900 {lab=vss}
N 600 1900 720 1900 {lab=vss}
N 600 2090 600 2100 {lab=vss}
N 600 2100 720 2100 {lab=vss}
N 680 110 740 110 {lab=f_qb}
N 680 110 680 150 {lab=f_qb}
N 680 150 680 250 {lab=f_qb}
N 680 250 740 250 {lab=f_qb}
N 700 1010 710 1010 {lab=ck}
N 700 1010 700 1110 {lab=ck}
N 700 1110 810 1110 {lab=ck}
N 700 1110 700 1260 {lab=ck}
N 700 1260 710 1260 {lab=ck}
N 720 1890 720 1900 {lab=vss}
N 720 1900 840 1900 {lab=vss}
N 720 2090 720 2100 {lab=vss}
N 720 2100 840 2100 {lab=vss}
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
N 810 1110 810 1150 {lab=ck}
N 810 1150 900 1150 {lab=ck}
N 840 1010 900 1010 {lab=r_y}
N 840 1010 840 1050 {lab=r_y}
N 840 1050 840 1260 {lab=r_y}
N 840 1260 900 1260 {lab=r_y}
N 840 1890 840 1900 {lab=vss}
N 840 1900 960 1900 {lab=vss}
N 840 2090 840 2100 {lab=vss}
N 840 2100 960 2100 {lab=vss}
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
N 960 1890 960 1900 {lab=vss}
N 960 1900 1080 1900 {lab=vss}
N 960 2090 960 2100 {lab=vss}
N 960 2100 1080 2100 {lab=vss}
N 1030 1010 1080 1010 {lab=r_qb}
N 1030 1010 1030 1050 {lab=r_qb}
N 1080 1010 1090 1010 {lab=r_qb}
N 1080 1010 1080 1150 {lab=r_qb}
N 1080 1150 1090 1150 {lab=r_qb}
N 1080 1890 1080 1900 {lab=vss}
N 1080 1900 1200 1900 {lab=vss}
N 1080 2090 1080 2100 {lab=vss}
N 1130 970 1140 970 {lab=vdd}
N 1130 970 1130 980 {lab=vdd}
N 1130 1010 1140 1010 {lab=vdd}
N 1130 1040 1130 1070 {lab=q}
N 1130 1070 1260 1070 {lab=q}
N 1130 1070 1130 1120 {lab=q}
N 1130 1150 1140 1150 {lab=vss}
N 1130 1180 1130 1190 {lab=vss}
N 1130 1190 1140 1190 {lab=vss}
N 1140 970 1140 1010 {lab=vdd}
N 1140 1150 1140 1190 {lab=vss}
N 1200 1890 1200 1900 {lab=vss}
C {lab_pin.sym} 20 70 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 970 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 210 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 210 970 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 400 70 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 860 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 590 1010 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 590 70 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 750 970 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 70 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 940 970 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1130 970 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 0 1900 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 0 2100 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 290 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 1190 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 210 290 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 210 1190 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 400 400 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 400 1300 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 590 400 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 750 1300 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 780 290 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 940 1300 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 1130 1190 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 480 1830 1 0 {name=l26 lab=prei}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=prei}
C {lab_pin.sym} 120 1830 1 0 {name=l28 lab=pre}
C {lab_pin.sym} 360 1150 0 0 {name=l29 lab=pre}
C {lab_pin.sym} 520 1010 0 0 {name=l30 lab=pre}
C {lab_pin.sym} 0 2030 1 0 {name=l31 lab=frame}
C {lab_pin.sym} 310 1010 1 0 {name=l32 lab=frame}
C {lab_pin.sym} 780 150 0 0 {name=l33 lab=frame}
C {lab_pin.sym} 240 2030 1 0 {name=l34 lab=ck}
C {lab_pin.sym} 210 1050 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 360 900 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 700 1010 1 0 {name=l37 lab=ck}
C {lab_pin.sym} 600 1830 1 0 {name=l38 lab=f_a}
C {lab_pin.sym} 210 40 0 0 {name=l39 lab=f_a}
C {lab_pin.sym} 960 1830 1 0 {name=l40 lab=f_b}
C {lab_pin.sym} 400 290 0 0 {name=l41 lab=f_b}
C {lab_pin.sym} 1200 1830 1 0 {name=l42 lab=f_c}
C {lab_pin.sym} 590 290 0 0 {name=l43 lab=f_c}
C {lab_pin.sym} 840 2030 1 0 {name=l44 lab=r_b}
C {lab_pin.sym} 750 1190 0 0 {name=l45 lab=r_b}
C {lab_pin.sym} 1080 2030 1 0 {name=l46 lab=r_c}
C {lab_pin.sym} 940 1190 0 0 {name=l47 lab=r_c}
C {lab_pin.sym} 600 2030 1 0 {name=l48 lab=r_m}
C {lab_pin.sym} 400 1190 0 0 {name=l49 lab=r_m}
C {lab_pin.sym} 360 1830 1 0 {name=l50 lab=q}
C {lab_pin.sym} 360 2030 1 0 {name=l51 lab=r_a}
C {lab_pin.sym} 400 940 0 0 {name=l52 lab=r_a}
C {lab_pin.sym} 720 1830 1 0 {name=l53 lab=f_n1}
C {lab_pin.sym} 210 170 0 0 {name=l54 lab=f_n1}
C {lab_pin.sym} 120 2030 1 0 {name=l55 lab=ckb}
C {lab_pin.sym} 20 1050 0 0 {name=l56 lab=ckb}
C {lab_pin.sym} 1080 1830 1 0 {name=l57 lab=f_qb}
C {lab_pin.sym} 590 150 0 0 {name=l58 lab=f_qb}
C {lab_pin.sym} 960 2030 1 0 {name=l59 lab=r_qb}
C {lab_pin.sym} 940 1050 0 0 {name=l60 lab=r_qb}
C {lab_pin.sym} 240 1830 1 0 {name=l61 lab=clk}
C {lab_pin.sym} 840 1830 1 0 {name=l62 lab=f_n2}
C {lab_pin.sym} 400 170 0 1 {name=l63 lab=f_n2}
C {lab_pin.sym} 720 2030 1 0 {name=l64 lab=r_y}
C {lab_pin.sym} 750 1050 0 0 {name=l65 lab=r_y}
C {lab_pin.sym} 480 2030 1 0 {name=l66 lab=r_x}
C {lab_pin.sym} 400 1050 0 0 {name=l67 lab=r_x}
C {lab_pin.sym} 0 1830 1 0 {name=l68 lab=d}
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
T {retiming flip-flop: TSPC on the oscillator clock, stage 1
gated by frame and pre} 0 800 0 0 0.2 0.2 {}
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
div stays low at the
clock edge} 900 1380 0 0 0.15 0.15 {}
T {output inverter 4u/2u:
PFD input and 20 fF of
wire in one short stage} 1090 1290 0 0 0.15 0.15 {}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 1720 0 0 0.2 0.2 {}
T {Junction areas: the kit's defaults from w and ng (as = ad = 0)} 0 1760 0 0 0.2 0.2 {}
