v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/refbuf.py. Edit the description and draw again, not this file.} -590 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=MPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -80 1100 0 0 {name=Rnb w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1280 0 0 {name=Mnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1280 0 0 {name=Mnd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 1480 0 0 {name=Cnb w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=Ra1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=Ra2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=Ma1 l=0.26u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=Ma2 l=0.26u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 420 0 0 {name=Cth w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 420 0 0 {name=Mat l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=Rs1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Rs2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=Ms1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 240 0 0 {name=Ms3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=Ms4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 420 0 0 {name=Msc1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=Msc2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=Mst l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mcp1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mcp2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=Mc1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=Mc2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 420 0 0 {name=Mct l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -160 0 0 {name=Mpk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPo l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 240 0 0 {name=MNc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=Mdp l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=Mdn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=Mkp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1140 0 0 {name=Mkn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1500 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1500 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1500 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1500 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1500 0 0 {name=CW7 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1500 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1500 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1500 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 1500 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1630 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 1630 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 1630 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1630 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 1630 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 1630 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1630 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1630 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 1630 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1630 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {ipin.sym} -200 240 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 280 0 0 {name=p2 lab=vth}
C {ipin.sym} -200 900 0 0 {name=p3 lab=nbias}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=en}
C {opin.sym} 2700 200 0 0 {name=p5 lab=out}
C {opin.sym} 2700 500 0 0 {name=p6 lab=copy}
C {iopin.sym} -200 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p8 lab=vss}
N -200 -200 -190 -200 {lab=en}
N -200 240 80 240 {lab=ref}
N -200 280 -60 280 {lab=vth}
N -190 -200 -190 -120 {lab=en}
N -190 -120 -130 -120 {lab=en}
N -130 -120 -120 -120 {lab=en}
N -130 -120 -130 20 {lab=en}
N -130 20 -120 20 {lab=en}
N -100 1510 -100 1520 {lab=vss}
N -100 1520 -100 1540 {lab=vss}
N -100 1540 -20 1540 {lab=vss}
N -80 -160 -70 -160 {lab=vdd}
N -80 -160 -80 -150 {lab=vdd}
N -80 -120 -70 -120 {lab=vdd}
N -80 -90 -80 -80 {lab=enb}
N -80 -80 -80 -10 {lab=enb}
N -80 20 -70 20 {lab=vss}
N -80 50 -80 60 {lab=vss}
N -80 60 -70 60 {lab=vss}
N -80 1130 -80 1140 {lab=nbr}
N -80 1140 -80 1150 {lab=nbr}
N -80 1150 80 1150 {lab=nbr}
N -70 -160 -70 -120 {lab=vdd}
N -70 20 -70 60 {lab=vss}
N -60 280 -60 390 {lab=vth}
N -20 1540 0 1540 {lab=vss}
N -20 1540 -20 1670 {lab=vss}
N -20 1670 0 1670 {lab=vss}
N 0 1530 0 1540 {lab=vss}
N 0 1540 120 1540 {lab=vss}
N 0 1660 0 1670 {lab=vss}
N 0 1670 120 1670 {lab=vss}
N 80 1150 80 1250 {lab=nbr}
N 80 1280 110 1280 {lab=vss}
N 120 30 120 40 {lab=a_n}
N 120 40 120 210 {lab=a_n}
N 120 240 150 240 {lab=vss}
N 120 270 120 280 {lab=at}
N 120 280 120 290 {lab=at}
N 120 290 200 290 {lab=at}
N 120 1530 120 1540 {lab=vss}
N 120 1540 240 1540 {lab=vss}
N 120 1660 120 1670 {lab=vss}
N 120 1670 240 1670 {lab=vss}
N 150 420 160 420 {lab=nbf}
N 200 290 230 290 {lab=at}
N 200 290 200 390 {lab=at}
N 200 420 210 420 {lab=vss}
N 200 450 200 460 {lab=vss}
N 200 460 210 460 {lab=vss}
N 210 240 240 240 {lab=vth}
N 210 420 210 460 {lab=vss}
N 230 280 280 280 {lab=at}
N 230 280 230 290 {lab=at}
N 240 1530 240 1540 {lab=vss}
N 240 1540 360 1540 {lab=vss}
N 240 1660 240 1670 {lab=vss}
N 240 1670 360 1670 {lab=vss}
N 270 1280 280 1280 {lab=enb}
N 280 30 280 40 {lab=a_p}
N 280 40 280 210 {lab=a_p}
N 280 240 290 240 {lab=vss}
N 280 270 280 280 {lab=at}
N 290 240 290 270 {lab=vss}
N 320 1280 330 1280 {lab=vss}
N 320 1310 320 1320 {lab=vss}
N 320 1320 330 1320 {lab=vss}
N 330 1280 330 1320 {lab=vss}
N 360 1530 360 1540 {lab=vss}
N 360 1540 480 1540 {lab=vss}
N 360 1660 360 1670 {lab=vss}
N 360 1670 480 1670 {lab=vss}
N 480 1530 480 1540 {lab=vss}
N 480 1540 600 1540 {lab=vss}
N 480 1660 480 1670 {lab=vss}
N 480 1670 600 1670 {lab=vss}
N 600 1530 600 1540 {lab=vss}
N 600 1540 720 1540 {lab=vss}
N 600 1660 600 1670 {lab=vss}
N 600 1670 720 1670 {lab=vss}
N 620 30 620 40 {lab=s_n}
N 620 40 620 210 {lab=s_n}
N 620 240 650 240 {lab=vss}
N 620 270 620 280 {lab=sa}
N 620 280 700 280 {lab=sa}
N 700 280 780 280 {lab=sa}
N 700 280 700 390 {lab=sa}
N 700 420 730 420 {lab=vss}
N 700 450 700 460 {lab=st}
N 700 460 860 460 {lab=st}
N 720 1530 720 1540 {lab=vss}
N 720 1540 840 1540 {lab=vss}
N 720 1660 720 1670 {lab=vss}
N 720 1670 840 1670 {lab=vss}
N 780 30 780 40 {lab=s_p}
N 780 40 780 150 {lab=s_p}
N 780 150 1100 150 {lab=s_p}
N 780 150 780 200 {lab=s_p}
N 780 200 860 200 {lab=s_p}
N 780 200 780 210 {lab=s_p}
N 780 240 810 240 {lab=vss}
N 780 270 780 280 {lab=sa}
N 840 1530 840 1540 {lab=vss}
N 840 1540 960 1540 {lab=vss}
N 840 1660 840 1670 {lab=vss}
N 840 1670 960 1670 {lab=vss}
N 860 200 860 240 {lab=s_p}
N 860 240 900 240 {lab=s_p}
N 860 460 1020 460 {lab=st}
N 860 460 860 570 {lab=st}
N 860 600 870 600 {lab=vss}
N 860 630 860 640 {lab=vss}
N 860 640 870 640 {lab=vss}
N 870 600 870 640 {lab=vss}
N 940 200 1020 200 {lab=s_n}
N 940 200 940 210 {lab=s_n}
N 940 240 970 240 {lab=vss}
N 940 270 940 280 {lab=sb}
N 940 280 1020 280 {lab=sb}
N 960 1530 960 1540 {lab=vss}
N 960 1540 1080 1540 {lab=vss}
N 960 1660 960 1670 {lab=vss}
N 960 1670 1080 1670 {lab=vss}
N 970 380 1030 380 {lab=vss}
N 970 380 970 420 {lab=vss}
N 970 420 980 420 {lab=vss}
N 1020 200 1020 240 {lab=s_n}
N 1020 240 1060 240 {lab=s_n}
N 1020 280 1100 280 {lab=sb}
N 1020 280 1020 390 {lab=sb}
N 1020 420 1030 420 {lab=vss}
N 1020 450 1020 460 {lab=st}
N 1030 380 1030 420 {lab=vss}
N 1080 1530 1080 1540 {lab=vss}
N 1080 1540 1200 1540 {lab=vss}
N 1080 1660 1080 1670 {lab=vss}
N 1100 150 1100 210 {lab=s_p}
N 1100 240 1130 240 {lab=vss}
N 1100 270 1100 280 {lab=sb}
N 1200 1530 1200 1540 {lab=vss}
N 1200 1540 1320 1540 {lab=vss}
N 1320 1530 1320 1540 {lab=vss}
N 1370 0 1380 0 {lab=c_d}
N 1370 0 1370 40 {lab=c_d}
N 1370 40 1420 40 {lab=c_d}
N 1420 -40 1430 -40 {lab=vdd}
N 1420 -40 1420 -30 {lab=vdd}
N 1420 0 1430 0 {lab=vdd}
N 1420 30 1420 40 {lab=c_d}
N 1420 40 1510 40 {lab=c_d}
N 1420 40 1420 210 {lab=c_d}
N 1420 240 1450 240 {lab=vss}
N 1420 270 1420 280 {lab=ct}
N 1420 280 1500 280 {lab=ct}
N 1420 860 1430 860 {lab=vdd}
N 1420 860 1420 870 {lab=vdd}
N 1420 900 1430 900 {lab=vdd}
N 1420 930 1420 940 {lab=det}
N 1420 940 1420 1110 {lab=det}
N 1420 1140 1430 1140 {lab=vss}
N 1420 1170 1420 1180 {lab=vss}
N 1420 1180 1430 1180 {lab=vss}
N 1430 -40 1430 0 {lab=vdd}
N 1430 860 1430 900 {lab=vdd}
N 1430 1140 1430 1180 {lab=vss}
N 1500 280 1580 280 {lab=ct}
N 1500 280 1500 390 {lab=ct}
N 1500 420 1510 420 {lab=vss}
N 1500 450 1500 460 {lab=vss}
N 1500 460 1510 460 {lab=vss}
N 1510 0 1540 0 {lab=c_d}
N 1510 0 1510 40 {lab=c_d}
N 1510 420 1510 460 {lab=vss}
N 1580 -40 1590 -40 {lab=vdd}
N 1580 -40 1580 -30 {lab=vdd}
N 1580 0 1590 0 {lab=vdd}
N 1580 30 1580 40 {lab=c_o}
N 1580 40 1670 40 {lab=c_o}
N 1580 40 1580 210 {lab=c_o}
N 1580 240 1610 240 {lab=vss}
N 1580 270 1580 280 {lab=ct}
N 1590 -40 1590 0 {lab=vdd}
N 1660 900 1680 900 {lab=det}
N 1660 900 1660 1140 {lab=det}
N 1660 1140 1680 1140 {lab=det}
N 1670 0 1780 0 {lab=c_o}
N 1670 0 1670 40 {lab=c_o}
N 1720 860 1730 860 {lab=vdd}
N 1720 860 1720 870 {lab=vdd}
N 1720 900 1730 900 {lab=vdd}
N 1720 930 1720 940 {lab=detb}
N 1720 940 1720 1110 {lab=detb}
N 1720 1140 1730 1140 {lab=vss}
N 1720 1170 1720 1180 {lab=vss}
N 1720 1180 1730 1180 {lab=vss}
N 1730 860 1730 900 {lab=vdd}
N 1730 1140 1730 1180 {lab=vss}
N 1780 -200 1790 -200 {lab=vdd}
N 1780 -200 1780 -190 {lab=vdd}
N 1780 -160 1790 -160 {lab=vdd}
N 1780 -130 1780 0 {lab=c_o}
N 1780 0 1870 0 {lab=c_o}
N 1790 -200 1790 -160 {lab=vdd}
N 1870 0 1880 0 {lab=c_o}
N 1870 0 1870 60 {lab=c_o}
N 1870 60 2150 60 {lab=c_o}
N 1870 60 1870 240 {lab=c_o}
N 1870 240 1880 240 {lab=c_o}
N 1920 -40 1930 -40 {lab=vdd}
N 1920 -40 1920 -30 {lab=vdd}
N 1920 0 1930 0 {lab=vdd}
N 1920 30 1920 40 {lab=out}
N 1920 40 1920 210 {lab=out}
N 1920 240 1930 240 {lab=vss}
N 1920 270 1920 280 {lab=vss}
N 1920 280 1930 280 {lab=vss}
N 1930 -40 1930 0 {lab=vdd}
N 1930 240 1930 280 {lab=vss}
N 2150 0 2260 0 {lab=c_o}
N 2150 0 2150 60 {lab=c_o}
N 2260 0 2280 0 {lab=c_o}
N 2260 0 2260 240 {lab=c_o}
N 2260 240 2280 240 {lab=c_o}
N 2320 -40 2330 -40 {lab=vdd}
N 2320 -40 2320 -30 {lab=vdd}
N 2320 0 2330 0 {lab=vdd}
N 2320 30 2320 40 {lab=copy}
N 2320 40 2320 210 {lab=copy}
N 2320 240 2330 240 {lab=vss}
N 2320 270 2320 280 {lab=vss}
N 2320 280 2330 280 {lab=vss}
N 2330 -40 2330 0 {lab=vdd}
N 2330 240 2330 280 {lab=vss}
C {lab_pin.sym} -80 -160 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -30 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 280 -30 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 620 -30 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 660 420 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 780 -30 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1420 -40 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1420 860 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1580 -40 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1720 860 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1780 -200 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1920 -40 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2320 -40 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} -100 1520 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -80 60 3 0 {name=l15 lab=vss}
C {lab_pin.sym} -60 450 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 110 1280 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 150 240 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 200 460 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 290 270 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 320 1320 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 650 240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 730 420 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 810 240 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 860 640 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 970 240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 970 380 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 1130 240 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1380 900 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1450 240 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1420 1180 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 1500 460 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 1610 240 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1720 1180 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 1920 280 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 2320 280 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 720 1470 1 0 {name=l37 lab=enb}
C {lab_pin.sym} -80 -80 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 270 1280 3 0 {name=l39 lab=enb}
C {lab_pin.sym} 360 1470 1 0 {name=l40 lab=en}
C {lab_pin.sym} 40 1280 0 0 {name=l41 lab=en}
C {lab_pin.sym} 240 1470 1 0 {name=l42 lab=nbias}
C {lab_pin.sym} -80 1070 1 0 {name=l43 lab=nbias}
C {lab_pin.sym} 960 1470 1 0 {name=l44 lab=nbf}
C {lab_pin.sym} -100 1450 1 0 {name=l45 lab=nbf}
C {lab_pin.sym} 80 1310 3 0 {name=l46 lab=nbf}
C {lab_pin.sym} 150 420 3 0 {name=l47 lab=nbf}
C {lab_pin.sym} 320 1250 1 0 {name=l48 lab=nbf}
C {lab_pin.sym} 820 600 0 0 {name=l49 lab=nbf}
C {lab_pin.sym} 1380 1140 0 0 {name=l50 lab=nbf}
C {lab_pin.sym} 1460 420 0 0 {name=l51 lab=nbf}
C {lab_pin.sym} 1320 1470 1 0 {name=l52 lab=a_n}
C {lab_pin.sym} 120 40 0 0 {name=l53 lab=a_n}
C {lab_pin.sym} 740 240 0 0 {name=l54 lab=a_n}
C {lab_pin.sym} 1200 1470 1 0 {name=l55 lab=a_p}
C {lab_pin.sym} 280 40 0 0 {name=l56 lab=a_p}
C {lab_pin.sym} 580 240 0 0 {name=l57 lab=a_p}
C {lab_pin.sym} 120 1470 1 0 {name=l58 lab=vth}
C {lab_pin.sym} 210 240 3 0 {name=l59 lab=vth}
C {lab_pin.sym} 480 1600 1 0 {name=l60 lab=s_n}
C {lab_pin.sym} 620 40 0 0 {name=l61 lab=s_n}
C {lab_pin.sym} 940 200 1 0 {name=l62 lab=s_n}
C {lab_pin.sym} 1380 240 0 0 {name=l63 lab=s_n}
C {lab_pin.sym} 360 1600 1 0 {name=l64 lab=s_p}
C {lab_pin.sym} 780 40 0 0 {name=l65 lab=s_p}
C {lab_pin.sym} 1540 240 0 0 {name=l66 lab=s_p}
C {lab_pin.sym} 1080 1600 1 0 {name=l67 lab=detb}
C {lab_pin.sym} 1720 940 0 0 {name=l68 lab=detb}
C {lab_pin.sym} 1740 -160 0 0 {name=l69 lab=detb}
C {lab_pin.sym} 960 1600 1 0 {name=l70 lab=det}
C {lab_pin.sym} 1420 940 0 0 {name=l71 lab=det}
C {lab_pin.sym} 1660 900 1 0 {name=l72 lab=det}
C {lab_pin.sym} 1080 1470 1 0 {name=l73 lab=at}
C {lab_pin.sym} 120 280 0 0 {name=l74 lab=at}
C {lab_pin.sym} 600 1600 1 0 {name=l75 lab=ct}
C {lab_pin.sym} 1420 280 3 0 {name=l76 lab=ct}
C {lab_pin.sym} 840 1470 1 0 {name=l77 lab=nbr}
C {lab_pin.sym} -80 1140 0 0 {name=l78 lab=nbr}
C {lab_pin.sym} 0 1470 1 0 {name=l79 lab=ref}
C {lab_pin.sym} 0 1600 1 0 {name=l80 lab=sa}
C {lab_pin.sym} 620 280 3 0 {name=l81 lab=sa}
C {lab_pin.sym} 120 1600 1 0 {name=l82 lab=sb}
C {lab_pin.sym} 940 280 3 0 {name=l83 lab=sb}
C {lab_pin.sym} 720 1600 1 0 {name=l84 lab=c_d}
C {lab_pin.sym} 1370 0 1 0 {name=l85 lab=c_d}
C {lab_pin.sym} 240 1600 1 0 {name=l86 lab=st}
C {lab_pin.sym} 700 460 3 0 {name=l87 lab=st}
C {lab_pin.sym} 600 1470 1 0 {name=l88 lab=copy}
C {lab_pin.sym} 2320 40 0 0 {name=l89 lab=copy}
C {lab_pin.sym} 480 1470 1 0 {name=l90 lab=out}
C {lab_pin.sym} 1920 40 0 0 {name=l91 lab=out}
C {lab_pin.sym} 840 1600 1 0 {name=l92 lab=c_o}
C {lab_pin.sym} 1580 40 0 0 {name=l93 lab=c_o}
T {enable inverter} 20 -150 0 0 0.15 0.15 {}
T {10 k and 150 fF as in
retime: the tails' switching
does not reach divbuf's
tails} 70 1070 0 0 0.15 0.15 {}
T {pass switch: en low parts
nbf from nbias, so pulling
nbf down takes nothing from
divbuf} 180 1250 0 0 0.15 0.15 {}
T {2.6 k loads and 160 uA, the
master's 0.4 V swing} 260 -30 0 0 0.15 0.15 {}
T {32u by 0.26u pair: 0.13u
devices need about 0.55 V of
gate at 160 uA and left the
tail at 0.09 V with vth at
0.6 V, so the longer, wider
pair keeps the tail in
saturation at ss and -40 C} 220 210 0 0 0.15 0.15 {}
T {340 fF: vth comes through 50
k, and the pair's gate
capacitance would kick it on
each ref edge} 50 390 0 0 0.15 0.15 {}
T {6u by 0.5u tail as retime's
latches} 300 390 0 0 0.15 0.15 {}
T {park: with no tail current
c_o floats, so it is pulled
to vdd and both outputs sit
at vss} 1880 -190 0 0 0.15 0.15 {}
T {out inverter 6u/0.5u as
retime's div inverter: the
PFD's ref pin and 20 fF
alone} 2020 -30 0 0 0.15 0.15 {}
T {copy inverter 2u/1u as
retime's: lockdet} 2420 -30 0 0 0.15 0.15 {}
T {weak pull-up, about 1 uA} 1520 870 0 0 0.15 0.15 {}
T {pulls det low whenever nbf
carries the tail bias; en
low or nbias at 0 V lets it
rise} 1520 1110 0 0 0.15 0.15 {}
T {detector inverter} 1820 870 0 0 0.15 0.15 {}
T {copy of retime's slave latch: 2.6 k loads, 2u track and hold
pairs, 4u clock pair on vdd and vss, 6u by 0.5u tail} 600 -160 0 0 0.15 0.15 {}
T {copy of retime's CML-to-CMOS stage: 6u
pair, 12u PMOS mirror, 16u by 0.5u tail} 1380 -160 0 0 0.15 0.15 {}
T {wire loads until drawn: 20 fF on each net that leaves the
cell, 1 fF on each inner node} -20 1410 0 0 0.15 0.15 {}
