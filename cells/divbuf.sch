v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/divbuf.py. Edit the description and draw again, not this file.} -320 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 140 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 320 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 860 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 w=8e-6 l=8e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 w=8e-6 l=8e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 760 160 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 560 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R4 w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 0 0 0 {name=R5 w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=M14 l=0.5u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=R6 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 0 0 0 {name=R7 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 420 0 0 {name=M17 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 760 0 0 {name=R10 w=1e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2880 760 0 0 {name=R11 w=1e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=M30 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1000 0 0 {name=M31 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1180 0 0 {name=M32 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 560 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 860 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 860 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 560 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 860 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C4 w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=C3 w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 2060 120 0 0 {name=R9 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2060 380 0 0 {name=R8 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M19 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M23 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M22 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C10 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1400 0 0 {name=C11 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=C12 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1400 0 0 {name=C13 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=C14 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C15 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=C16 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1400 0 0 {name=C18 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=C19 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1400 0 0 {name=C20 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1530 0 0 {name=C21 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1530 0 0 {name=C22 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1530 0 0 {name=C23 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1530 0 0 {name=C24 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1530 0 0 {name=C25 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1530 0 0 {name=C26 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1530 0 0 {name=C27 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1530 0 0 {name=C28 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1530 0 0 {name=C29 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1530 0 0 {name=C30 C=2f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1660 0 0 {name=C40 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1660 0 0 {name=C41 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1660 0 0 {name=C42 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1660 0 0 {name=C43 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1660 0 0 {name=C44 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1660 0 0 {name=C45 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1660 0 0 {name=C46 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1660 0 0 {name=C47 C=20f model=cparasitic spiceprefix=X}
C {iopin.sym} 1100 -420 0 0 {name=p1 lab=inp}
C {iopin.sym} 1100 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} 3300 400 0 0 {name=p3 lab=out}
C {opin.sym} 3300 900 0 0 {name=p4 lab=ckp}
C {opin.sym} 3300 940 0 0 {name=p5 lab=ckn}
C {opin.sym} -500 400 0 0 {name=p6 lab=nbias}
C {iopin.sym} -500 100 0 0 {name=p7 lab=idiv}
C {iopin.sym} -500 -200 0 0 {name=p8 lab=en}
C {iopin.sym} -500 -420 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 -380 0 0 {name=p10 lab=vss}
N -330 0 -320 0 {lab=en}
N -330 0 -330 140 {lab=en}
N -330 140 -320 140 {lab=en}
N -280 -40 -270 -40 {lab=vdd}
N -280 -40 -280 -30 {lab=vdd}
N -280 0 -270 0 {lab=vdd}
N -280 30 -280 40 {lab=enb}
N -280 40 -280 110 {lab=enb}
N -280 140 -270 140 {lab=vss}
N -280 170 -280 180 {lab=vss}
N -280 180 -270 180 {lab=vss}
N -270 -40 -270 0 {lab=vdd}
N -270 140 -270 180 {lab=vss}
N -30 0 -20 0 {lab=idiv}
N -30 0 -30 40 {lab=idiv}
N -30 40 20 40 {lab=idiv}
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
N 20 30 20 40 {lab=idiv}
N 20 40 110 40 {lab=idiv}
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
N 110 0 140 0 {lab=idiv}
N 110 0 110 40 {lab=idiv}
N 120 1430 120 1440 {lab=vss}
N 120 1440 240 1440 {lab=vss}
N 120 1560 120 1570 {lab=vss}
N 120 1570 240 1570 {lab=vss}
N 120 1690 120 1700 {lab=vss}
N 120 1700 240 1700 {lab=vss}
N 130 280 180 280 {lab=nbias}
N 130 280 130 320 {lab=nbias}
N 130 320 140 320 {lab=nbias}
N 180 -40 240 -40 {lab=vdd}
N 180 -40 180 -30 {lab=vdd}
N 180 0 240 0 {lab=vdd}
N 180 30 180 40 {lab=pm}
N 180 40 180 110 {lab=pm}
N 180 140 210 140 {lab=vdd}
N 180 170 180 280 {lab=nbias}
N 180 280 340 280 {lab=nbias}
N 180 280 180 290 {lab=nbias}
N 180 320 190 320 {lab=vss}
N 180 350 180 360 {lab=vss}
N 180 360 190 360 {lab=vss}
N 180 1000 180 1010 {lab=cmr}
N 180 1040 190 1040 {lab=vss}
N 180 1070 180 1080 {lab=vss}
N 180 1080 190 1080 {lab=vss}
N 190 320 190 360 {lab=vss}
N 190 1040 190 1080 {lab=vss}
N 240 -40 240 0 {lab=vdd}
N 240 1430 240 1440 {lab=vss}
N 240 1440 360 1440 {lab=vss}
N 240 1560 240 1570 {lab=vss}
N 240 1570 360 1570 {lab=vss}
N 240 1690 240 1700 {lab=vss}
N 240 1700 360 1700 {lab=vss}
N 340 280 340 290 {lab=nbias}
N 340 320 350 320 {lab=vss}
N 340 350 340 360 {lab=vss}
N 340 360 350 360 {lab=vss}
N 350 320 350 360 {lab=vss}
N 360 1430 360 1440 {lab=vss}
N 360 1440 480 1440 {lab=vss}
N 360 1560 360 1570 {lab=vss}
N 360 1570 480 1570 {lab=vss}
N 360 1690 360 1700 {lab=vss}
N 360 1700 480 1700 {lab=vss}
N 480 1430 480 1440 {lab=vss}
N 480 1440 600 1440 {lab=vss}
N 480 1560 480 1570 {lab=vss}
N 480 1570 600 1570 {lab=vss}
N 480 1690 480 1700 {lab=vss}
N 480 1700 600 1700 {lab=vss}
N 600 30 600 40 {lab=gp}
N 600 40 760 40 {lab=gp}
N 600 430 600 440 {lab=gn}
N 600 440 760 440 {lab=gn}
N 600 1430 600 1440 {lab=vss}
N 600 1440 720 1440 {lab=vss}
N 600 1560 600 1570 {lab=vss}
N 600 1570 720 1570 {lab=vss}
N 600 1690 600 1700 {lab=vss}
N 600 1700 720 1700 {lab=vss}
N 720 1430 720 1440 {lab=vss}
N 720 1440 840 1440 {lab=vss}
N 720 1560 720 1570 {lab=vss}
N 720 1570 840 1570 {lab=vss}
N 720 1690 720 1700 {lab=vss}
N 720 1700 840 1700 {lab=vss}
N 760 40 760 120 {lab=gp}
N 760 120 900 120 {lab=gp}
N 760 120 760 130 {lab=gp}
N 760 440 760 530 {lab=gn}
N 840 1430 840 1440 {lab=vss}
N 840 1440 960 1440 {lab=vss}
N 840 1560 840 1570 {lab=vss}
N 840 1570 960 1570 {lab=vss}
N 840 1620 840 1630 {lab=nbias}
N 840 1690 840 1700 {lab=vss}
N 900 120 900 240 {lab=gp}
N 900 240 980 240 {lab=gp}
N 960 1430 960 1440 {lab=vss}
N 960 1440 1080 1440 {lab=vss}
N 960 1560 960 1570 {lab=vss}
N 960 1570 1080 1570 {lab=vss}
N 1020 30 1020 40 {lab=o1n}
N 1020 40 1020 210 {lab=o1n}
N 1020 240 1050 240 {lab=vss}
N 1020 270 1020 280 {lab=s1}
N 1020 280 1100 280 {lab=s1}
N 1080 1430 1080 1440 {lab=vss}
N 1080 1560 1080 1570 {lab=vss}
N 1100 280 1180 280 {lab=s1}
N 1100 280 1100 390 {lab=s1}
N 1100 420 1110 420 {lab=vss}
N 1100 450 1100 460 {lab=vss}
N 1100 460 1110 460 {lab=vss}
N 1110 420 1110 460 {lab=vss}
N 1180 30 1180 40 {lab=o1p}
N 1180 40 1180 200 {lab=o1p}
N 1180 200 1260 200 {lab=o1p}
N 1180 200 1180 210 {lab=o1p}
N 1180 240 1210 240 {lab=vss}
N 1180 270 1180 280 {lab=s1}
N 1260 200 1260 240 {lab=o1p}
N 1260 240 1380 240 {lab=o1p}
N 1420 30 1420 40 {lab=o2n}
N 1420 40 1420 210 {lab=o2n}
N 1420 240 1450 240 {lab=vss}
N 1420 270 1420 280 {lab=s2}
N 1420 280 1500 280 {lab=s2}
N 1500 280 1580 280 {lab=s2}
N 1500 280 1500 390 {lab=s2}
N 1500 420 1510 420 {lab=vss}
N 1500 450 1500 460 {lab=vss}
N 1500 460 1510 460 {lab=vss}
N 1510 420 1510 460 {lab=vss}
N 1580 30 1580 40 {lab=o2p}
N 1580 40 1580 210 {lab=o2p}
N 1580 240 1610 240 {lab=vss}
N 1580 270 1580 280 {lab=s2}
N 1870 820 1920 820 {lab=qb}
N 1870 820 1870 860 {lab=qb}
N 1870 860 1880 860 {lab=qb}
N 1900 30 1900 40 {lab=fip}
N 1900 40 2060 40 {lab=fip}
N 1900 330 1900 340 {lab=fin}
N 1900 340 2060 340 {lab=fin}
N 1920 520 1930 520 {lab=vdd}
N 1920 520 1920 530 {lab=vdd}
N 1920 560 1930 560 {lab=vdd}
N 1920 590 1920 600 {lab=pq}
N 1920 600 1920 670 {lab=pq}
N 1920 700 1950 700 {lab=vdd}
N 1920 730 1920 820 {lab=qb}
N 1920 820 2080 820 {lab=qb}
N 1920 820 1920 830 {lab=qb}
N 1920 860 1930 860 {lab=vss}
N 1920 890 1920 900 {lab=vss}
N 1920 900 1930 900 {lab=vss}
N 1930 520 1930 560 {lab=vdd}
N 1930 860 1930 900 {lab=vss}
N 2060 0 2480 0 {lab=fip}
N 2060 0 2060 40 {lab=fip}
N 2060 40 2060 90 {lab=fip}
N 2060 300 2480 300 {lab=fin}
N 2060 300 2060 340 {lab=fin}
N 2060 340 2060 350 {lab=fin}
N 2080 820 2080 830 {lab=qb}
N 2080 860 2090 860 {lab=vss}
N 2080 890 2080 900 {lab=vss}
N 2080 900 2090 900 {lab=vss}
N 2090 860 2090 900 {lab=vss}
N 2270 560 2280 560 {lab=pb}
N 2270 560 2270 600 {lab=pb}
N 2270 600 2320 600 {lab=pb}
N 2320 520 2330 520 {lab=vdd}
N 2320 520 2320 530 {lab=vdd}
N 2320 560 2330 560 {lab=vdd}
N 2320 590 2320 600 {lab=pb}
N 2320 600 2320 830 {lab=pb}
N 2320 860 2330 860 {lab=vss}
N 2320 890 2320 900 {lab=vss}
N 2320 900 2330 900 {lab=vss}
N 2330 520 2330 560 {lab=vdd}
N 2330 860 2330 900 {lab=vss}
N 2520 -40 2530 -40 {lab=vdd}
N 2520 -40 2520 -30 {lab=vdd}
N 2520 0 2530 0 {lab=vdd}
N 2520 30 2520 40 {lab=mid}
N 2520 40 2750 40 {lab=mid}
N 2520 40 2520 270 {lab=mid}
N 2520 300 2530 300 {lab=vss}
N 2520 330 2520 340 {lab=vss}
N 2520 340 2530 340 {lab=vss}
N 2530 -40 2530 0 {lab=vdd}
N 2530 300 2530 340 {lab=vss}
N 2720 790 2720 800 {lab=ckn}
N 2720 800 2720 970 {lab=ckn}
N 2720 1000 2750 1000 {lab=vss}
N 2720 1030 2720 1040 {lab=s3}
N 2720 1040 2720 1050 {lab=s3}
N 2720 1050 2800 1050 {lab=s3}
N 2750 0 2780 0 {lab=mid}
N 2750 0 2750 40 {lab=mid}
N 2750 40 2750 300 {lab=mid}
N 2750 300 2780 300 {lab=mid}
N 2800 1050 2850 1050 {lab=s3}
N 2800 1050 2800 1150 {lab=s3}
N 2800 1180 2810 1180 {lab=vss}
N 2800 1210 2800 1220 {lab=vss}
N 2800 1220 2810 1220 {lab=vss}
N 2810 1180 2810 1220 {lab=vss}
N 2820 -40 2830 -40 {lab=vdd}
N 2820 -40 2820 -30 {lab=vdd}
N 2820 0 2830 0 {lab=vdd}
N 2820 30 2820 40 {lab=out}
N 2820 40 2820 270 {lab=out}
N 2820 300 2830 300 {lab=vss}
N 2820 330 2820 340 {lab=vss}
N 2820 340 2830 340 {lab=vss}
N 2830 -40 2830 0 {lab=vdd}
N 2830 300 2830 340 {lab=vss}
N 2830 1000 2840 1000 {lab=o2n}
N 2850 1040 2880 1040 {lab=s3}
N 2850 1040 2850 1050 {lab=s3}
N 2880 790 2880 900 {lab=ckp}
N 2880 900 3300 900 {lab=ckp}
N 2880 900 2880 970 {lab=ckp}
N 2880 1000 2890 1000 {lab=vss}
N 2880 1030 2880 1040 {lab=s3}
N 2890 1000 2890 1030 {lab=vss}
C {lab_pin.sym} -280 -40 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 520 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 50 700 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 180 -40 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 210 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1020 -30 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1180 -30 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1420 -30 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1580 -30 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1920 520 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1950 700 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 2320 520 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2520 -40 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2720 730 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2820 -40 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 2880 730 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} -280 180 3 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 1440 1 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1080 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 180 360 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 180 1080 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 340 360 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 1050 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1100 460 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 1210 240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1450 240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1500 460 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 1610 240 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1920 900 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 900 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 2320 900 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 2520 340 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 2750 1000 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2800 1220 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 2820 340 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 2890 1030 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 480 1500 1 0 {name=l38 lab=enb}
C {lab_pin.sym} -280 40 0 0 {name=l39 lab=enb}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 140 140 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 140 1040 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 300 320 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 1880 700 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 2040 860 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 480 1630 1 0 {name=l46 lab=en}
C {lab_pin.sym} -330 0 1 0 {name=l47 lab=en}
C {lab_pin.sym} 360 1630 1 0 {name=l48 lab=idiv}
C {lab_pin.sym} -30 0 1 0 {name=l49 lab=idiv}
C {lab_pin.sym} -20 560 0 0 {name=l50 lab=idiv}
C {lab_pin.sym} 1880 560 0 0 {name=l51 lab=idiv}
C {lab_pin.sym} 840 1620 0 1 {name=l52 lab=nbias}
C {lab_pin.sym} 130 280 1 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1060 420 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1460 420 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 2280 860 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 2760 1180 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 840 1370 1 0 {name=l58 lab=cmb}
C {lab_pin.sym} 20 740 0 0 {name=l59 lab=cmb}
C {lab_pin.sym} 760 190 3 0 {name=l60 lab=cmb}
C {lab_pin.sym} 760 590 3 0 {name=l61 lab=cmb}
C {lab_pin.sym} 0 1630 1 0 {name=l62 lab=inp}
C {lab_pin.sym} 600 -30 1 0 {name=l63 lab=inp}
C {lab_pin.sym} 120 1630 1 0 {name=l64 lab=inn}
C {lab_pin.sym} 600 370 1 0 {name=l65 lab=inn}
C {lab_pin.sym} 480 1370 1 0 {name=l66 lab=o2n}
C {lab_pin.sym} 1420 40 0 0 {name=l67 lab=o2n}
C {lab_pin.sym} 2830 1000 3 0 {name=l68 lab=o2n}
C {lab_pin.sym} 600 1370 1 0 {name=l69 lab=o2p}
C {lab_pin.sym} 1580 40 0 0 {name=l70 lab=o2p}
C {lab_pin.sym} 1900 -30 1 0 {name=l71 lab=o2p}
C {lab_pin.sym} 1900 270 1 0 {name=l72 lab=o2p}
C {lab_pin.sym} 2680 1000 0 0 {name=l73 lab=o2p}
C {lab_pin.sym} 240 1500 1 0 {name=l74 lab=qb}
C {lab_pin.sym} 1870 820 1 0 {name=l75 lab=qb}
C {lab_pin.sym} 2060 410 3 0 {name=l76 lab=qb}
C {lab_pin.sym} 360 1500 1 0 {name=l77 lab=pb}
C {lab_pin.sym} 2060 150 3 0 {name=l78 lab=pb}
C {lab_pin.sym} 2270 560 1 0 {name=l79 lab=pb}
C {lab_pin.sym} 0 1500 1 0 {name=l80 lab=pc}
C {lab_pin.sym} 20 600 0 0 {name=l81 lab=pc}
C {lab_pin.sym} 1080 1370 1 0 {name=l82 lab=pm}
C {lab_pin.sym} 180 40 0 0 {name=l83 lab=pm}
C {lab_pin.sym} 120 1500 1 0 {name=l84 lab=pq}
C {lab_pin.sym} 1920 600 0 0 {name=l85 lab=pq}
C {lab_pin.sym} 840 1500 1 0 {name=l86 lab=s1}
C {lab_pin.sym} 1020 280 3 0 {name=l87 lab=s1}
C {lab_pin.sym} 960 1500 1 0 {name=l88 lab=s2}
C {lab_pin.sym} 1420 280 3 0 {name=l89 lab=s2}
C {lab_pin.sym} 1080 1500 1 0 {name=l90 lab=s3}
C {lab_pin.sym} 2720 1040 0 0 {name=l91 lab=s3}
C {lab_pin.sym} 960 1370 1 0 {name=l92 lab=cmr}
C {lab_pin.sym} -30 1000 1 0 {name=l93 lab=cmr}
C {lab_pin.sym} 360 1370 1 0 {name=l94 lab=o1p}
C {lab_pin.sym} 1180 40 0 0 {name=l95 lab=o1p}
C {lab_pin.sym} 720 1370 1 0 {name=l96 lab=mid}
C {lab_pin.sym} 2520 40 0 0 {name=l97 lab=mid}
C {lab_pin.sym} 0 1370 1 0 {name=l98 lab=gp}
C {lab_pin.sym} 600 40 3 0 {name=l99 lab=gp}
C {lab_pin.sym} 600 1630 1 0 {name=l100 lab=ckp}
C {lab_pin.sym} 600 1500 1 0 {name=l101 lab=fin}
C {lab_pin.sym} 1900 340 3 0 {name=l102 lab=fin}
C {lab_pin.sym} 720 1500 1 0 {name=l103 lab=fip}
C {lab_pin.sym} 1900 40 3 0 {name=l104 lab=fip}
C {lab_pin.sym} 240 1370 1 0 {name=l105 lab=o1n}
C {lab_pin.sym} 1020 40 0 0 {name=l106 lab=o1n}
C {lab_pin.sym} 1540 240 0 0 {name=l107 lab=o1n}
C {lab_pin.sym} 720 1630 1 0 {name=l108 lab=ckn}
C {lab_pin.sym} 2720 800 0 0 {name=l109 lab=ckn}
C {lab_pin.sym} 120 1370 1 0 {name=l110 lab=gn}
C {lab_pin.sym} 600 440 3 0 {name=l111 lab=gn}
C {lab_pin.sym} 1140 240 0 0 {name=l112 lab=gn}
C {lab_pin.sym} 240 1630 1 0 {name=l113 lab=out}
C {lab_pin.sym} 2820 40 0 0 {name=l114 lab=out}
T {enable inverter} -180 -30 0 0 0.15 0.15 {}
T {diode for the 50 uA sink} 120 -30 0 0 0.15 0.15 {}
T {50 uA to the tail reference} 280 -30 0 0 0.15 0.15 {}
T {enable switch} 280 110 0 0 0.15 0.15 {}
T {tail reference, also brought
out for retime's tails} 280 290 0 0 0.15 0.15 {}
T {25 uA} 120 530 0 0 0.15 0.15 {}
T {25 uA x 12 k lifts the pair
gates to about 0.8 V} 170 830 0 0 0.15 0.15 {}
T {in series with the pair
gate, keeps the tank load
under 15 fF} 700 -30 0 0 0.15 0.15 {}
T {10 k: corner far below 2 GHz} 910 130 0 0 0.15 0.15 {}
T {1.5 k} 1160 -30 0 0 0.15 0.15 {}
T {stage 1 pair} 1120 210 0 0 0.15 0.15 {}
T {0.28 mA tail} 1200 390 0 0 0.15 0.15 {}
T {1 k} 1560 -30 0 0 0.15 0.15 {}
T {stage 2 pair} 1520 210 0 0 0.15 0.15 {}
T {0.45 mA tail} 1600 390 0 0 0.15 0.15 {}
T {1 k} 2860 730 0 0 0.15 0.15 {}
T {third stage: keeps retime's
clock wire off the pre-
driver's input and sets the
sampling crossing} 2820 970 0 0 0.15 0.15 {}
T {0.45 mA tail} 2900 1150 0 0 0.15 0.15 {}
T {25 uA} 2020 530 0 0 0.15 0.15 {}
T {pre-driver NMOS gate bias} 2020 830 0 0 0.15 0.15 {}
T {pre-driver PMOS gate bias,
sets the duty cycle} 2420 530 0 0 0.15 0.15 {}
T {25 uA} 2420 830 0 0 0.15 0.15 {}
T {separate coupling for each
pre-driver gate} 2000 -30 0 0 0.15 0.15 {}
T {gate drive from ground and
from vdd, so the slew
current does not follow the
supply} 2620 -30 0 0 0.15 0.15 {}
T {final inverter for the
counter input} 2920 -30 0 0 0.15 0.15 {}
T {wire loads until drawn: 2 fF on each inner node, 20 fF on
each net that leaves the cell} -20 1310 0 0 0.15 0.15 {}
