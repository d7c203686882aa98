v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/clkbuf.py. Edit the description and draw again, not this file.} -420 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 860 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=C2 w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 860 160 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 560 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R4 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 420 0 0 {name=M14 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=R6 w=2e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R7 w=2e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 240 0 0 {name=M15 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=M17 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=C4 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 2020 300 0 0 {name=C3 w=12e-6 l=12e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 2180 120 0 0 {name=R9 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2180 380 0 0 {name=R8 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 0 0 0 {name=M19 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 300 0 0 {name=M18 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 0 0 0 {name=M23 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 300 0 0 {name=M22 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 620 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 760 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 920 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 920 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 620 0 0 {name=M28 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 920 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C10 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1400 0 0 {name=C11 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=C12 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1400 0 0 {name=C13 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=C14 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C15 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=C16 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1400 0 0 {name=C17 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=C18 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1400 0 0 {name=C19 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1530 0 0 {name=C20 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1530 0 0 {name=C21 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1530 0 0 {name=C22 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1530 0 0 {name=C23 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1530 0 0 {name=C24 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1530 0 0 {name=C25 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1530 0 0 {name=C26 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1530 0 0 {name=C27 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1530 0 0 {name=C28 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1530 0 0 {name=C29 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1660 0 0 {name=C40 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1660 0 0 {name=C41 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1660 0 0 {name=C42 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1660 0 0 {name=C43 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1660 0 0 {name=C44 C=20f model=cparasitic spiceprefix=X}
C {iopin.sym} 560 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} 560 340 0 0 {name=p2 lab=inn}
C {iopin.sym} 3300 160 0 0 {name=p3 lab=out}
C {iopin.sym} -600 100 0 0 {name=p4 lab=ibuf}
C {iopin.sym} -600 -100 0 0 {name=p5 lab=en}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=vss}
N -430 0 -420 0 {lab=en}
N -430 0 -430 140 {lab=en}
N -430 140 -420 140 {lab=en}
N -380 -40 -370 -40 {lab=vdd}
N -380 -40 -380 -30 {lab=vdd}
N -380 0 -370 0 {lab=vdd}
N -380 30 -380 40 {lab=enb}
N -380 40 -380 110 {lab=enb}
N -380 140 -370 140 {lab=vss}
N -380 170 -380 180 {lab=vss}
N -380 180 -370 180 {lab=vss}
N -370 -40 -370 0 {lab=vdd}
N -370 140 -370 180 {lab=vss}
N -30 0 -20 0 {lab=ibuf}
N -30 0 -30 40 {lab=ibuf}
N -30 40 20 40 {lab=ibuf}
N -30 1000 20 1000 {lab=cmr}
N -30 1000 -30 1040 {lab=cmr}
N -30 1040 -20 1040 {lab=cmr}
N -20 1440 0 1440 {lab=vss}
N -20 1440 -20 1570 {lab=vss}
N -20 1570 0 1570 {lab=vss}
N -20 1570 -20 1700 {lab=vss}
N -20 1700 0 1700 {lab=vss}
N 0 1430 0 1440 {lab=vss}
N 0 1440 120 1440 {lab=vss}
N 0 1560 0 1570 {lab=vss}
N 0 1570 120 1570 {lab=vss}
N 0 1690 0 1700 {lab=vss}
N 0 1700 120 1700 {lab=vss}
N 20 -40 30 -40 {lab=vdd}
N 20 -40 20 -30 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 20 30 20 40 {lab=ibuf}
N 20 40 110 40 {lab=ibuf}
N 20 520 30 520 {lab=vdd}
N 20 520 20 530 {lab=vdd}
N 20 560 30 560 {lab=vdd}
N 20 590 20 600 {lab=pc}
N 20 600 20 670 {lab=pc}
N 20 700 50 700 {lab=vdd}
N 20 730 20 740 {lab=cmb}
N 20 740 20 830 {lab=cmb}
N 20 890 20 1000 {lab=cmr}
N 20 1000 180 1000 {lab=cmr}
N 20 1000 20 1010 {lab=cmr}
N 20 1040 30 1040 {lab=vss}
N 20 1070 20 1080 {lab=vss}
N 20 1080 30 1080 {lab=vss}
N 30 -40 30 0 {lab=vdd}
N 30 520 30 560 {lab=vdd}
N 30 1040 30 1080 {lab=vss}
N 110 0 180 0 {lab=ibuf}
N 110 0 110 40 {lab=ibuf}
N 120 1430 120 1440 {lab=vss}
N 120 1440 240 1440 {lab=vss}
N 120 1560 120 1570 {lab=vss}
N 120 1570 240 1570 {lab=vss}
N 120 1690 120 1700 {lab=vss}
N 120 1700 240 1700 {lab=vss}
N 170 280 220 280 {lab=nb}
N 170 280 170 320 {lab=nb}
N 170 320 180 320 {lab=nb}
N 180 1000 180 1010 {lab=cmr}
N 180 1040 190 1040 {lab=vss}
N 180 1070 180 1080 {lab=vss}
N 180 1080 190 1080 {lab=vss}
N 190 1040 190 1080 {lab=vss}
N 220 -40 230 -40 {lab=vdd}
N 220 -40 220 -30 {lab=vdd}
N 220 0 230 0 {lab=vdd}
N 220 30 220 40 {lab=pm}
N 220 40 220 110 {lab=pm}
N 220 140 250 140 {lab=vdd}
N 220 170 220 280 {lab=nb}
N 220 280 380 280 {lab=nb}
N 220 280 220 290 {lab=nb}
N 220 320 230 320 {lab=vss}
N 220 350 220 360 {lab=vss}
N 220 360 230 360 {lab=vss}
N 230 -40 230 0 {lab=vdd}
N 230 320 230 360 {lab=vss}
N 240 1430 240 1440 {lab=vss}
N 240 1440 360 1440 {lab=vss}
N 240 1560 240 1570 {lab=vss}
N 240 1570 360 1570 {lab=vss}
N 240 1690 240 1700 {lab=vss}
N 240 1700 360 1700 {lab=vss}
N 360 1430 360 1440 {lab=vss}
N 360 1440 480 1440 {lab=vss}
N 360 1560 360 1570 {lab=vss}
N 360 1570 480 1570 {lab=vss}
N 360 1690 360 1700 {lab=vss}
N 360 1700 480 1700 {lab=vss}
N 380 280 380 290 {lab=nb}
N 380 320 390 320 {lab=vss}
N 380 350 380 360 {lab=vss}
N 380 360 390 360 {lab=vss}
N 390 320 390 360 {lab=vss}
N 480 1430 480 1440 {lab=vss}
N 480 1440 600 1440 {lab=vss}
N 480 1560 480 1570 {lab=vss}
N 480 1570 600 1570 {lab=vss}
N 480 1690 480 1700 {lab=vss}
N 550 -100 560 -100 {lab=inp}
N 550 -100 550 -80 {lab=inp}
N 550 -80 700 -80 {lab=inp}
N 550 340 560 340 {lab=inn}
N 550 340 550 360 {lab=inn}
N 550 360 700 360 {lab=inn}
N 600 1430 600 1440 {lab=vss}
N 600 1440 720 1440 {lab=vss}
N 600 1560 600 1570 {lab=vss}
N 600 1570 720 1570 {lab=vss}
N 700 -80 700 -30 {lab=inp}
N 700 30 700 40 {lab=gp}
N 700 40 860 40 {lab=gp}
N 700 360 700 370 {lab=inn}
N 700 430 700 440 {lab=gn}
N 700 440 860 440 {lab=gn}
N 720 1430 720 1440 {lab=vss}
N 720 1440 840 1440 {lab=vss}
N 720 1560 720 1570 {lab=vss}
N 720 1570 840 1570 {lab=vss}
N 840 1430 840 1440 {lab=vss}
N 840 1440 960 1440 {lab=vss}
N 840 1560 840 1570 {lab=vss}
N 840 1570 960 1570 {lab=vss}
N 860 40 860 120 {lab=gp}
N 860 120 1010 120 {lab=gp}
N 860 120 860 130 {lab=gp}
N 860 440 860 530 {lab=gn}
N 960 1430 960 1440 {lab=vss}
N 960 1440 1080 1440 {lab=vss}
N 960 1560 960 1570 {lab=vss}
N 960 1570 1080 1570 {lab=vss}
N 1010 120 1010 240 {lab=gp}
N 1010 240 1080 240 {lab=gp}
N 1080 1430 1080 1440 {lab=vss}
N 1080 1560 1080 1570 {lab=vss}
N 1120 30 1120 40 {lab=o1n}
N 1120 40 1120 210 {lab=o1n}
N 1120 240 1150 240 {lab=vss}
N 1120 270 1120 280 {lab=s1}
N 1120 280 1200 280 {lab=s1}
N 1200 280 1280 280 {lab=s1}
N 1200 280 1200 390 {lab=s1}
N 1200 420 1210 420 {lab=vss}
N 1200 450 1200 460 {lab=vss}
N 1200 460 1210 460 {lab=vss}
N 1210 420 1210 460 {lab=vss}
N 1280 30 1280 40 {lab=o1p}
N 1280 40 1280 200 {lab=o1p}
N 1280 200 1360 200 {lab=o1p}
N 1280 200 1280 210 {lab=o1p}
N 1280 240 1310 240 {lab=vss}
N 1280 270 1280 280 {lab=s1}
N 1360 200 1360 240 {lab=o1p}
N 1360 240 1500 240 {lab=o1p}
N 1540 30 1540 40 {lab=o2n}
N 1540 40 1540 210 {lab=o2n}
N 1540 240 1570 240 {lab=vss}
N 1540 270 1540 280 {lab=s2}
N 1540 280 1620 280 {lab=s2}
N 1620 280 1700 280 {lab=s2}
N 1620 280 1620 390 {lab=s2}
N 1620 420 1630 420 {lab=vss}
N 1620 450 1620 460 {lab=vss}
N 1620 460 1630 460 {lab=vss}
N 1630 420 1630 460 {lab=vss}
N 1700 30 1700 40 {lab=o2p}
N 1700 40 1700 50 {lab=o2p}
N 1700 50 1840 50 {lab=o2p}
N 1700 50 1700 200 {lab=o2p}
N 1700 200 2020 200 {lab=o2p}
N 1700 200 1700 210 {lab=o2p}
N 1700 240 1730 240 {lab=vss}
N 1700 270 1700 280 {lab=s2}
N 1840 -40 2020 -40 {lab=o2p}
N 1840 -40 1840 50 {lab=o2p}
N 1990 880 2040 880 {lab=qb}
N 1990 880 1990 920 {lab=qb}
N 1990 920 2000 920 {lab=qb}
N 2020 -40 2020 -30 {lab=o2p}
N 2020 30 2020 40 {lab=fip}
N 2020 40 2180 40 {lab=fip}
N 2020 200 2020 270 {lab=o2p}
N 2020 330 2020 340 {lab=fin}
N 2020 340 2180 340 {lab=fin}
N 2040 580 2050 580 {lab=vdd}
N 2040 580 2040 590 {lab=vdd}
N 2040 620 2050 620 {lab=vdd}
N 2040 650 2040 660 {lab=pq}
N 2040 660 2040 730 {lab=pq}
N 2040 760 2070 760 {lab=vdd}
N 2040 790 2040 880 {lab=qb}
N 2040 880 2200 880 {lab=qb}
N 2040 880 2040 890 {lab=qb}
N 2040 920 2050 920 {lab=vss}
N 2040 950 2040 960 {lab=vss}
N 2040 960 2050 960 {lab=vss}
N 2050 580 2050 620 {lab=vdd}
N 2050 920 2050 960 {lab=vss}
N 2180 0 2640 0 {lab=fip}
N 2180 0 2180 40 {lab=fip}
N 2180 40 2180 90 {lab=fip}
N 2180 300 2640 300 {lab=fin}
N 2180 300 2180 340 {lab=fin}
N 2180 340 2180 350 {lab=fin}
N 2200 880 2200 890 {lab=qb}
N 2200 920 2210 920 {lab=vss}
N 2200 950 2200 960 {lab=vss}
N 2200 960 2210 960 {lab=vss}
N 2210 920 2210 960 {lab=vss}
N 2630 620 2640 620 {lab=pb}
N 2630 620 2630 660 {lab=pb}
N 2630 660 2680 660 {lab=pb}
N 2680 -40 2690 -40 {lab=vdd}
N 2680 -40 2680 -30 {lab=vdd}
N 2680 0 2690 0 {lab=vdd}
N 2680 30 2680 40 {lab=mid}
N 2680 40 2910 40 {lab=mid}
N 2680 40 2680 270 {lab=mid}
N 2680 300 2690 300 {lab=vss}
N 2680 330 2680 340 {lab=vss}
N 2680 340 2690 340 {lab=vss}
N 2680 580 2690 580 {lab=vdd}
N 2680 580 2680 590 {lab=vdd}
N 2680 620 2690 620 {lab=vdd}
N 2680 650 2680 660 {lab=pb}
N 2680 660 2680 890 {lab=pb}
N 2680 920 2690 920 {lab=vss}
N 2680 950 2680 960 {lab=vss}
N 2680 960 2690 960 {lab=vss}
N 2690 -40 2690 0 {lab=vdd}
N 2690 300 2690 340 {lab=vss}
N 2690 580 2690 620 {lab=vdd}
N 2690 920 2690 960 {lab=vss}
N 2910 0 2990 0 {lab=mid}
N 2910 0 2910 40 {lab=mid}
N 2990 0 3000 0 {lab=mid}
N 2990 0 2990 300 {lab=mid}
N 2990 300 3000 300 {lab=mid}
N 3040 -40 3050 -40 {lab=vdd}
N 3040 -40 3040 -30 {lab=vdd}
N 3040 0 3050 0 {lab=vdd}
N 3040 30 3040 160 {lab=out}
N 3040 160 3300 160 {lab=out}
N 3040 160 3040 270 {lab=out}
N 3040 300 3050 300 {lab=vss}
N 3040 330 3040 340 {lab=vss}
N 3040 340 3050 340 {lab=vss}
N 3050 -40 3050 0 {lab=vdd}
N 3050 300 3050 340 {lab=vss}
C {lab_pin.sym} -380 -40 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 520 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 50 700 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -40 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 250 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1120 -30 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1280 -30 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1540 -30 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1700 -30 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 2040 580 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2070 760 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 2680 -40 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2680 580 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 3040 -40 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} -380 180 3 0 {name=l16 lab=vss}
C {lab_pin.sym} -20 1440 1 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 1080 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 1080 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 360 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 380 360 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 1150 240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1200 460 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 1310 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1570 240 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 460 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 1730 240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2040 960 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 2200 960 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 2680 340 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 2680 960 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 3040 340 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 600 1500 1 0 {name=l33 lab=enb}
C {lab_pin.sym} -380 40 0 0 {name=l34 lab=enb}
C {lab_pin.sym} -20 700 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 140 1040 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 180 140 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 340 320 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 2000 760 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 2160 920 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 480 1630 1 0 {name=l41 lab=en}
C {lab_pin.sym} -430 0 1 0 {name=l42 lab=en}
C {lab_pin.sym} 360 1630 1 0 {name=l43 lab=ibuf}
C {lab_pin.sym} -30 0 1 0 {name=l44 lab=ibuf}
C {lab_pin.sym} -20 560 0 0 {name=l45 lab=ibuf}
C {lab_pin.sym} 2000 620 0 0 {name=l46 lab=ibuf}
C {lab_pin.sym} 840 1370 1 0 {name=l47 lab=nb}
C {lab_pin.sym} 170 280 1 0 {name=l48 lab=nb}
C {lab_pin.sym} 1160 420 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1580 420 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 2640 920 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 960 1370 1 0 {name=l52 lab=cmb}
C {lab_pin.sym} 20 740 0 0 {name=l53 lab=cmb}
C {lab_pin.sym} 860 190 3 0 {name=l54 lab=cmb}
C {lab_pin.sym} 860 590 3 0 {name=l55 lab=cmb}
C {lab_pin.sym} 480 1370 1 0 {name=l56 lab=o2n}
C {lab_pin.sym} 1540 40 0 0 {name=l57 lab=o2n}
C {lab_pin.sym} 480 1500 1 0 {name=l58 lab=pb}
C {lab_pin.sym} 2180 150 3 0 {name=l59 lab=pb}
C {lab_pin.sym} 2630 620 1 0 {name=l60 lab=pb}
C {lab_pin.sym} 360 1500 1 0 {name=l61 lab=qb}
C {lab_pin.sym} 1990 880 1 0 {name=l62 lab=qb}
C {lab_pin.sym} 2180 410 3 0 {name=l63 lab=qb}
C {lab_pin.sym} 120 1500 1 0 {name=l64 lab=pc}
C {lab_pin.sym} 20 600 0 0 {name=l65 lab=pc}
C {lab_pin.sym} 0 1500 1 0 {name=l66 lab=pm}
C {lab_pin.sym} 220 40 0 0 {name=l67 lab=pm}
C {lab_pin.sym} 240 1500 1 0 {name=l68 lab=pq}
C {lab_pin.sym} 2040 660 0 0 {name=l69 lab=pq}
C {lab_pin.sym} 120 1630 1 0 {name=l70 lab=inn}
C {lab_pin.sym} 0 1630 1 0 {name=l71 lab=inp}
C {lab_pin.sym} 960 1500 1 0 {name=l72 lab=s1}
C {lab_pin.sym} 1120 280 3 0 {name=l73 lab=s1}
C {lab_pin.sym} 1080 1500 1 0 {name=l74 lab=s2}
C {lab_pin.sym} 1540 280 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 1080 1370 1 0 {name=l76 lab=cmr}
C {lab_pin.sym} -30 1000 1 0 {name=l77 lab=cmr}
C {lab_pin.sym} 360 1370 1 0 {name=l78 lab=o1p}
C {lab_pin.sym} 1280 40 0 0 {name=l79 lab=o1p}
C {lab_pin.sym} 240 1630 1 0 {name=l80 lab=out}
C {lab_pin.sym} 0 1370 1 0 {name=l81 lab=gp}
C {lab_pin.sym} 700 40 3 0 {name=l82 lab=gp}
C {lab_pin.sym} 720 1370 1 0 {name=l83 lab=mid}
C {lab_pin.sym} 2680 40 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 600 1370 1 0 {name=l85 lab=o2p}
C {lab_pin.sym} 1700 40 0 0 {name=l86 lab=o2p}
C {lab_pin.sym} 720 1500 1 0 {name=l87 lab=fin}
C {lab_pin.sym} 2020 340 3 0 {name=l88 lab=fin}
C {lab_pin.sym} 840 1500 1 0 {name=l89 lab=fip}
C {lab_pin.sym} 2020 40 3 0 {name=l90 lab=fip}
C {lab_pin.sym} 240 1370 1 0 {name=l91 lab=o1n}
C {lab_pin.sym} 1120 40 0 0 {name=l92 lab=o1n}
C {lab_pin.sym} 1660 240 0 0 {name=l93 lab=o1n}
C {lab_pin.sym} 120 1370 1 0 {name=l94 lab=gn}
C {lab_pin.sym} 700 440 3 0 {name=l95 lab=gn}
C {lab_pin.sym} 1240 240 0 0 {name=l96 lab=gn}
T {enable inverter} -280 -30 0 0 0.15 0.15 {}
T {diode for the 50 uA sink} -60 70 0 0 0.15 0.15 {}
T {50 uA to the tail reference} 320 -30 0 0 0.15 0.15 {}
T {enable switch} 320 110 0 0 0.15 0.15 {}
T {tail reference} 30 330 0 0 0.15 0.15 {}
T {tails off while disabled} 480 290 0 0 0.15 0.15 {}
T {25 uA} 120 530 0 0 0.15 0.15 {}
T {enable switch} 120 670 0 0 0.15 0.15 {}
T {25 uA x 12 k lifts the pair
gates to about 0.8 V} -180 830 0 0 0.15 0.15 {}
T {pair gates low while
disabled} 280 1010 0 0 0.15 0.15 {}
T {in series with the pair
gate, keeps the tank load
under 15 fF} 800 -30 0 0 0.15 0.15 {}
T {10 k: corner far below 2 GHz} 880 240 0 0 0.15 0.15 {}
T {1.3 k} 1050 -40 0 0 0.15 0.15 {}
T {stage 1 pair} 990 290 0 0 0.15 0.15 {}
T {0.45 mA tail} 1300 390 0 0 0.15 0.15 {}
T {870 ohm} 1460 -40 0 0 0.15 0.15 {}
T {stage 2 pair} 1410 290 0 0 0.15 0.15 {}
T {1.2 mA tail} 1720 390 0 0 0.15 0.15 {}
T {separate coupling for each
pre-driver gate} 2130 -30 0 0 0.15 0.15 {}
T {gate drive from ground and
from vdd, so the slew
current does not follow the
supply} 2780 -30 0 0 0.15 0.15 {}
T {final inverter sized for 150
fF at the slow corner} 3140 -30 0 0 0.15 0.15 {}
T {25 uA} 2140 590 0 0 0.15 0.15 {}
T {enable switch} 2140 730 0 0 0.15 0.15 {}
T {pre-driver NMOS gate bias} 1820 980 0 0 0.15 0.15 {}
T {pre-driver NMOS off while
disabled} 2300 890 0 0 0.15 0.15 {}
T {pre-driver PMOS gate bias,
sets the duty cycle} 2780 590 0 0 0.15 0.15 {}
T {25 uA} 2780 890 0 0 0.15 0.15 {}
T {wire loads until drawn: 2 fF on each inner node, 20 fF on
each net that leaves the cell} -20 1310 0 0 0.15 0.15 {}
