v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=idiv}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=idiv}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=idiv}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {diode for the 50 uA sink} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=idiv}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=pm}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {50 uA to the tail reference} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=pm}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {enable switch} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {tail reference} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=idiv}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=pc}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {25 uA} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=pc}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=cmb}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l37 lab=cmb}
C {lab_pin.sym} 200 230 0 0 {name=l38 lab=cmr}
T {25 uA x 12 k lifts the pair gates to about 0.8 V} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=cmr}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=cmr}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=cmr}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l48 lab=idiv}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=pq}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=vdd}
T {25 uA} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=pq}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=qb}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vss}
T {pre-driver NMOS gate bias} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1380 200 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vdd}
T {pre-driver PMOS gate bias, sets the duty cycle} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=vss}
T {25 uA} 230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l71 lab=inp}
C {lab_pin.sym} 400 430 0 0 {name=l72 lab=gp}
T {in series with the pair gate, keeps the tank load under 15 fF} 430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l73 lab=inn}
C {lab_pin.sym} 600 430 0 0 {name=l74 lab=gn}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l75 lab=gp}
C {lab_pin.sym} 800 430 0 0 {name=l76 lab=cmb}
T {10 k: corner far below 2 GHz} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l77 lab=gn}
C {lab_pin.sym} 1000 430 0 0 {name=l78 lab=cmb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l79 lab=o1n}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=gp}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=vss}
T {stage 1 pair} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l83 lab=o1p}
C {lab_pin.sym} 1380 400 0 0 {name=l84 lab=gn}
C {lab_pin.sym} 1420 430 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 1420 400 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M14 l=0.5u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l90 lab=vss}
T {0.28 mA tail} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R4 w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 200 630 0 0 {name=l92 lab=o1n}
T {1.5 k} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R5 w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 400 630 0 0 {name=l94 lab=o1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l95 lab=o2n}
C {lab_pin.sym} 580 600 0 0 {name=l96 lab=o1p}
C {lab_pin.sym} 620 630 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 620 600 0 0 {name=l98 lab=vss}
T {stage 2 pair} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l99 lab=o2p}
C {lab_pin.sym} 780 600 0 0 {name=l100 lab=o1n}
C {lab_pin.sym} 820 630 0 0 {name=l101 lab=s2}
C {lab_pin.sym} 820 600 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M17 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l103 lab=s2}
C {lab_pin.sym} 980 600 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 1020 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l106 lab=vss}
T {0.45 mA tail} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R6 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l108 lab=o2n}
T {1 k} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R7 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1400 630 0 0 {name=l110 lab=o2p}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l111 lab=o2p}
C {lab_pin.sym} 0 830 0 0 {name=l112 lab=fin}
T {separate coupling for each pre-driver gate} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l113 lab=o2p}
C {lab_pin.sym} 200 830 0 0 {name=l114 lab=fip}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R8 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l115 lab=fin}
C {lab_pin.sym} 400 830 0 0 {name=l116 lab=qb}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R9 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l117 lab=fip}
C {lab_pin.sym} 600 830 0 0 {name=l118 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l119 lab=mid}
C {lab_pin.sym} 780 800 0 0 {name=l120 lab=fin}
C {lab_pin.sym} 820 830 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l122 lab=vss}
T {gate drive from ground and from vdd, so the slew current does not follow the supply} 830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M19 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l124 lab=fip}
C {lab_pin.sym} 1020 830 0 0 {name=l125 lab=mid}
C {lab_pin.sym} 1020 800 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M22 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l127 lab=out}
C {lab_pin.sym} 1180 800 0 0 {name=l128 lab=mid}
C {lab_pin.sym} 1220 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l130 lab=vss}
T {final inverter for the counter input} 1230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M23 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l132 lab=mid}
C {lab_pin.sym} 1420 830 0 0 {name=l133 lab=out}
C {lab_pin.sym} 1420 800 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l135 lab=gp}
C {lab_pin.sym} 0 1030 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l137 lab=gn}
C {lab_pin.sym} 200 1030 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l139 lab=o1n}
C {lab_pin.sym} 400 1030 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l141 lab=o1p}
C {lab_pin.sym} 600 1030 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l143 lab=o2n}
C {lab_pin.sym} 800 1030 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l145 lab=o2p}
C {lab_pin.sym} 1000 1030 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l147 lab=mid}
C {lab_pin.sym} 1200 1030 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l149 lab=nb}
C {lab_pin.sym} 1400 1030 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l151 lab=cmb}
C {lab_pin.sym} 0 1230 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l153 lab=cmr}
C {lab_pin.sym} 200 1230 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l155 lab=pm}
C {lab_pin.sym} 400 1230 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l157 lab=pc}
C {lab_pin.sym} 600 1230 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l159 lab=pq}
C {lab_pin.sym} 800 1230 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 1000 1230 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l163 lab=pb}
C {lab_pin.sym} 1200 1230 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 1400 1230 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l167 lab=fin}
C {lab_pin.sym} 0 1430 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l169 lab=fip}
C {lab_pin.sym} 200 1430 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=C28 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l171 lab=s1}
C {lab_pin.sym} 400 1430 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C29 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l173 lab=s2}
C {lab_pin.sym} 600 1430 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C40 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l175 lab=inp}
C {lab_pin.sym} 800 1430 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C41 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l177 lab=inn}
C {lab_pin.sym} 1000 1430 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C42 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l179 lab=out}
C {lab_pin.sym} 1200 1430 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C43 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l181 lab=idiv}
C {lab_pin.sym} 1400 1430 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C44 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l183 lab=en}
C {lab_pin.sym} 0 1630 0 0 {name=l184 lab=vss}
