v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=ln}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=band3}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=band2}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=band1}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=band0}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=bandn0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bit inverter, drives the switch gate} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=bandn0}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {bit inverter, drives the switch gate} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CA0 w=11.8e-6 l=11.8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=lp}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=a0}
T {binary-weighted pair, 11.8 um least unit} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CB0 w=11.8e-6 l=11.8e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l11 lab=ln}
C {lab_pin.sym} 750 30 0 0 {name=l12 lab=b0}
T {binary-weighted pair, 11.8 um least unit} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS0 w=10u l=0.13u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=bandn0}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vss}
T {floating switch, width doubles with the bit} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=RA0 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l17 lab=a0}
C {lab_pin.sym} 1250 30 0 0 {name=l18 lab=bandb0}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 1280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RB0 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=bandb0}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MIP1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l21 lab=bandn1}
C {lab_pin.sym} 1730 0 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 1770 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1770 0 0 0 {name=l24 lab=vdd}
T {bit inverter, drives the switch gate} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=bandn1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
T {bit inverter, drives the switch gate} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 250 0 0 {name=CA1 w=16.69e-6 l=16.69e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 250 220 0 0 {name=l29 lab=lp}
C {lab_pin.sym} 250 280 0 0 {name=l30 lab=a1}
T {binary-weighted pair, 11.8 um least unit} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=CB1 w=16.69e-6 l=16.69e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 220 0 0 {name=l31 lab=ln}
C {lab_pin.sym} 500 280 0 0 {name=l32 lab=b1}
T {binary-weighted pair, 11.8 um least unit} 530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=MS1 w=20u l=0.13u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 730 250 0 0 {name=l34 lab=bandn1}
C {lab_pin.sym} 770 280 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 770 250 0 0 {name=l36 lab=vss}
T {floating switch, width doubles with the bit} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RA1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 1000 280 0 0 {name=l38 lab=bandb1}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=RB1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 220 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 1250 280 0 0 {name=l40 lab=bandb1}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MIP2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l41 lab=bandn2}
C {lab_pin.sym} 1480 250 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 1520 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l44 lab=vdd}
T {bit inverter, drives the switch gate} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 250 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 220 0 0 {name=l45 lab=bandn2}
C {lab_pin.sym} 1730 250 0 0 {name=l46 lab=band2}
C {lab_pin.sym} 1770 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1770 250 0 0 {name=l48 lab=vss}
T {bit inverter, drives the switch gate} 1780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CA2 w=23.6e-6 l=23.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=lp}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=a2}
T {binary-weighted pair, 11.8 um least unit} 30 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 500 0 0 {name=CB2 w=23.6e-6 l=23.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 250 470 0 0 {name=l51 lab=ln}
C {lab_pin.sym} 250 530 0 0 {name=l52 lab=b2}
T {binary-weighted pair, 11.8 um least unit} 280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 w=40u l=0.13u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 480 500 0 0 {name=l54 lab=bandn2}
C {lab_pin.sym} 520 530 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 520 500 0 0 {name=l56 lab=vss}
T {floating switch, width doubles with the bit} 530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 500 0 0 {name=RA2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 470 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 750 530 0 0 {name=l58 lab=bandb2}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RB2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1000 530 0 0 {name=l60 lab=bandb2}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 1030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 500 0 0 {name=MIP3 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 530 0 0 {name=l61 lab=bandn3}
C {lab_pin.sym} 1230 500 0 0 {name=l62 lab=band3}
C {lab_pin.sym} 1270 470 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1270 500 0 0 {name=l64 lab=vdd}
T {bit inverter, drives the switch gate} 1280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l65 lab=bandn3}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 1520 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l68 lab=vss}
T {bit inverter, drives the switch gate} 1530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 500 0 0 {name=CA3 w=33.38e-6 l=33.38e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l69 lab=lp}
C {lab_pin.sym} 1750 530 0 0 {name=l70 lab=a3}
T {binary-weighted pair, 11.8 um least unit} 1780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CB3 w=33.38e-6 l=33.38e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 720 0 0 {name=l71 lab=ln}
C {lab_pin.sym} 0 780 0 0 {name=l72 lab=b3}
T {binary-weighted pair, 11.8 um least unit} 30 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=MS3 w=80u l=0.13u ng=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l73 lab=a3}
C {lab_pin.sym} 230 750 0 0 {name=l74 lab=bandn3}
C {lab_pin.sym} 270 780 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 270 750 0 0 {name=l76 lab=vss}
T {floating switch, width doubles with the bit} 280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 750 0 0 {name=RA3 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 720 0 0 {name=l77 lab=a3}
C {lab_pin.sym} 500 780 0 0 {name=l78 lab=bandb3}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 750 0 0 {name=RB3 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 720 0 0 {name=l79 lab=b3}
C {lab_pin.sym} 750 780 0 0 {name=l80 lab=bandb3}
T {2.6 k: plates settle in 4 ns, about 10 % of the tank loss} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CW1 C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l81 lab=lp}
C {lab_pin.sym} 1000 780 0 0 {name=l82 lab=vss}
T {wire load until drawn} 1030 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 750 0 0 {name=CW2 C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 720 0 0 {name=l83 lab=ln}
C {lab_pin.sym} 1250 780 0 0 {name=l84 lab=vss}
T {wire load until drawn} 1280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l85 lab=band3}
C {lab_pin.sym} 1500 780 0 0 {name=l86 lab=vss}
T {wire load until drawn} 1530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 750 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 720 0 0 {name=l87 lab=band2}
C {lab_pin.sym} 1750 780 0 0 {name=l88 lab=vss}
T {wire load until drawn} 1780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l89 lab=band1}
C {lab_pin.sym} 0 1030 0 0 {name=l90 lab=vss}
T {wire load until drawn} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1000 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 970 0 0 {name=l91 lab=band0}
C {lab_pin.sym} 250 1030 0 0 {name=l92 lab=vss}
T {wire load until drawn} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 500 1030 0 0 {name=l94 lab=vss}
T {wire load until drawn} 530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1000 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 970 0 0 {name=l95 lab=a0}
C {lab_pin.sym} 750 1030 0 0 {name=l96 lab=vss}
T {wire load until drawn} 780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW9 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l97 lab=b0}
C {lab_pin.sym} 1000 1030 0 0 {name=l98 lab=vss}
T {wire load until drawn} 1030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1000 0 0 {name=CW10 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 970 0 0 {name=l99 lab=bandn0}
C {lab_pin.sym} 1250 1030 0 0 {name=l100 lab=vss}
T {wire load until drawn} 1280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 1500 1030 0 0 {name=l102 lab=vss}
T {wire load until drawn} 1530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1000 0 0 {name=CW12 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 970 0 0 {name=l103 lab=b1}
C {lab_pin.sym} 1750 1030 0 0 {name=l104 lab=vss}
T {wire load until drawn} 1780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW13 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l105 lab=bandn1}
C {lab_pin.sym} 0 1280 0 0 {name=l106 lab=vss}
T {wire load until drawn} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1250 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 1220 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 250 1280 0 0 {name=l108 lab=vss}
T {wire load until drawn} 280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1250 0 0 {name=CW15 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 500 1280 0 0 {name=l110 lab=vss}
T {wire load until drawn} 530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1250 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 1220 0 0 {name=l111 lab=bandn2}
C {lab_pin.sym} 750 1280 0 0 {name=l112 lab=vss}
T {wire load until drawn} 780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1250 0 0 {name=CW17 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 1000 1280 0 0 {name=l114 lab=vss}
T {wire load until drawn} 1030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1250 0 0 {name=CW18 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 1220 0 0 {name=l115 lab=b3}
C {lab_pin.sym} 1250 1280 0 0 {name=l116 lab=vss}
T {wire load until drawn} 1280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CW19 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l117 lab=bandn3}
C {lab_pin.sym} 1500 1280 0 0 {name=l118 lab=vss}
T {wire load until drawn} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1250 0 0 {name=MBP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1280 0 0 {name=l119 lab=bandb0}
C {lab_pin.sym} 1730 1250 0 0 {name=l120 lab=bandn0}
C {lab_pin.sym} 1770 1220 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1770 1250 0 0 {name=l122 lab=vdd}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 1780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MBN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=bandb0}
C {lab_pin.sym} -20 1500 0 0 {name=l124 lab=bandn0}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l126 lab=vss}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 30 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1500 0 0 {name=MBP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1530 0 0 {name=l127 lab=bandb1}
C {lab_pin.sym} 230 1500 0 0 {name=l128 lab=bandn1}
C {lab_pin.sym} 270 1470 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 270 1500 0 0 {name=l130 lab=vdd}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l131 lab=bandb1}
C {lab_pin.sym} 480 1500 0 0 {name=l132 lab=bandn1}
C {lab_pin.sym} 520 1530 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l134 lab=vss}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=MBP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1530 0 0 {name=l135 lab=bandb2}
C {lab_pin.sym} 730 1500 0 0 {name=l136 lab=bandn2}
C {lab_pin.sym} 770 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 770 1500 0 0 {name=l138 lab=vdd}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l139 lab=bandb2}
C {lab_pin.sym} 980 1500 0 0 {name=l140 lab=bandn2}
C {lab_pin.sym} 1020 1530 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l142 lab=vss}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 1030 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=MBP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1530 0 0 {name=l143 lab=bandb3}
C {lab_pin.sym} 1230 1500 0 0 {name=l144 lab=bandn3}
C {lab_pin.sym} 1270 1470 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1270 1500 0 0 {name=l146 lab=vdd}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 1280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MBN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l147 lab=bandb3}
C {lab_pin.sym} 1480 1500 0 0 {name=l148 lab=bandn3}
C {lab_pin.sym} 1520 1530 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l150 lab=vss}
T {plate bias buffer, sinks 0.5 mA while band3 switches in} 1530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1500 0 0 {name=CW20 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 1470 0 0 {name=l151 lab=bandb0}
C {lab_pin.sym} 1750 1530 0 0 {name=l152 lab=vss}
T {wire load until drawn} 1780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CW21 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l153 lab=bandb1}
C {lab_pin.sym} 0 1780 0 0 {name=l154 lab=vss}
T {wire load until drawn} 30 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1750 0 0 {name=CW22 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 1720 0 0 {name=l155 lab=bandb2}
C {lab_pin.sym} 250 1780 0 0 {name=l156 lab=vss}
T {wire load until drawn} 280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1750 0 0 {name=CW23 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=l157 lab=bandb3}
C {lab_pin.sym} 500 1780 0 0 {name=l158 lab=vss}
T {wire load until drawn} 530 1680 0 0 0.2 0.2 {}
