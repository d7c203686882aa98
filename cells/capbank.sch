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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bandn0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {switch gate is the inverted bit, band 0 all on} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=bandn0}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {bit inverter} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CA0 model=cap_cmim w=11.8e-6 l=11.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=lp}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=a0}
T {1 x least step, 92 fF across the tank} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CB0 model=cap_cmim w=11.8e-6 l=11.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l11 lab=ln}
C {lab_pin.sym} 750 30 0 0 {name=l12 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS0 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=bandn0}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vss}
T {floating switch between the pair} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l17 lab=a0}
C {lab_pin.sym} 1250 30 0 0 {name=l18 lab=band0}
T {21 k, switched-out plates sit at vdd} 1280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RB0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=bandn1}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l25 lab=bandn1}
C {lab_pin.sym} 230 250 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 270 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 270 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=CA1 model=cap_cmim w=16.69e-6 l=16.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l29 lab=lp}
C {lab_pin.sym} 500 280 0 0 {name=l30 lab=a1}
T {2 x least step} 530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=CB1 model=cap_cmim w=16.69e-6 l=16.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 0 {name=l31 lab=ln}
C {lab_pin.sym} 750 280 0 0 {name=l32 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MS1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 980 250 0 0 {name=l34 lab=bandn1}
C {lab_pin.sym} 1020 280 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 1020 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=RA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 220 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 1250 280 0 0 {name=l38 lab=band1}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 1500 280 0 0 {name=l40 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=bandn2}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l45 lab=bandn2}
C {lab_pin.sym} 230 500 0 0 {name=l46 lab=band2}
C {lab_pin.sym} 270 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CA2 model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l49 lab=lp}
C {lab_pin.sym} 500 530 0 0 {name=l50 lab=a2}
T {4 x least step} 530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 500 0 0 {name=CB2 model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l51 lab=ln}
C {lab_pin.sym} 750 530 0 0 {name=l52 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MS2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=bandn2}
C {lab_pin.sym} 1020 530 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 500 0 0 {name=RA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 470 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1250 530 0 0 {name=l58 lab=band2}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l59 lab=b2}
C {lab_pin.sym} 1500 530 0 0 {name=l60 lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=band3}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=bandn3}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l65 lab=bandn3}
C {lab_pin.sym} 230 750 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 270 780 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 270 750 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 750 0 0 {name=CA3 model=cap_cmim w=33.38e-6 l=33.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=l69 lab=lp}
C {lab_pin.sym} 500 780 0 0 {name=l70 lab=a3}
T {8 x least step} 530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 750 0 0 {name=CB3 model=cap_cmim w=33.38e-6 l=33.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l71 lab=ln}
C {lab_pin.sym} 750 780 0 0 {name=l72 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MS3 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l73 lab=a3}
C {lab_pin.sym} 980 750 0 0 {name=l74 lab=bandn3}
C {lab_pin.sym} 1020 780 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 1020 750 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 750 0 0 {name=RA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 720 0 0 {name=l77 lab=a3}
C {lab_pin.sym} 1250 780 0 0 {name=l78 lab=band3}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=RB3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l79 lab=b3}
C {lab_pin.sym} 1500 780 0 0 {name=l80 lab=band3}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=lp}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=vss}
T {wire load until drawn} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1000 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 250 970 0 0 {name=l83 lab=ln}
C {lab_pin.sym} 250 1030 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l85 lab=band3}
C {lab_pin.sym} 500 1030 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1000 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 970 0 0 {name=l87 lab=band2}
C {lab_pin.sym} 750 1030 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l89 lab=band1}
C {lab_pin.sym} 1000 1030 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 1000 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1250 970 0 0 {name=l91 lab=band0}
C {lab_pin.sym} 1250 1030 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1500 1030 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l95 lab=a0}
C {lab_pin.sym} 0 1280 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1250 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 1220 0 0 {name=l97 lab=b0}
C {lab_pin.sym} 250 1280 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1250 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=l99 lab=bandn0}
C {lab_pin.sym} 500 1280 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1250 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1220 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 750 1280 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1250 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l103 lab=b1}
C {lab_pin.sym} 1000 1280 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 1250 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1250 1220 0 0 {name=l105 lab=bandn1}
C {lab_pin.sym} 1250 1280 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 1500 1280 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 0 1530 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1500 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 1470 0 0 {name=l111 lab=bandn2}
C {lab_pin.sym} 250 1530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 500 1530 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1500 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1470 0 0 {name=l115 lab=b3}
C {lab_pin.sym} 750 1530 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l117 lab=bandn3}
C {lab_pin.sym} 1000 1530 0 0 {name=l118 lab=vss}
