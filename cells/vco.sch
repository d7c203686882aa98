v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=ln}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vtail}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=vtemp}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=en}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.5u w=280u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reference, L 0.5 um for output resistance} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MDC l=0.13u w=280u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=vtail}
C {lab_pin.sym} 270 -30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {reference cascode, density of MTC} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RC w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vtail}
T {about 0.9 k: I*R sets the drain voltage of MD and MT} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MT l=0.5u w=6440u ng=1610 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l11 lab=pc}
C {lab_pin.sym} 730 0 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l14 lab=vdd}
T {tail, 23 x MD, about 4.7 mA} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MTC l=0.13u w=6440u ng=1610 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=ptop}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vcg}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=pc}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
T {tail cascode, its gate regulated so that pc follows x} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MR1 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 1230 0 0 0 {name=l20 lab=vtail}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=pc}
C {lab_pin.sym} 1270 0 0 0 {name=l22 lab=vdd}
T {regulator input at pc, L 2 um for gain} 1280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MR2 l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vcg}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=vtail}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=vdd}
T {regulator input at x, matches MR1} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MN3 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 1730 0 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 1770 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l30 lab=vss}
T {regulator mirror, L 4 um for gain} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN4 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=vcg}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
T {regulator mirror output} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 230 250 0 0 {name=l36 lab=gc}
C {lab_pin.sym} 270 280 0 0 {name=l37 lab=vcg}
C {lab_pin.sym} 270 250 0 0 {name=l38 lab=vss}
T {holds vcg near 0.45 V while the oscillator starts} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 0 {name=l39 lab=vg}
C {lab_pin.sym} 480 250 0 0 {name=l40 lab=en}
C {lab_pin.sym} 520 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 520 250 0 0 {name=l42 lab=vdd}
T {en low pulls vg to vdd} 530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=MENC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 280 0 0 {name=l43 lab=vtail}
C {lab_pin.sym} 730 250 0 0 {name=l44 lab=en}
C {lab_pin.sym} 770 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 770 250 0 0 {name=l46 lab=vdd}
T {en low pulls vtail to vdd} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MENG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l47 lab=vcg}
C {lab_pin.sym} 980 250 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1020 220 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l50 lab=vdd}
T {en low turns the cascode off} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=MN1 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l51 lab=lp}
C {lab_pin.sym} 1230 250 0 0 {name=l52 lab=ln}
C {lab_pin.sym} 1270 280 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1270 250 0 0 {name=l54 lab=vss}
T {cross-coupled NMOS, wide for headroom at 1.14 V} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MN2 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l55 lab=ln}
C {lab_pin.sym} 1480 250 0 0 {name=l56 lab=lp}
C {lab_pin.sym} 1520 280 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l58 lab=vss}
T {as MN1} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 250 0 0 {name=MP1 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 280 0 0 {name=l59 lab=lp}
C {lab_pin.sym} 1730 250 0 0 {name=l60 lab=ln}
C {lab_pin.sym} 1770 220 0 0 {name=l61 lab=ptop}
C {lab_pin.sym} 1770 250 0 0 {name=l62 lab=ptop}
T {cross-coupled PMOS, body on ptop} 1780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP2 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l63 lab=ln}
C {lab_pin.sym} -20 500 0 0 {name=l64 lab=lp}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=ptop}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=ptop}
T {as MP1} 30 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 500 0 0 {name=CF w=46.7e-6 l=46.7e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 250 470 0 0 {name=l67 lab=lp}
C {lab_pin.sym} 250 530 0 0 {name=l68 lab=ln}
T {fixed tank capacitance, sets the band centre} 280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=ML l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l69 lab=y}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 520 470 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 520 500 0 0 {name=l72 lab=vdd}
T {offset ladder feed, about 150 uA so the taps recover fast} 530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=MLC l=0.13u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 530 0 0 {name=l73 lab=t3}
C {lab_pin.sym} 730 500 0 0 {name=l74 lab=vtail}
C {lab_pin.sym} 770 470 0 0 {name=l75 lab=y}
C {lab_pin.sym} 770 500 0 0 {name=l76 lab=vdd}
T {ladder feed cascode} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RL3 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l77 lab=t3}
C {lab_pin.sym} 1000 530 0 0 {name=l78 lab=t2}
T {1.2 k steps: taps near 0.18, 0.36, 0.54 V} 1030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 500 0 0 {name=RL2 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 470 0 0 {name=l79 lab=t2}
C {lab_pin.sym} 1250 530 0 0 {name=l80 lab=t1}
T {ladder step} 1280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RL1 w=1e-6 l=4.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l81 lab=t1}
C {lab_pin.sym} 1500 530 0 0 {name=l82 lab=vss}
T {ladder step} 1530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 500 0 0 {name=CT1 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l83 lab=t1}
C {lab_pin.sym} 1750 530 0 0 {name=l84 lab=vss}
T {tap bypass} 1780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CT2 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 720 0 0 {name=l85 lab=t2}
C {lab_pin.sym} 0 780 0 0 {name=l86 lab=vss}
T {tap bypass} 30 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 750 0 0 {name=CT3 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 250 720 0 0 {name=l87 lab=t3}
C {lab_pin.sym} 250 780 0 0 {name=l88 lab=vss}
T {tap bypass} 280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=MG l=0.5u w=51.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 780 0 0 {name=l89 lab=gz}
C {lab_pin.sym} 480 750 0 0 {name=l90 lab=vg}
C {lab_pin.sym} 520 720 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 520 750 0 0 {name=l92 lab=vdd}
T {feed of gc, about 45 uA so gc recovers fast} 530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 750 0 0 {name=MGC l=0.13u w=51.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 780 0 0 {name=l93 lab=gc}
C {lab_pin.sym} 730 750 0 0 {name=l94 lab=vtail}
C {lab_pin.sym} 770 720 0 0 {name=l95 lab=gz}
C {lab_pin.sym} 770 750 0 0 {name=l96 lab=vdd}
T {gc feed cascode} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MG1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l97 lab=gc}
C {lab_pin.sym} 980 750 0 0 {name=l98 lab=gc}
C {lab_pin.sym} 1020 780 0 0 {name=l99 lab=gm}
C {lab_pin.sym} 1020 750 0 0 {name=l100 lab=vss}
T {two NMOS diodes: gc follows the threshold, falls with temperature} 1030 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 750 0 0 {name=MG2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 0 {name=l101 lab=gm}
C {lab_pin.sym} 1230 750 0 0 {name=l102 lab=gm}
C {lab_pin.sym} 1270 780 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1270 750 0 0 {name=l104 lab=vss}
T {second diode of gc} 1280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=CG w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l105 lab=gc}
C {lab_pin.sym} 1500 780 0 0 {name=l106 lab=vss}
T {gc bypass} 1530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 750 0 0 {name=CVA0 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1750 720 0 0 {name=l107 lab=lp}
C {lab_pin.sym} 1750 780 0 0 {name=l108 lab=sA0}
T {coupling, about 5 x its varactor} 1780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RVA0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l109 lab=sA0}
C {lab_pin.sym} 0 1030 0 0 {name=l110 lab=vss}
T {2 k: the varactor bias settles in about 4 ns} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 1000 0 0 {name=MVA0 l=0.5u w=65u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 270 970 0 0 {name=l111 lab=sA0}
C {lab_pin.sym} 230 1000 0 0 {name=l112 lab=vctrl}
C {lab_pin.sym} 270 1030 0 0 {name=l113 lab=sA0}
C {lab_pin.sym} 270 1000 0 0 {name=l114 lab=vss}
T {gain segment, width sets its share of Kvco} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CVB0 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 970 0 0 {name=l115 lab=ln}
C {lab_pin.sym} 500 1030 0 0 {name=l116 lab=sB0}
T {coupling, about 5 x its varactor} 530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=RVB0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 970 0 0 {name=l117 lab=sB0}
C {lab_pin.sym} 750 1030 0 0 {name=l118 lab=vss}
T {2 k: the varactor bias settles in about 4 ns} 780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1000 0 0 {name=MVB0 l=0.5u w=65u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1020 970 0 0 {name=l119 lab=sB0}
C {lab_pin.sym} 980 1000 0 0 {name=l120 lab=vctrl}
C {lab_pin.sym} 1020 1030 0 0 {name=l121 lab=sB0}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=vss}
T {gain segment, width sets its share of Kvco} 1030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 1000 0 0 {name=CVA1 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1250 970 0 0 {name=l123 lab=lp}
C {lab_pin.sym} 1250 1030 0 0 {name=l124 lab=sA1}
T {coupling, about 5 x its varactor} 1280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RVA1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l125 lab=sA1}
C {lab_pin.sym} 1500 1030 0 0 {name=l126 lab=t1}
T {2 k: the varactor bias settles in about 4 ns} 1530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1750 1000 0 0 {name=MVA1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1770 970 0 0 {name=l127 lab=sA1}
C {lab_pin.sym} 1730 1000 0 0 {name=l128 lab=vctrl}
C {lab_pin.sym} 1770 1030 0 0 {name=l129 lab=sA1}
C {lab_pin.sym} 1770 1000 0 0 {name=l130 lab=vss}
T {gain segment, width sets its share of Kvco} 1780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CVB1 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1220 0 0 {name=l131 lab=ln}
C {lab_pin.sym} 0 1280 0 0 {name=l132 lab=sB1}
T {coupling, about 5 x its varactor} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1250 0 0 {name=RVB1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1220 0 0 {name=l133 lab=sB1}
C {lab_pin.sym} 250 1280 0 0 {name=l134 lab=t1}
T {2 k: the varactor bias settles in about 4 ns} 280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1250 0 0 {name=MVB1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 520 1220 0 0 {name=l135 lab=sB1}
C {lab_pin.sym} 480 1250 0 0 {name=l136 lab=vctrl}
C {lab_pin.sym} 520 1280 0 0 {name=l137 lab=sB1}
C {lab_pin.sym} 520 1250 0 0 {name=l138 lab=vss}
T {gain segment, width sets its share of Kvco} 530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1250 0 0 {name=CVA2 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 750 1220 0 0 {name=l139 lab=lp}
C {lab_pin.sym} 750 1280 0 0 {name=l140 lab=sA2}
T {coupling, about 5 x its varactor} 780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1250 0 0 {name=RVA2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1220 0 0 {name=l141 lab=sA2}
C {lab_pin.sym} 1000 1280 0 0 {name=l142 lab=t2}
T {2 k: the varactor bias settles in about 4 ns} 1030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1250 1250 0 0 {name=MVA2 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1270 1220 0 0 {name=l143 lab=sA2}
C {lab_pin.sym} 1230 1250 0 0 {name=l144 lab=vctrl}
C {lab_pin.sym} 1270 1280 0 0 {name=l145 lab=sA2}
C {lab_pin.sym} 1270 1250 0 0 {name=l146 lab=vss}
T {gain segment, width sets its share of Kvco} 1280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1250 0 0 {name=CVB2 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l147 lab=ln}
C {lab_pin.sym} 1500 1280 0 0 {name=l148 lab=sB2}
T {coupling, about 5 x its varactor} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 1250 0 0 {name=RVB2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 1220 0 0 {name=l149 lab=sB2}
C {lab_pin.sym} 1750 1280 0 0 {name=l150 lab=t2}
T {2 k: the varactor bias settles in about 4 ns} 1780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1500 0 0 {name=MVB2 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 1470 0 0 {name=l151 lab=sB2}
C {lab_pin.sym} -20 1500 0 0 {name=l152 lab=vctrl}
C {lab_pin.sym} 20 1530 0 0 {name=l153 lab=sB2}
C {lab_pin.sym} 20 1500 0 0 {name=l154 lab=vss}
T {gain segment, width sets its share of Kvco} 30 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 1500 0 0 {name=CVA3 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 250 1470 0 0 {name=l155 lab=lp}
C {lab_pin.sym} 250 1530 0 0 {name=l156 lab=sA3}
T {coupling, about 5 x its varactor} 280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RVA3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l157 lab=sA3}
C {lab_pin.sym} 500 1530 0 0 {name=l158 lab=t3}
T {2 k: the varactor bias settles in about 4 ns} 530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 1500 0 0 {name=MVA3 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 770 1470 0 0 {name=l159 lab=sA3}
C {lab_pin.sym} 730 1500 0 0 {name=l160 lab=vctrl}
C {lab_pin.sym} 770 1530 0 0 {name=l161 lab=sA3}
C {lab_pin.sym} 770 1500 0 0 {name=l162 lab=vss}
T {gain segment, width sets its share of Kvco} 780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CVB3 w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l163 lab=ln}
C {lab_pin.sym} 1000 1530 0 0 {name=l164 lab=sB3}
T {coupling, about 5 x its varactor} 1030 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 1500 0 0 {name=RVB3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 1470 0 0 {name=l165 lab=sB3}
C {lab_pin.sym} 1250 1530 0 0 {name=l166 lab=t3}
T {2 k: the varactor bias settles in about 4 ns} 1280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 1500 0 0 {name=MVB3 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l167 lab=sB3}
C {lab_pin.sym} 1480 1500 0 0 {name=l168 lab=vctrl}
C {lab_pin.sym} 1520 1530 0 0 {name=l169 lab=sB3}
C {lab_pin.sym} 1520 1500 0 0 {name=l170 lab=vss}
T {gain segment, width sets its share of Kvco} 1530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 1500 0 0 {name=CCA w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1750 1470 0 0 {name=l171 lab=lp}
C {lab_pin.sym} 1750 1530 0 0 {name=l172 lab=cA}
T {coupling of the compensation varactor} 1780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=RTA w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1720 0 0 {name=l173 lab=cA}
C {lab_pin.sym} 0 1780 0 0 {name=l174 lab=gc}
T {gate bias of the compensation varactor from gc} 30 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 1750 0 0 {name=MCA l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 270 1720 0 0 {name=l175 lab=vtemp}
C {lab_pin.sym} 230 1750 0 0 {name=l176 lab=cA}
C {lab_pin.sym} 270 1780 0 0 {name=l177 lab=vtemp}
C {lab_pin.sym} 270 1750 0 0 {name=l178 lab=vss}
T {compensation varactor, C falls as vtemp rises} 280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1750 0 0 {name=CCB w=32e-6 l=32e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 1720 0 0 {name=l179 lab=ln}
C {lab_pin.sym} 500 1780 0 0 {name=l180 lab=cB}
T {coupling of the compensation varactor} 530 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1750 0 0 {name=RTB w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1720 0 0 {name=l181 lab=cB}
C {lab_pin.sym} 750 1780 0 0 {name=l182 lab=gc}
T {gate bias of the compensation varactor from gc} 780 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1750 0 0 {name=MCB l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1020 1720 0 0 {name=l183 lab=vtemp}
C {lab_pin.sym} 980 1750 0 0 {name=l184 lab=cB}
C {lab_pin.sym} 1020 1780 0 0 {name=l185 lab=vtemp}
C {lab_pin.sym} 1020 1750 0 0 {name=l186 lab=vss}
T {compensation varactor, C falls as vtemp rises} 1030 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1750 0 0 {name=CW1 C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 1720 0 0 {name=l187 lab=lp}
C {lab_pin.sym} 1250 1780 0 0 {name=l188 lab=vss}
T {wire load until drawn} 1280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1750 0 0 {name=CW2 C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l189 lab=ln}
C {lab_pin.sym} 1500 1780 0 0 {name=l190 lab=vss}
T {wire load until drawn} 1530 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1750 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 1720 0 0 {name=l191 lab=vctrl}
C {lab_pin.sym} 1750 1780 0 0 {name=l192 lab=vss}
T {wire load until drawn} 1780 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l193 lab=vtail}
C {lab_pin.sym} 0 2030 0 0 {name=l194 lab=vss}
T {wire load until drawn} 30 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2000 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 1970 0 0 {name=l195 lab=vtemp}
C {lab_pin.sym} 250 2030 0 0 {name=l196 lab=vss}
T {wire load until drawn} 280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2000 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l197 lab=en}
C {lab_pin.sym} 500 2030 0 0 {name=l198 lab=vss}
T {wire load until drawn} 530 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2000 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 1970 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 750 2030 0 0 {name=l200 lab=vss}
T {wire load until drawn} 780 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l201 lab=x}
C {lab_pin.sym} 1000 2030 0 0 {name=l202 lab=vss}
T {wire load until drawn} 1030 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2000 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 1970 0 0 {name=l203 lab=vg}
C {lab_pin.sym} 1250 2030 0 0 {name=l204 lab=vss}
T {wire load until drawn} 1280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l205 lab=pc}
C {lab_pin.sym} 1500 2030 0 0 {name=l206 lab=vss}
T {wire load until drawn} 1530 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 2000 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 1970 0 0 {name=l207 lab=ptop}
C {lab_pin.sym} 1750 2030 0 0 {name=l208 lab=vss}
T {wire load until drawn} 1780 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l209 lab=vcg}
C {lab_pin.sym} 0 2280 0 0 {name=l210 lab=vss}
T {wire load until drawn} 30 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2250 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 2220 0 0 {name=l211 lab=d1}
C {lab_pin.sym} 250 2280 0 0 {name=l212 lab=vss}
T {wire load until drawn} 280 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2250 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2220 0 0 {name=l213 lab=y}
C {lab_pin.sym} 500 2280 0 0 {name=l214 lab=vss}
T {wire load until drawn} 530 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2250 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 2220 0 0 {name=l215 lab=t1}
C {lab_pin.sym} 750 2280 0 0 {name=l216 lab=vss}
T {wire load until drawn} 780 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2250 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 2220 0 0 {name=l217 lab=t2}
C {lab_pin.sym} 1000 2280 0 0 {name=l218 lab=vss}
T {wire load until drawn} 1030 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2250 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 2220 0 0 {name=l219 lab=t3}
C {lab_pin.sym} 1250 2280 0 0 {name=l220 lab=vss}
T {wire load until drawn} 1280 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2250 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 2220 0 0 {name=l221 lab=gz}
C {lab_pin.sym} 1500 2280 0 0 {name=l222 lab=vss}
T {wire load until drawn} 1530 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 2250 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 2220 0 0 {name=l223 lab=gc}
C {lab_pin.sym} 1750 2280 0 0 {name=l224 lab=vss}
T {wire load until drawn} 1780 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l225 lab=gm}
C {lab_pin.sym} 0 2530 0 0 {name=l226 lab=vss}
T {wire load until drawn} 30 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2500 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 2470 0 0 {name=l227 lab=sA0}
C {lab_pin.sym} 250 2530 0 0 {name=l228 lab=vss}
T {wire load until drawn} 280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2500 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2470 0 0 {name=l229 lab=sB0}
C {lab_pin.sym} 500 2530 0 0 {name=l230 lab=vss}
T {wire load until drawn} 530 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2500 0 0 {name=CW23 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 2470 0 0 {name=l231 lab=sA1}
C {lab_pin.sym} 750 2530 0 0 {name=l232 lab=vss}
T {wire load until drawn} 780 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=CW24 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l233 lab=sB1}
C {lab_pin.sym} 1000 2530 0 0 {name=l234 lab=vss}
T {wire load until drawn} 1030 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2500 0 0 {name=CW25 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 2470 0 0 {name=l235 lab=sA2}
C {lab_pin.sym} 1250 2530 0 0 {name=l236 lab=vss}
T {wire load until drawn} 1280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2500 0 0 {name=CW26 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 0 {name=l237 lab=sB2}
C {lab_pin.sym} 1500 2530 0 0 {name=l238 lab=vss}
T {wire load until drawn} 1530 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 2500 0 0 {name=CW27 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 2470 0 0 {name=l239 lab=sA3}
C {lab_pin.sym} 1750 2530 0 0 {name=l240 lab=vss}
T {wire load until drawn} 1780 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2750 0 0 {name=CW28 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l241 lab=sB3}
C {lab_pin.sym} 0 2780 0 0 {name=l242 lab=vss}
T {wire load until drawn} 30 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2750 0 0 {name=CW29 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 2720 0 0 {name=l243 lab=cA}
C {lab_pin.sym} 250 2780 0 0 {name=l244 lab=vss}
T {wire load until drawn} 280 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2750 0 0 {name=CW30 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2720 0 0 {name=l245 lab=cB}
C {lab_pin.sym} 500 2780 0 0 {name=l246 lab=vss}
T {wire load until drawn} 530 2680 0 0 0.2 0.2 {}
