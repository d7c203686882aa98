v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/prescaler.py. Edit the description and draw again, not this file.} -40 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNA1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNA2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 110 0 0 {name=MPB2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPPRE l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNMCX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MNFOOT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 110 0 0 {name=MPKI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNKI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 110 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 110 0 0 {name=MP1X l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MN1X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MN1X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP1Y1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 110 0 0 {name=MP1Y2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MN1Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP1Z1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 110 0 0 {name=MP1Z2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MN1Z l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 110 0 0 {name=MP2X l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MN2X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 360 0 0 {name=MN2X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MP2Y1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 110 0 0 {name=MP2Y2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 0 {name=MN2Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP2Z1 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 110 0 0 {name=MP2Z2 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 250 0 0 {name=MN2Z l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 110 0 0 {name=MPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 110 0 0 {name=MPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 110 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 250 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 360 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 470 0 0 {name=MNN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} 3750 110 0 0 {name=p2 lab=mc}
C {opin.sym} 4800 180 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vss}
N -200 0 -30 0 {lab=in}
N -50 110 -20 110 {lab=ckx}
N -50 110 -50 250 {lab=ckx}
N -50 250 -20 250 {lab=ckx}
N -30 0 280 0 {lab=in}
N -30 0 -30 360 {lab=in}
N -30 360 -20 360 {lab=in}
N 20 70 30 70 {lab=vdd}
N 20 70 20 80 {lab=vdd}
N 20 110 30 110 {lab=vdd}
N 20 140 20 150 {lab=a}
N 20 150 110 150 {lab=a}
N 20 150 20 220 {lab=a}
N 20 250 30 250 {lab=vss}
N 20 280 20 290 {lab=na}
N 20 290 20 330 {lab=na}
N 20 360 30 360 {lab=vss}
N 20 390 20 400 {lab=vss}
N 20 400 30 400 {lab=vss}
N 30 70 30 110 {lab=vdd}
N 30 250 30 360 {lab=vss}
N 30 360 30 400 {lab=vss}
N 110 110 120 110 {lab=a}
N 110 110 110 150 {lab=a}
N 120 110 270 110 {lab=a}
N 270 110 280 110 {lab=a}
N 270 110 270 250 {lab=a}
N 270 250 280 250 {lab=a}
N 320 -40 330 -40 {lab=vdd}
N 320 -40 320 -30 {lab=vdd}
N 320 0 330 0 {lab=vdd}
N 320 30 320 40 {lab=nb}
N 320 40 320 80 {lab=nb}
N 320 110 330 110 {lab=vdd}
N 320 140 320 210 {lab=b}
N 320 210 350 210 {lab=b}
N 320 210 320 220 {lab=b}
N 320 250 330 250 {lab=vss}
N 320 280 320 290 {lab=vss}
N 320 290 330 290 {lab=vss}
N 330 -40 330 0 {lab=vdd}
N 330 0 330 110 {lab=vdd}
N 330 250 330 290 {lab=vss}
N 350 210 380 210 {lab=b}
N 380 210 380 250 {lab=b}
N 380 250 580 250 {lab=b}
N 620 210 920 210 {lab=ckx}
N 620 210 620 220 {lab=ckx}
N 620 250 650 250 {lab=vss}
N 620 280 620 290 {lab=ndom}
N 620 290 760 290 {lab=ndom}
N 760 290 920 290 {lab=ndom}
N 860 0 880 0 {lab=in}
N 860 0 860 360 {lab=in}
N 860 360 880 360 {lab=in}
N 920 -40 930 -40 {lab=vdd}
N 920 -40 920 -30 {lab=vdd}
N 920 0 930 0 {lab=vdd}
N 920 30 920 210 {lab=ckx}
N 920 210 1220 210 {lab=ckx}
N 920 290 1220 290 {lab=ndom}
N 920 290 920 330 {lab=ndom}
N 920 360 930 360 {lab=vss}
N 920 390 920 400 {lab=vss}
N 920 400 930 400 {lab=vss}
N 930 -40 930 0 {lab=vdd}
N 930 360 930 400 {lab=vss}
N 1220 210 1300 210 {lab=ckx}
N 1220 210 1220 220 {lab=ckx}
N 1220 250 1250 250 {lab=vss}
N 1220 280 1220 290 {lab=ndom}
N 1300 210 1300 250 {lab=ckx}
N 1300 250 1470 250 {lab=ckx}
N 1470 110 1480 110 {lab=ckx}
N 1470 110 1470 170 {lab=ckx}
N 1470 170 1820 170 {lab=ckx}
N 1470 170 1470 250 {lab=ckx}
N 1470 250 1480 250 {lab=ckx}
N 1520 70 1530 70 {lab=vdd}
N 1520 70 1520 80 {lab=vdd}
N 1520 110 1530 110 {lab=vdd}
N 1520 140 1520 150 {lab=ckxb}
N 1520 150 1610 150 {lab=ckxb}
N 1520 150 1520 220 {lab=ckxb}
N 1520 250 1530 250 {lab=vss}
N 1520 280 1520 290 {lab=vss}
N 1520 290 1530 290 {lab=vss}
N 1530 70 1530 110 {lab=vdd}
N 1530 250 1530 290 {lab=vss}
N 1610 110 1630 110 {lab=ckxb}
N 1610 110 1610 150 {lab=ckxb}
N 1630 110 1780 110 {lab=ckxb}
N 1820 70 1830 70 {lab=vdd}
N 1820 70 1820 80 {lab=vdd}
N 1820 110 1830 110 {lab=vdd}
N 1820 140 1820 170 {lab=ckx}
N 1820 170 1820 360 {lab=ckx}
N 1820 360 2070 360 {lab=ckx}
N 1830 70 1830 110 {lab=vdd}
N 2070 110 2080 110 {lab=out2}
N 2070 110 2070 170 {lab=out2}
N 2070 170 2720 170 {lab=out2}
N 2070 170 2070 250 {lab=out2}
N 2070 250 2080 250 {lab=out2}
N 2070 320 2210 320 {lab=ckx}
N 2070 320 2070 360 {lab=ckx}
N 2070 360 2080 360 {lab=ckx}
N 2120 70 2130 70 {lab=vdd}
N 2120 70 2120 80 {lab=vdd}
N 2120 110 2130 110 {lab=vdd}
N 2120 140 2120 150 {lab=x1}
N 2120 150 2210 150 {lab=x1}
N 2120 150 2120 220 {lab=x1}
N 2120 250 2130 250 {lab=vss}
N 2120 280 2120 290 {lab=n1x}
N 2120 290 2120 330 {lab=n1x}
N 2120 360 2130 360 {lab=vss}
N 2120 390 2120 400 {lab=vss}
N 2120 400 2130 400 {lab=vss}
N 2130 70 2130 110 {lab=vdd}
N 2130 250 2130 360 {lab=vss}
N 2130 360 2130 400 {lab=vss}
N 2210 110 2220 110 {lab=x1}
N 2210 110 2210 150 {lab=x1}
N 2210 250 2370 250 {lab=ckx}
N 2210 250 2210 320 {lab=ckx}
N 2220 110 2380 110 {lab=x1}
N 2370 0 2380 0 {lab=ckx}
N 2370 0 2370 60 {lab=ckx}
N 2370 60 2510 60 {lab=ckx}
N 2370 60 2370 250 {lab=ckx}
N 2370 250 2380 250 {lab=ckx}
N 2420 -40 2430 -40 {lab=vdd}
N 2420 -40 2420 -30 {lab=vdd}
N 2420 0 2430 0 {lab=vdd}
N 2420 30 2420 40 {lab=p1y}
N 2420 40 2420 80 {lab=p1y}
N 2420 110 2430 110 {lab=vdd}
N 2420 140 2420 150 {lab=y1}
N 2420 150 2510 150 {lab=y1}
N 2420 150 2420 220 {lab=y1}
N 2420 250 2430 250 {lab=vss}
N 2420 280 2420 290 {lab=vss}
N 2420 290 2430 290 {lab=vss}
N 2430 -40 2430 0 {lab=vdd}
N 2430 0 2430 110 {lab=vdd}
N 2430 250 2430 290 {lab=vss}
N 2510 0 2680 0 {lab=ckx}
N 2510 0 2510 60 {lab=ckx}
N 2510 110 2520 110 {lab=y1}
N 2510 110 2510 150 {lab=y1}
N 2520 110 2670 110 {lab=y1}
N 2670 110 2680 110 {lab=y1}
N 2670 110 2670 250 {lab=y1}
N 2670 250 2680 250 {lab=y1}
N 2720 -40 2730 -40 {lab=vdd}
N 2720 -40 2720 -30 {lab=vdd}
N 2720 0 2730 0 {lab=vdd}
N 2720 30 2720 40 {lab=p1z}
N 2720 40 2720 80 {lab=p1z}
N 2720 110 2730 110 {lab=vdd}
N 2720 140 2720 170 {lab=out2}
N 2720 170 2720 210 {lab=out2}
N 2720 210 2810 210 {lab=out2}
N 2720 210 2720 220 {lab=out2}
N 2720 250 2730 250 {lab=vss}
N 2720 280 2720 290 {lab=vss}
N 2720 290 2730 290 {lab=vss}
N 2730 -40 2730 0 {lab=vdd}
N 2730 0 2730 110 {lab=vdd}
N 2730 250 2730 290 {lab=vss}
N 2810 210 2810 360 {lab=out2}
N 2810 360 2970 360 {lab=out2}
N 2970 110 2980 110 {lab=out}
N 2970 110 2970 170 {lab=out}
N 2970 170 3620 170 {lab=out}
N 2970 170 2970 250 {lab=out}
N 2970 250 2980 250 {lab=out}
N 2970 320 3110 320 {lab=out2}
N 2970 320 2970 360 {lab=out2}
N 2970 360 2980 360 {lab=out2}
N 3020 70 3030 70 {lab=vdd}
N 3020 70 3020 80 {lab=vdd}
N 3020 110 3030 110 {lab=vdd}
N 3020 140 3020 150 {lab=x2}
N 3020 150 3110 150 {lab=x2}
N 3020 150 3020 220 {lab=x2}
N 3020 250 3030 250 {lab=vss}
N 3020 280 3020 290 {lab=n2x}
N 3020 290 3020 330 {lab=n2x}
N 3020 360 3030 360 {lab=vss}
N 3020 390 3020 400 {lab=vss}
N 3020 400 3030 400 {lab=vss}
N 3030 70 3030 110 {lab=vdd}
N 3030 250 3030 360 {lab=vss}
N 3030 360 3030 400 {lab=vss}
N 3110 110 3120 110 {lab=x2}
N 3110 110 3110 150 {lab=x2}
N 3110 250 3270 250 {lab=out2}
N 3110 250 3110 320 {lab=out2}
N 3120 110 3280 110 {lab=x2}
N 3270 0 3280 0 {lab=out2}
N 3270 0 3270 60 {lab=out2}
N 3270 60 3410 60 {lab=out2}
N 3270 60 3270 250 {lab=out2}
N 3270 250 3280 250 {lab=out2}
N 3320 -40 3330 -40 {lab=vdd}
N 3320 -40 3320 -30 {lab=vdd}
N 3320 0 3330 0 {lab=vdd}
N 3320 30 3320 40 {lab=p2y}
N 3320 40 3320 80 {lab=p2y}
N 3320 110 3330 110 {lab=vdd}
N 3320 140 3320 150 {lab=y2}
N 3320 150 3410 150 {lab=y2}
N 3320 150 3320 220 {lab=y2}
N 3320 250 3330 250 {lab=vss}
N 3320 280 3320 290 {lab=vss}
N 3320 290 3330 290 {lab=vss}
N 3330 -40 3330 0 {lab=vdd}
N 3330 0 3330 110 {lab=vdd}
N 3330 250 3330 290 {lab=vss}
N 3410 0 3570 0 {lab=out2}
N 3410 0 3410 60 {lab=out2}
N 3410 110 3420 110 {lab=y2}
N 3410 110 3410 150 {lab=y2}
N 3420 110 3570 110 {lab=y2}
N 3570 -90 3580 -90 {lab=out2}
N 3570 -90 3570 0 {lab=out2}
N 3570 0 3580 0 {lab=out2}
N 3570 110 3580 110 {lab=y2}
N 3570 110 3570 250 {lab=y2}
N 3570 250 3580 250 {lab=y2}
N 3580 -90 3980 -90 {lab=out2}
N 3620 -40 3630 -40 {lab=vdd}
N 3620 -40 3620 -30 {lab=vdd}
N 3620 0 3630 0 {lab=vdd}
N 3620 30 3620 40 {lab=p2z}
N 3620 40 3620 80 {lab=p2z}
N 3620 110 3630 110 {lab=vdd}
N 3620 140 3620 170 {lab=out}
N 3620 170 3620 210 {lab=out}
N 3620 210 3710 210 {lab=out}
N 3620 210 3620 220 {lab=out}
N 3620 250 3630 250 {lab=vss}
N 3620 280 3620 290 {lab=vss}
N 3620 290 3630 290 {lab=vss}
N 3630 -40 3630 0 {lab=vdd}
N 3630 0 3630 110 {lab=vdd}
N 3630 250 3630 290 {lab=vss}
N 3710 210 3710 360 {lab=out}
N 3710 360 4170 360 {lab=out}
N 3750 110 3870 110 {lab=mc}
N 3870 110 3880 110 {lab=mc}
N 3870 110 3870 470 {lab=mc}
N 3870 470 4180 470 {lab=mc}
N 3920 70 3930 70 {lab=vdd}
N 3920 70 3920 80 {lab=vdd}
N 3920 110 3930 110 {lab=vdd}
N 3920 140 3920 150 {lab=mcx}
N 3920 150 4220 150 {lab=mcx}
N 3930 70 3930 110 {lab=vdd}
N 3980 -90 3980 110 {lab=out2}
N 3980 110 4150 110 {lab=out2}
N 4150 110 4180 110 {lab=out2}
N 4150 110 4150 250 {lab=out2}
N 4150 250 4180 250 {lab=out2}
N 4170 210 4310 210 {lab=out}
N 4170 210 4170 360 {lab=out}
N 4170 360 4180 360 {lab=out}
N 4220 70 4230 70 {lab=vdd}
N 4220 70 4220 80 {lab=vdd}
N 4220 110 4230 110 {lab=vdd}
N 4220 140 4220 150 {lab=mcx}
N 4220 150 4520 150 {lab=mcx}
N 4220 150 4220 220 {lab=mcx}
N 4220 250 4230 250 {lab=vss}
N 4220 280 4220 290 {lab=nn1}
N 4220 290 4220 330 {lab=nn1}
N 4220 360 4230 360 {lab=vss}
N 4220 390 4220 400 {lab=nn2}
N 4220 400 4220 440 {lab=nn2}
N 4220 470 4230 470 {lab=vss}
N 4220 500 4220 510 {lab=vss}
N 4220 510 4230 510 {lab=vss}
N 4230 70 4230 110 {lab=vdd}
N 4230 250 4230 360 {lab=vss}
N 4230 360 4230 470 {lab=vss}
N 4230 470 4230 510 {lab=vss}
N 4310 110 4470 110 {lab=out}
N 4310 110 4310 210 {lab=out}
N 4470 110 4480 110 {lab=out}
N 4470 110 4470 180 {lab=out}
N 4470 180 4800 180 {lab=out}
N 4520 70 4530 70 {lab=vdd}
N 4520 70 4520 80 {lab=vdd}
N 4520 110 4530 110 {lab=vdd}
N 4520 140 4520 150 {lab=mcx}
N 4530 70 4530 110 {lab=vdd}
C {lab_pin.sym} 20 70 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -40 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 920 -40 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 1520 70 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 1820 70 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 2120 70 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 2420 -40 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 2720 -40 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 3020 70 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 3320 -40 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 3620 -40 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 3920 70 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 4220 70 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 4520 70 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 400 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 290 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 650 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 400 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 1250 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 290 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 2120 400 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 2420 290 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 2720 290 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 3020 400 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 3320 290 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 3620 290 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 4220 510 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 2120 290 0 0 {name=l28 lab=n1x}
C {lab_pin.sym} 3020 290 0 0 {name=l29 lab=n2x}
C {lab_pin.sym} 20 290 0 0 {name=l30 lab=na}
C {lab_pin.sym} 320 40 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 4220 290 0 0 {name=l32 lab=nn1}
C {lab_pin.sym} 4220 400 0 0 {name=l33 lab=nn2}
C {lab_pin.sym} 2420 40 0 0 {name=l34 lab=p1y}
C {lab_pin.sym} 2720 40 0 0 {name=l35 lab=p1z}
C {lab_pin.sym} 3320 40 0 0 {name=l36 lab=p2y}
C {lab_pin.sym} 3620 40 0 0 {name=l37 lab=p2z}
C {lab_pin.sym} 860 0 1 0 {name=l38 lab=in}
C {lab_pin.sym} -50 110 1 0 {name=l39 lab=ckx}
C {lab_pin.sym} 620 210 1 0 {name=l40 lab=ckx}
C {lab_pin.sym} 1180 250 0 0 {name=l41 lab=mcx}
C {lab_pin.sym} 3920 150 3 0 {name=l42 lab=mcx}
C {lab_wire.sym} 350 210 0 0 {name=t1 lab=b}
C {lab_wire.sym} 1630 110 0 0 {name=t2 lab=ckxb}
C {lab_wire.sym} 2220 110 0 0 {name=t3 lab=x1}
C {lab_wire.sym} 3120 110 0 0 {name=t4 lab=x2}
C {lab_wire.sym} 120 110 0 0 {name=t5 lab=a}
C {lab_wire.sym} 2520 110 0 0 {name=t6 lab=y1}
C {lab_wire.sym} 3420 110 0 0 {name=t7 lab=y2}
C {lab_wire.sym} 760 290 0 0 {name=t8 lab=ndom}
C {lab_wire.sym} 3580 -90 0 0 {name=t9 lab=out2}
T {restores A once CKx falls} 120 80 0 0 0.15 0.15 {}
T {weak and long, so A stays
above mid-supply while CKx
falls after in rises} 120 220 0 0 0.15 0.15 {}
T {weak and long, as MNA1} 120 330 0 0 0.15 0.15 {}
T {B rises in the low half of
in} 420 -30 0 0 0.15 0.15 {}
T {B rises when A is low} 420 80 0 0 0.15 0.15 {}
T {small: B must stay high
until CKx has fallen} 420 220 0 0 0.15 0.15 {}
T {precharges CKx within 100 ps
of the input fall at the
slow corner} 1020 -30 0 0 0.15 0.15 {}
T {evaluate leg, B high
releases the held CKx} 720 220 0 0 0.15 0.15 {}
T {evaluate leg, MCx high makes
the gate a buffer} 1320 220 0 0 0.15 0.15 {}
T {foot, wider than the legs} 1020 330 0 0 0.15 0.15 {}
T {keeper sense inverter} 1620 80 0 0 0.15 0.15 {}
T {keeper sense inverter} 1620 220 0 0 0.15 0.15 {}
T {weak keeper, holds CKx
through the held half period
below 5 MHz} 1920 80 0 0 0.15 0.15 {}
T {stage 1} 2220 80 0 0 0.15 0.15 {}
T {stage 1} 2220 220 0 0 0.15 0.15 {}
T {stage 1 clock} 2220 330 0 0 0.15 0.15 {}
T {stage 2 clock, PMOS evaluate
sets the delay to OUT2} 2520 -30 0 0 0.15 0.15 {}
T {stage 2} 2520 80 0 0 0.15 0.15 {}
T {stage 2 discharge} 2520 220 0 0 0.15 0.15 {}
T {stage 3 clock} 2820 -30 0 0 0.15 0.15 {}
T {stage 3, OUT2 carries the
second flip-flop clock and
the NAND} 2820 80 0 0 0.15 0.15 {}
T {stage 3} 2820 220 0 0 0.15 0.15 {}
T {stage 1} 3120 80 0 0 0.15 0.15 {}
T {stage 1} 3120 220 0 0 0.15 0.15 {}
T {stage 1 clock} 3120 330 0 0 0.15 0.15 {}
T {stage 2 clock} 3420 -30 0 0 0.15 0.15 {}
T {stage 2} 3420 80 0 0 0.15 0.15 {}
T {stage 2 discharge} 3420 220 0 0 0.15 0.15 {}
T {stage 3 clock, drives the
counters} 3720 -30 0 0 0.15 0.15 {}
T {stage 3, drives the counters} 3720 80 0 0 0.15 0.15 {}
T {stage 3, drives the counters} 3720 220 0 0 0.15 0.15 {}
T {NAND pull-up, 1 um raises
MCx 317 ps after the input
edge at the slow corner} 4020 80 0 0 0.15 0.15 {}
T {NAND pull-up} 4320 80 0 0 0.15 0.15 {}
T {NAND pull-up} 4620 80 0 0 0.15 0.15 {}
T {NAND stack, 0.5 um decides
too late at the slow corner
and 4 um slows OUT, OUT2
nearest MCx as it switches
last} 4320 220 0 0 0.15 0.15 {}
T {NAND stack} 4320 330 0 0 0.15 0.15 {}
T {NAND stack} 4320 440 0 0 0.15 0.15 {}
T {HT register, N stage} -40 -150 0 0 0.25 0.25 {}
T {HT register, P stage} 260 -150 0 0 0.25 0.25 {}
T {domino gate} 560 -150 0 0 0.25 0.25 {}
T {CKx keeper} 1460 -150 0 0 0.25 0.25 {}
T {first toggle flip-flop, falling edge of CKx} 2060 -150 0 0 0.25 0.25 {}
T {second toggle flip-flop, falling edge of OUT2} 2960 -150 0 0 0.25 0.25 {}
T {mode-control NAND} 3860 -150 0 0 0.25 0.25 {}
