v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=code2}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=code1}
C {ipin.sym} -600 -190 0 0 {name=p7 lab=code0}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=iref}
C {iopin.sym} -600 -130 0 0 {name=p9 lab=out}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -70 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpr l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=prm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {50 uA, quarter of a 200 uA unit} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mprc l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vcasp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=prm}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpx l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=pxm}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {50 uA copy into the NMOS reference} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpxc l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vcasp}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=pxm}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mnrc l=0.26u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vcasn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=nrm}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mnr l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=nrm}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {50 uA, quarter of a 200 uA unit} 1550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mvp l=0.52u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vcasp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {25 uA} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mvpd l=0.52u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=vcasp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vcasp}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {5x unit density, source Vds near Vov} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mvn l=0.52u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=vcasn}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
T {25 uA} 2450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Mvnd l=0.52u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 lab=vcasn}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=vcasn}
C {lab_pin.sym} 2720 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=vss}
T {5x unit density} 2750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Mci0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l41 lab=codeb0}
C {lab_pin.sym} 2980 0 0 0 {name=l42 lab=code0}
C {lab_pin.sym} 3020 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mci0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=codeb0}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=code0}
C {lab_pin.sym} 20 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mtp0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=gp0}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=code0}
C {lab_pin.sym} 320 230 0 0 {name=l51 lab=iref}
C {lab_pin.sym} 320 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mtp0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l53 lab=gp0}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=codeb0}
C {lab_pin.sym} 620 170 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Moff0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l57 lab=gp0}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=code0}
C {lab_pin.sym} 920 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mtn0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=gn0}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=code0}
C {lab_pin.sym} 1220 230 0 0 {name=l63 lab=nref}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mtn0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l65 lab=gn0}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=codeb0}
C {lab_pin.sym} 1520 170 0 0 {name=l67 lab=nref}
C {lab_pin.sym} 1520 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Moff0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l69 lab=gn0}
C {lab_pin.sym} 1780 200 0 0 {name=l70 lab=codeb0}
C {lab_pin.sym} 1820 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mci1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l73 lab=codeb1}
C {lab_pin.sym} 2080 200 0 0 {name=l74 lab=code1}
C {lab_pin.sym} 2120 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=Mci1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l77 lab=codeb1}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=code1}
C {lab_pin.sym} 2420 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=Mtp1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l81 lab=gp1}
C {lab_pin.sym} 2680 200 0 0 {name=l82 lab=code1}
C {lab_pin.sym} 2720 230 0 0 {name=l83 lab=iref}
C {lab_pin.sym} 2720 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=Mtp1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l85 lab=gp1}
C {lab_pin.sym} 2980 200 0 0 {name=l86 lab=codeb1}
C {lab_pin.sym} 3020 170 0 0 {name=l87 lab=iref}
C {lab_pin.sym} 3020 200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Moff1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l89 lab=gp1}
C {lab_pin.sym} -20 400 0 0 {name=l90 lab=code1}
C {lab_pin.sym} 20 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mtn1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l93 lab=gn1}
C {lab_pin.sym} 280 400 0 0 {name=l94 lab=code1}
C {lab_pin.sym} 320 430 0 0 {name=l95 lab=nref}
C {lab_pin.sym} 320 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mtn1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l97 lab=gn1}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=codeb1}
C {lab_pin.sym} 620 370 0 0 {name=l99 lab=nref}
C {lab_pin.sym} 620 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Moff1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l101 lab=gn1}
C {lab_pin.sym} 880 400 0 0 {name=l102 lab=codeb1}
C {lab_pin.sym} 920 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mci2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l105 lab=codeb2}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=code2}
C {lab_pin.sym} 1220 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mci2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l109 lab=codeb2}
C {lab_pin.sym} 1480 400 0 0 {name=l110 lab=code2}
C {lab_pin.sym} 1520 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mtp2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l113 lab=gp2}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=code2}
C {lab_pin.sym} 1820 430 0 0 {name=l115 lab=iref}
C {lab_pin.sym} 1820 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=Mtp2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l117 lab=gp2}
C {lab_pin.sym} 2080 400 0 0 {name=l118 lab=codeb2}
C {lab_pin.sym} 2120 370 0 0 {name=l119 lab=iref}
C {lab_pin.sym} 2120 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=Moff2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l121 lab=gp2}
C {lab_pin.sym} 2380 400 0 0 {name=l122 lab=code2}
C {lab_pin.sym} 2420 370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=Mtn2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l125 lab=gn2}
C {lab_pin.sym} 2680 400 0 0 {name=l126 lab=code2}
C {lab_pin.sym} 2720 430 0 0 {name=l127 lab=nref}
C {lab_pin.sym} 2720 400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=Mtn2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l129 lab=gn2}
C {lab_pin.sym} 2980 400 0 0 {name=l130 lab=codeb2}
C {lab_pin.sym} 3020 370 0 0 {name=l131 lab=nref}
C {lab_pin.sym} 3020 400 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Moff2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l133 lab=gn2}
C {lab_pin.sym} -20 600 0 0 {name=l134 lab=codeb2}
C {lab_pin.sym} 20 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mpu0 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l137 lab=psum}
C {lab_pin.sym} 280 600 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 320 570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l140 lab=vdd}
T {200 uA unit, 2x least L for matching and flicker} 350 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mnu0 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l141 lab=nsum}
C {lab_pin.sym} 580 600 0 0 {name=l142 lab=nref}
C {lab_pin.sym} 620 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l144 lab=vss}
T {200 uA unit, 2x least L for matching and flicker} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mpu1 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l145 lab=psum}
C {lab_pin.sym} 880 600 0 0 {name=l146 lab=gp0}
C {lab_pin.sym} 920 570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mnu1 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l149 lab=nsum}
C {lab_pin.sym} 1180 600 0 0 {name=l150 lab=gn0}
C {lab_pin.sym} 1220 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mpu2 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l153 lab=psum}
C {lab_pin.sym} 1480 600 0 0 {name=l154 lab=gp1}
C {lab_pin.sym} 1520 570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mnu2 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l157 lab=nsum}
C {lab_pin.sym} 1780 600 0 0 {name=l158 lab=gn1}
C {lab_pin.sym} 1820 630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mpu3 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l161 lab=psum}
C {lab_pin.sym} 2080 600 0 0 {name=l162 lab=gp1}
C {lab_pin.sym} 2120 570 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Mnu3 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l165 lab=nsum}
C {lab_pin.sym} 2380 600 0 0 {name=l166 lab=gn1}
C {lab_pin.sym} 2420 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=Mpu4 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 630 0 0 {name=l169 lab=psum}
C {lab_pin.sym} 2680 600 0 0 {name=l170 lab=gp2}
C {lab_pin.sym} 2720 570 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2720 600 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Mnu4 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l173 lab=nsum}
C {lab_pin.sym} 2980 600 0 0 {name=l174 lab=gn2}
C {lab_pin.sym} 3020 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mpu5 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l177 lab=psum}
C {lab_pin.sym} -20 800 0 0 {name=l178 lab=gp2}
C {lab_pin.sym} 20 770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mnu5 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l181 lab=nsum}
C {lab_pin.sym} 280 800 0 0 {name=l182 lab=gn2}
C {lab_pin.sym} 320 830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mpu6 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l185 lab=psum}
C {lab_pin.sym} 580 800 0 0 {name=l186 lab=gp2}
C {lab_pin.sym} 620 770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mnu6 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l189 lab=nsum}
C {lab_pin.sym} 880 800 0 0 {name=l190 lab=gn2}
C {lab_pin.sym} 920 830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mpu7 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l193 lab=psum}
C {lab_pin.sym} 1180 800 0 0 {name=l194 lab=gp2}
C {lab_pin.sym} 1220 770 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mnu7 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l197 lab=nsum}
C {lab_pin.sym} 1480 800 0 0 {name=l198 lab=gn2}
C {lab_pin.sym} 1520 830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=Mpc0 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l201 lab=pcas}
C {lab_pin.sym} 1780 800 0 0 {name=l202 lab=vcasp}
C {lab_pin.sym} 1820 770 0 0 {name=l203 lab=psum}
C {lab_pin.sym} 1820 800 0 0 {name=l204 lab=vdd}
T {cascode sized for code 7} 1850 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Mnc0 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l205 lab=ncas}
C {lab_pin.sym} 2080 800 0 0 {name=l206 lab=vcasn}
C {lab_pin.sym} 2120 830 0 0 {name=l207 lab=nsum}
C {lab_pin.sym} 2120 800 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=Mpc1 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l209 lab=pcas}
C {lab_pin.sym} 2380 800 0 0 {name=l210 lab=vcasp}
C {lab_pin.sym} 2420 770 0 0 {name=l211 lab=psum}
C {lab_pin.sym} 2420 800 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=Mnc1 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l213 lab=ncas}
C {lab_pin.sym} 2680 800 0 0 {name=l214 lab=vcasn}
C {lab_pin.sym} 2720 830 0 0 {name=l215 lab=nsum}
C {lab_pin.sym} 2720 800 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=Mpc2 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l217 lab=pcas}
C {lab_pin.sym} 2980 800 0 0 {name=l218 lab=vcasp}
C {lab_pin.sym} 3020 770 0 0 {name=l219 lab=psum}
C {lab_pin.sym} 3020 800 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mnc2 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l221 lab=ncas}
C {lab_pin.sym} -20 1000 0 0 {name=l222 lab=vcasn}
C {lab_pin.sym} 20 1030 0 0 {name=l223 lab=nsum}
C {lab_pin.sym} 20 1000 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mpc3 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l225 lab=pcas}
C {lab_pin.sym} 280 1000 0 0 {name=l226 lab=vcasp}
C {lab_pin.sym} 320 970 0 0 {name=l227 lab=psum}
C {lab_pin.sym} 320 1000 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mnc3 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l229 lab=ncas}
C {lab_pin.sym} 580 1000 0 0 {name=l230 lab=vcasn}
C {lab_pin.sym} 620 1030 0 0 {name=l231 lab=nsum}
C {lab_pin.sym} 620 1000 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mso l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l233 lab=out}
C {lab_pin.sym} 880 1000 0 0 {name=l234 lab=upb}
C {lab_pin.sym} 920 970 0 0 {name=l235 lab=pcas}
C {lab_pin.sym} 920 1000 0 0 {name=l236 lab=vdd}
T {up source to out} 950 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Msd l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 1180 1000 0 0 {name=l238 lab=up}
C {lab_pin.sym} 1220 970 0 0 {name=l239 lab=pcas}
C {lab_pin.sym} 1220 1000 0 0 {name=l240 lab=vdd}
T {up source to dummy} 1250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Mno l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l241 lab=out}
C {lab_pin.sym} 1480 1000 0 0 {name=l242 lab=dn}
C {lab_pin.sym} 1520 1030 0 0 {name=l243 lab=ncas}
C {lab_pin.sym} 1520 1000 0 0 {name=l244 lab=vss}
T {down source from out} 1550 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mnd l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l245 lab=dummy}
C {lab_pin.sym} 1780 1000 0 0 {name=l246 lab=dnb}
C {lab_pin.sym} 1820 1030 0 0 {name=l247 lab=ncas}
C {lab_pin.sym} 1820 1000 0 0 {name=l248 lab=vss}
T {down source from dummy} 1850 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=Mat l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l249 lab=atn}
C {lab_pin.sym} 2080 1000 0 0 {name=l250 lab=nref}
C {lab_pin.sym} 2120 1030 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l252 lab=vss}
T {200 uA tail: the dummy must carry the up-down difference within a few mV} 2150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=Ma1 l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l253 lab=ana}
C {lab_pin.sym} 2380 1000 0 0 {name=l254 lab=out}
C {lab_pin.sym} 2420 1030 0 0 {name=l255 lab=atn}
C {lab_pin.sym} 2420 1000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=Ma2 l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l257 lab=dummy}
C {lab_pin.sym} 2680 1000 0 0 {name=l258 lab=dummy}
C {lab_pin.sym} 2720 1030 0 0 {name=l259 lab=atn}
C {lab_pin.sym} 2720 1000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=Ma3 l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1030 0 0 {name=l261 lab=ana}
C {lab_pin.sym} 2980 1000 0 0 {name=l262 lab=ana}
C {lab_pin.sym} 3020 970 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 3020 1000 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Ma4 l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l265 lab=dummy}
C {lab_pin.sym} -20 1200 0 0 {name=l266 lab=ana}
C {lab_pin.sym} 20 1170 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mbt l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l269 lab=atp}
C {lab_pin.sym} 280 1200 0 0 {name=l270 lab=iref}
C {lab_pin.sym} 320 1170 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l272 lab=vdd}
T {200 uA tail, as the NMOS-input half} 350 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mb1 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l273 lab=anb}
C {lab_pin.sym} 580 1200 0 0 {name=l274 lab=out}
C {lab_pin.sym} 620 1170 0 0 {name=l275 lab=atp}
C {lab_pin.sym} 620 1200 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mb2 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l277 lab=dummy}
C {lab_pin.sym} 880 1200 0 0 {name=l278 lab=dummy}
C {lab_pin.sym} 920 1170 0 0 {name=l279 lab=atp}
C {lab_pin.sym} 920 1200 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mb3 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l281 lab=anb}
C {lab_pin.sym} 1180 1200 0 0 {name=l282 lab=anb}
C {lab_pin.sym} 1220 1230 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mb4 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l285 lab=dummy}
C {lab_pin.sym} 1480 1200 0 0 {name=l286 lab=anb}
C {lab_pin.sym} 1520 1230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=Cd model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l289 lab=dummy}
C {lab_pin.sym} 1800 1230 0 0 {name=l290 lab=vss}
T {1 pF holds dummy through the switch edges} 1850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l291 lab=prm}
C {lab_pin.sym} 2100 1230 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l293 lab=pxm}
C {lab_pin.sym} 2400 1230 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l295 lab=nrm}
C {lab_pin.sym} 2700 1230 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l297 lab=nref}
C {lab_pin.sym} 3000 1230 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l299 lab=vcasp}
C {lab_pin.sym} 0 1430 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l301 lab=vcasn}
C {lab_pin.sym} 300 1430 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l303 lab=codeb0}
C {lab_pin.sym} 600 1430 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l305 lab=gp0}
C {lab_pin.sym} 900 1430 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l307 lab=gn0}
C {lab_pin.sym} 1200 1430 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l309 lab=codeb1}
C {lab_pin.sym} 1500 1430 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l311 lab=gp1}
C {lab_pin.sym} 1800 1430 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l313 lab=gn1}
C {lab_pin.sym} 2100 1430 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=l315 lab=codeb2}
C {lab_pin.sym} 2400 1430 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1400 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=l317 lab=gp2}
C {lab_pin.sym} 2700 1430 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1400 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l319 lab=gn2}
C {lab_pin.sym} 3000 1430 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=Cw16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l321 lab=psum}
C {lab_pin.sym} 0 1630 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=Cw17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l323 lab=nsum}
C {lab_pin.sym} 300 1630 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l325 lab=pcas}
C {lab_pin.sym} 600 1630 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l327 lab=ncas}
C {lab_pin.sym} 900 1630 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=Cw20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l329 lab=atn}
C {lab_pin.sym} 1200 1630 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=Cw21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l331 lab=ana}
C {lab_pin.sym} 1500 1630 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=Cw22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l333 lab=atp}
C {lab_pin.sym} 1800 1630 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=Cw23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l335 lab=anb}
C {lab_pin.sym} 2100 1630 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1600 0 0 {name=Cw24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l337 lab=dummy}
C {lab_pin.sym} 2400 1630 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1600 0 0 {name=Cw25 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=l339 lab=up}
C {lab_pin.sym} 2700 1630 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1600 0 0 {name=Cw26 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l341 lab=upb}
C {lab_pin.sym} 3000 1630 0 0 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cw27 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l343 lab=dn}
C {lab_pin.sym} 0 1830 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=Cw28 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l345 lab=dnb}
C {lab_pin.sym} 300 1830 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=Cw29 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l347 lab=code2}
C {lab_pin.sym} 600 1830 0 0 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=Cw30 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l349 lab=code1}
C {lab_pin.sym} 900 1830 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=Cw31 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l351 lab=code0}
C {lab_pin.sym} 1200 1830 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=Cw32 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l353 lab=iref}
C {lab_pin.sym} 1500 1830 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=Cw33 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l355 lab=out}
C {lab_pin.sym} 1800 1830 0 0 {name=l356 lab=vss}
