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
C {ipin.sym} -300 -280 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.26u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reference, 2 x least length for flicker} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MDC l=0.26u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=vtail}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {reference cascode} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RC w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=vtail}
T {about 1.1 k, puts the cascode gate I*R below vg} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MEN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 770 0 0 0 {name=l14 lab=vdd}
T {en low pulls vg to vdd, tail off} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MENC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=vtail}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
T {and shuts the cascodes} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MT l=0.26u w=736u ng=368 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l20 lab=vg}
C {lab_pin.sym} 1270 30 0 0 {name=l21 lab=pc}
C {lab_pin.sym} 1270 0 0 0 {name=l22 lab=vdd}
T {tail 23 x reference} 1280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MTC l=0.13u w=736u ng=368 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=pc}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=vtail}
C {lab_pin.sym} 1520 30 0 0 {name=l25 lab=ptop}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=vdd}
T {tail cascode} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MN1 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l27 lab=lp}
C {lab_pin.sym} 1730 0 0 0 {name=l28 lab=ln}
C {lab_pin.sym} 1770 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l30 lab=vss}
T {wide for headroom at 1.14 V} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN2 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=ln}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=lp}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=MP1 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l35 lab=ptop}
C {lab_pin.sym} 230 250 0 0 {name=l36 lab=ln}
C {lab_pin.sym} 270 280 0 0 {name=l37 lab=lp}
C {lab_pin.sym} 270 250 0 0 {name=l38 lab=ptop}
T {body on ptop lowers |Vth|} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MP2 l=0.13u w=480u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l39 lab=ptop}
C {lab_pin.sym} 480 250 0 0 {name=l40 lab=lp}
C {lab_pin.sym} 520 280 0 0 {name=l41 lab=ln}
C {lab_pin.sym} 520 250 0 0 {name=l42 lab=ptop}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=CF model=cap_cmim w=47.8e-6 l=47.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 0 {name=l43 lab=lp}
C {lab_pin.sym} 750 280 0 0 {name=l44 lab=ln}
T {fixed tank MIM, differential} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=ML l=0.26u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 1020 280 0 0 {name=l47 lab=y}
C {lab_pin.sym} 1020 250 0 0 {name=l48 lab=vdd}
T {ladder copy, 1/4 of reference} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=MLC l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1230 250 0 0 {name=l50 lab=vtail}
C {lab_pin.sym} 1270 280 0 0 {name=l51 lab=b3}
C {lab_pin.sym} 1270 250 0 0 {name=l52 lab=vdd}
T {ladder cascode} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=RL3 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l53 lab=b3}
C {lab_pin.sym} 1500 280 0 0 {name=l54 lab=b2}
T {about 1 k, 50 mV between taps} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 250 0 0 {name=RL2 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 220 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 1750 280 0 0 {name=l56 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB1 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=b1}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 20 530 0 0 {name=l59 lab=bm}
C {lab_pin.sym} 20 500 0 0 {name=l60 lab=vss}
T {two diodes: taps follow the varactor threshold, not vdd} 30 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MB2 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l61 lab=bm}
C {lab_pin.sym} 230 500 0 0 {name=l62 lab=bm}
C {lab_pin.sym} 270 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CVA1 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l65 lab=lp}
C {lab_pin.sym} 500 530 0 0 {name=l66 lab=ga1}
T {coupling, about 5 x varactor} 530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 500 0 0 {name=RVA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 470 0 0 {name=l67 lab=ga1}
C {lab_pin.sym} 750 530 0 0 {name=l68 lab=b1}
T {about 21 k gate bias} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 500 0 0 {name=MVA1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1020 470 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 980 500 0 0 {name=l70 lab=ga1}
C {lab_pin.sym} 1020 530 0 0 {name=l71 lab=vctrl}
C {lab_pin.sym} 1020 500 0 0 {name=l72 lab=vss}
T {C falls as vctrl rises} 1030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 500 0 0 {name=CVB1 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 470 0 0 {name=l73 lab=ln}
C {lab_pin.sym} 1250 530 0 0 {name=l74 lab=gb1}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RVB1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l75 lab=gb1}
C {lab_pin.sym} 1500 530 0 0 {name=l76 lab=b1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1750 500 0 0 {name=MVB1 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1770 470 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 1730 500 0 0 {name=l78 lab=gb1}
C {lab_pin.sym} 1770 530 0 0 {name=l79 lab=vctrl}
C {lab_pin.sym} 1770 500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CVA2 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l81 lab=lp}
C {lab_pin.sym} 0 780 0 0 {name=l82 lab=ga2}
C {sg13g2_pr/rppd.sym} 250 750 0 0 {name=RVA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 720 0 0 {name=l83 lab=ga2}
C {lab_pin.sym} 250 780 0 0 {name=l84 lab=b2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 750 0 0 {name=MVA2 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 520 720 0 0 {name=l85 lab=vctrl}
C {lab_pin.sym} 480 750 0 0 {name=l86 lab=ga2}
C {lab_pin.sym} 520 780 0 0 {name=l87 lab=vctrl}
C {lab_pin.sym} 520 750 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 750 0 0 {name=CVB2 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l89 lab=ln}
C {lab_pin.sym} 750 780 0 0 {name=l90 lab=gb2}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=RVB2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 720 0 0 {name=l91 lab=gb2}
C {lab_pin.sym} 1000 780 0 0 {name=l92 lab=b2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1250 750 0 0 {name=MVB2 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1270 720 0 0 {name=l93 lab=vctrl}
C {lab_pin.sym} 1230 750 0 0 {name=l94 lab=gb2}
C {lab_pin.sym} 1270 780 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 1270 750 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=CVA3 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l97 lab=lp}
C {lab_pin.sym} 1500 780 0 0 {name=l98 lab=ga3}
C {sg13g2_pr/rppd.sym} 1750 750 0 0 {name=RVA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 720 0 0 {name=l99 lab=ga3}
C {lab_pin.sym} 1750 780 0 0 {name=l100 lab=b3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1000 0 0 {name=MVA3 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=ga3}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=vctrl}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 1000 0 0 {name=CVB3 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 970 0 0 {name=l105 lab=ln}
C {lab_pin.sym} 250 1030 0 0 {name=l106 lab=gb3}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=RVB3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 0 {name=l107 lab=gb3}
C {lab_pin.sym} 500 1030 0 0 {name=l108 lab=b3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 750 1000 0 0 {name=MVB3 l=0.5u w=45u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 770 970 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 730 1000 0 0 {name=l110 lab=gb3}
C {lab_pin.sym} 770 1030 0 0 {name=l111 lab=vctrl}
C {lab_pin.sym} 770 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l113 lab=lp}
C {lab_pin.sym} 1000 1030 0 0 {name=l114 lab=vss}
T {wire load until drawn} 1030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1000 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1250 970 0 0 {name=l115 lab=ln}
C {lab_pin.sym} 1250 1030 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l117 lab=vctrl}
C {lab_pin.sym} 1500 1030 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 1000 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1750 970 0 0 {name=l119 lab=vtail}
C {lab_pin.sym} 1750 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l121 lab=en}
C {lab_pin.sym} 0 1280 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1250 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 250 1220 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 250 1280 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1250 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=l125 lab=vg}
C {lab_pin.sym} 500 1280 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1250 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1220 0 0 {name=l127 lab=x}
C {lab_pin.sym} 750 1280 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1250 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l129 lab=pc}
C {lab_pin.sym} 1000 1280 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 1250 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1250 1220 0 0 {name=l131 lab=ptop}
C {lab_pin.sym} 1250 1280 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l133 lab=y}
C {lab_pin.sym} 1500 1280 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 1250 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1750 1220 0 0 {name=l135 lab=bm}
C {lab_pin.sym} 1750 1280 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l137 lab=b1}
C {lab_pin.sym} 0 1530 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1500 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 1470 0 0 {name=l139 lab=b2}
C {lab_pin.sym} 250 1530 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l141 lab=b3}
C {lab_pin.sym} 500 1530 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1500 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1470 0 0 {name=l143 lab=ga1}
C {lab_pin.sym} 750 1530 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l145 lab=gb1}
C {lab_pin.sym} 1000 1530 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 1500 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1250 1470 0 0 {name=l147 lab=ga2}
C {lab_pin.sym} 1250 1530 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l149 lab=gb2}
C {lab_pin.sym} 1500 1530 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 1500 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1750 1470 0 0 {name=l151 lab=ga3}
C {lab_pin.sym} 1750 1530 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l153 lab=gb3}
C {lab_pin.sym} 0 1780 0 0 {name=l154 lab=vss}
