v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=code2}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=code1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=code0}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=iref}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=out}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=mid}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=vss}
T {reference and cascode bias} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpr l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=prm}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {50 uA, a quarter of a 200 uA unit} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mprc l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=prm}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vcasp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {cascode at the unit density} 350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpx l=0.52u w=28.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=pxm}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {4 % short of Mpr: the untrimmed sink balances near the window top} 650 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpxc l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=pxm}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vcasp}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {as Mprc} 950 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mnrc l=0.26u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=nrm}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vcasn}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {cascode at the unit density} 1250 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mnr l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=nrm}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=nref}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {NMOS reference, a quarter unit} 1550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mvp l=0.52u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vcasp}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=nref}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {25 uA} 1850 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mvpd l=0.52u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=vcasp}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=vcasp}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {5x unit density, source Vds near its overdrive} 2150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mvn l=0.52u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=vcasn}
C {lab_pin.sym} 20 220 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {25 uA} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mvnd l=0.52u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=vcasn}
C {lab_pin.sym} 320 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=vcasn}
C {lab_pin.sym} 320 250 0 0 {name=l40 lab=vss}
T {5x unit density} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Cva model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l41 lab=vcasn}
C {lab_pin.sym} 600 280 0 0 {name=l42 lab=vss}
T {4 pF: the shared cascodes kick vcasn while out is railed} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=Cvb model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l43 lab=vcasp}
C {lab_pin.sym} 900 280 0 0 {name=l44 lab=vdd}
T {4 pF, as Cva} 950 180 0 0 0.2 0.2 {}
T {code switches: a unit gate goes to its reference or to the rail} 0 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=Mci0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 0 {name=l45 lab=codeb0}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l47 lab=code0}
C {lab_pin.sym} 20 550 0 0 {name=l48 lab=vdd}
T {static inverter} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=Mci0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l49 lab=codeb0}
C {lab_pin.sym} 320 580 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l51 lab=code0}
C {lab_pin.sym} 320 550 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=Mtp0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l53 lab=gp0}
C {lab_pin.sym} 620 580 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 580 550 0 0 {name=l55 lab=code0}
C {lab_pin.sym} 620 550 0 0 {name=l56 lab=vss}
T {transmission gate, static} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 550 0 0 {name=Mtp0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 580 0 0 {name=l57 lab=gp0}
C {lab_pin.sym} 920 520 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 880 550 0 0 {name=l59 lab=codeb0}
C {lab_pin.sym} 920 550 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=Moff0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 580 0 0 {name=l61 lab=gp0}
C {lab_pin.sym} 1220 520 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1180 550 0 0 {name=l63 lab=code0}
C {lab_pin.sym} 1220 550 0 0 {name=l64 lab=vdd}
T {unit off} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 550 0 0 {name=Mtn0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 0 {name=l65 lab=gn0}
C {lab_pin.sym} 1520 580 0 0 {name=l66 lab=nref}
C {lab_pin.sym} 1480 550 0 0 {name=l67 lab=code0}
C {lab_pin.sym} 1520 550 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 550 0 0 {name=Mtn0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 580 0 0 {name=l69 lab=gn0}
C {lab_pin.sym} 1820 520 0 0 {name=l70 lab=nref}
C {lab_pin.sym} 1780 550 0 0 {name=l71 lab=codeb0}
C {lab_pin.sym} 1820 550 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=Moff0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 520 0 0 {name=l73 lab=gn0}
C {lab_pin.sym} 2120 580 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2080 550 0 0 {name=l75 lab=codeb0}
C {lab_pin.sym} 2120 550 0 0 {name=l76 lab=vss}
T {unit off} 2150 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mci1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l77 lab=codeb1}
C {lab_pin.sym} 20 770 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l79 lab=code1}
C {lab_pin.sym} 20 800 0 0 {name=l80 lab=vdd}
T {static inverter} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mci1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l81 lab=codeb1}
C {lab_pin.sym} 320 830 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l83 lab=code1}
C {lab_pin.sym} 320 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mtp1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l85 lab=gp1}
C {lab_pin.sym} 620 830 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 580 800 0 0 {name=l87 lab=code1}
C {lab_pin.sym} 620 800 0 0 {name=l88 lab=vss}
T {transmission gate, static} 650 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mtp1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l89 lab=gp1}
C {lab_pin.sym} 920 770 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 880 800 0 0 {name=l91 lab=codeb1}
C {lab_pin.sym} 920 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Moff1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l93 lab=gp1}
C {lab_pin.sym} 1220 770 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l95 lab=code1}
C {lab_pin.sym} 1220 800 0 0 {name=l96 lab=vdd}
T {unit off} 1250 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mtn1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l97 lab=gn1}
C {lab_pin.sym} 1520 830 0 0 {name=l98 lab=nref}
C {lab_pin.sym} 1480 800 0 0 {name=l99 lab=code1}
C {lab_pin.sym} 1520 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=Mtn1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l101 lab=gn1}
C {lab_pin.sym} 1820 770 0 0 {name=l102 lab=nref}
C {lab_pin.sym} 1780 800 0 0 {name=l103 lab=codeb1}
C {lab_pin.sym} 1820 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Moff1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l105 lab=gn1}
C {lab_pin.sym} 2120 830 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l107 lab=codeb1}
C {lab_pin.sym} 2120 800 0 0 {name=l108 lab=vss}
T {unit off} 2150 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mci2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 0 {name=l109 lab=codeb2}
C {lab_pin.sym} 20 1020 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l111 lab=code2}
C {lab_pin.sym} 20 1050 0 0 {name=l112 lab=vdd}
T {static inverter} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=Mci2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=l113 lab=codeb2}
C {lab_pin.sym} 320 1080 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 280 1050 0 0 {name=l115 lab=code2}
C {lab_pin.sym} 320 1050 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=Mtp2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l117 lab=gp2}
C {lab_pin.sym} 620 1080 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 580 1050 0 0 {name=l119 lab=code2}
C {lab_pin.sym} 620 1050 0 0 {name=l120 lab=vss}
T {transmission gate, static} 650 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1050 0 0 {name=Mtp2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1080 0 0 {name=l121 lab=gp2}
C {lab_pin.sym} 920 1020 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 880 1050 0 0 {name=l123 lab=codeb2}
C {lab_pin.sym} 920 1050 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1050 0 0 {name=Moff2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1080 0 0 {name=l125 lab=gp2}
C {lab_pin.sym} 1220 1020 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1180 1050 0 0 {name=l127 lab=code2}
C {lab_pin.sym} 1220 1050 0 0 {name=l128 lab=vdd}
T {unit off} 1250 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=Mtn2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l129 lab=gn2}
C {lab_pin.sym} 1520 1080 0 0 {name=l130 lab=nref}
C {lab_pin.sym} 1480 1050 0 0 {name=l131 lab=code2}
C {lab_pin.sym} 1520 1050 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1050 0 0 {name=Mtn2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1080 0 0 {name=l133 lab=gn2}
C {lab_pin.sym} 1820 1020 0 0 {name=l134 lab=nref}
C {lab_pin.sym} 1780 1050 0 0 {name=l135 lab=codeb2}
C {lab_pin.sym} 1820 1050 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1050 0 0 {name=Moff2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1020 0 0 {name=l137 lab=gn2}
C {lab_pin.sym} 2120 1080 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2080 1050 0 0 {name=l139 lab=codeb2}
C {lab_pin.sym} 2120 1050 0 0 {name=l140 lab=vss}
T {unit off} 2150 980 0 0 0.2 0.2 {}
T {eight 200 uA units a side, unit 0 always on} 0 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mpu0 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l141 lab=psum}
C {lab_pin.sym} 20 1570 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l143 lab=iref}
C {lab_pin.sym} 20 1600 0 0 {name=l144 lab=vdd}
T {200 uA at the reference density} 50 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=Mnu0 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l145 lab=nsum}
C {lab_pin.sym} 320 1630 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l147 lab=nref}
C {lab_pin.sym} 320 1600 0 0 {name=l148 lab=vss}
T {200 uA at the reference density} 350 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=Mpu1 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l149 lab=psum}
C {lab_pin.sym} 620 1570 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l151 lab=gp0}
C {lab_pin.sym} 620 1600 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mnu1 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l153 lab=nsum}
C {lab_pin.sym} 920 1630 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 880 1600 0 0 {name=l155 lab=gn0}
C {lab_pin.sym} 920 1600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=Mpu2 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l157 lab=psum}
C {lab_pin.sym} 1220 1570 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l159 lab=gp1}
C {lab_pin.sym} 1220 1600 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=Mnu2 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l161 lab=nsum}
C {lab_pin.sym} 1520 1630 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l163 lab=gn1}
C {lab_pin.sym} 1520 1600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=Mpu3 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l165 lab=psum}
C {lab_pin.sym} 1820 1570 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l167 lab=gp1}
C {lab_pin.sym} 1820 1600 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=Mnu3 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l169 lab=nsum}
C {lab_pin.sym} 2120 1630 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2080 1600 0 0 {name=l171 lab=gn1}
C {lab_pin.sym} 2120 1600 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=Mpu4 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 0 {name=l173 lab=psum}
C {lab_pin.sym} 20 1820 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} -20 1850 0 0 {name=l175 lab=gp2}
C {lab_pin.sym} 20 1850 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=Mnu4 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l177 lab=nsum}
C {lab_pin.sym} 320 1880 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 280 1850 0 0 {name=l179 lab=gn2}
C {lab_pin.sym} 320 1850 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1850 0 0 {name=Mpu5 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1880 0 0 {name=l181 lab=psum}
C {lab_pin.sym} 620 1820 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 580 1850 0 0 {name=l183 lab=gp2}
C {lab_pin.sym} 620 1850 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=Mnu5 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 0 {name=l185 lab=nsum}
C {lab_pin.sym} 920 1880 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 880 1850 0 0 {name=l187 lab=gn2}
C {lab_pin.sym} 920 1850 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1850 0 0 {name=Mpu6 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1880 0 0 {name=l189 lab=psum}
C {lab_pin.sym} 1220 1820 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1180 1850 0 0 {name=l191 lab=gp2}
C {lab_pin.sym} 1220 1850 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1850 0 0 {name=Mnu6 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1820 0 0 {name=l193 lab=nsum}
C {lab_pin.sym} 1520 1880 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1480 1850 0 0 {name=l195 lab=gn2}
C {lab_pin.sym} 1520 1850 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1850 0 0 {name=Mpu7 l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1880 0 0 {name=l197 lab=psum}
C {lab_pin.sym} 1820 1820 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1780 1850 0 0 {name=l199 lab=gp2}
C {lab_pin.sym} 1820 1850 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1850 0 0 {name=Mnu7 l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1820 0 0 {name=l201 lab=nsum}
C {lab_pin.sym} 2120 1880 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 2080 1850 0 0 {name=l203 lab=gn2}
C {lab_pin.sym} 2120 1850 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mpc0 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l205 lab=pcas}
C {lab_pin.sym} 20 2070 0 0 {name=l206 lab=psum}
C {lab_pin.sym} -20 2100 0 0 {name=l207 lab=vcasp}
C {lab_pin.sym} 20 2100 0 0 {name=l208 lab=vdd}
T {four shared cascodes: 200 uA each at code 3} 50 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=Mnc0 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l209 lab=ncas}
C {lab_pin.sym} 320 2130 0 0 {name=l210 lab=nsum}
C {lab_pin.sym} 280 2100 0 0 {name=l211 lab=vcasn}
C {lab_pin.sym} 320 2100 0 0 {name=l212 lab=vss}
T {as the source side} 350 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=Mpc1 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l213 lab=pcas}
C {lab_pin.sym} 620 2070 0 0 {name=l214 lab=psum}
C {lab_pin.sym} 580 2100 0 0 {name=l215 lab=vcasp}
C {lab_pin.sym} 620 2100 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=Mnc1 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l217 lab=ncas}
C {lab_pin.sym} 920 2130 0 0 {name=l218 lab=nsum}
C {lab_pin.sym} 880 2100 0 0 {name=l219 lab=vcasn}
C {lab_pin.sym} 920 2100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Mpc2 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l221 lab=pcas}
C {lab_pin.sym} 1220 2070 0 0 {name=l222 lab=psum}
C {lab_pin.sym} 1180 2100 0 0 {name=l223 lab=vcasp}
C {lab_pin.sym} 1220 2100 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=Mnc2 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l225 lab=ncas}
C {lab_pin.sym} 1520 2130 0 0 {name=l226 lab=nsum}
C {lab_pin.sym} 1480 2100 0 0 {name=l227 lab=vcasn}
C {lab_pin.sym} 1520 2100 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=Mpc3 l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l229 lab=pcas}
C {lab_pin.sym} 1820 2070 0 0 {name=l230 lab=psum}
C {lab_pin.sym} 1780 2100 0 0 {name=l231 lab=vcasp}
C {lab_pin.sym} 1820 2100 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=Mnc3 l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l233 lab=ncas}
C {lab_pin.sym} 2120 2130 0 0 {name=l234 lab=nsum}
C {lab_pin.sym} 2080 2100 0 0 {name=l235 lab=vcasn}
C {lab_pin.sym} 2120 2100 0 0 {name=l236 lab=vss}
T {steering switches} 0 2550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2650 0 0 {name=Mso l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2680 0 0 {name=l237 lab=out}
C {lab_pin.sym} 20 2620 0 0 {name=l238 lab=pcas}
C {lab_pin.sym} -20 2650 0 0 {name=l239 lab=upb}
C {lab_pin.sym} 20 2650 0 0 {name=l240 lab=vdd}
T {34 mV at 800 uA; wider injects more charge into out} 50 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2650 0 0 {name=Msd l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2680 0 0 {name=l241 lab=dummy}
C {lab_pin.sym} 320 2620 0 0 {name=l242 lab=pcas}
C {lab_pin.sym} 280 2650 0 0 {name=l243 lab=up}
C {lab_pin.sym} 320 2650 0 0 {name=l244 lab=vdd}
T {as Mso} 350 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2650 0 0 {name=Mno l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2620 0 0 {name=l245 lab=out}
C {lab_pin.sym} 620 2680 0 0 {name=l246 lab=ncas}
C {lab_pin.sym} 580 2650 0 0 {name=l247 lab=dn}
C {lab_pin.sym} 620 2650 0 0 {name=l248 lab=vss}
T {as the source side} 650 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2650 0 0 {name=Mnd l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2620 0 0 {name=l249 lab=dummy}
C {lab_pin.sym} 920 2680 0 0 {name=l250 lab=ncas}
C {lab_pin.sym} 880 2650 0 0 {name=l251 lab=dnb}
C {lab_pin.sym} 920 2650 0 0 {name=l252 lab=vss}
T {as Mno} 950 2580 0 0 0.2 0.2 {}
T {dummy follower: NMOS-input and PMOS-input halves} 0 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2950 0 0 {name=Mat l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 0 {name=l253 lab=atn}
C {lab_pin.sym} 20 2980 0 0 {name=l254 lab=vss}
C {lab_pin.sym} -20 2950 0 0 {name=l255 lab=natg}
C {lab_pin.sym} 20 2950 0 0 {name=l256 lab=vss}
T {200 uA: carries the steered difference within a few mV} 50 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2950 0 0 {name=Rfa w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2920 0 0 {name=l257 lab=natg}
C {lab_pin.sym} 300 2980 0 0 {name=l258 lab=nref}
T {49 k with Cfa: a railed out must not kick nref through Mat} 350 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2950 0 0 {name=Cfa model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2920 0 0 {name=l259 lab=natg}
C {lab_pin.sym} 600 2980 0 0 {name=l260 lab=vss}
T {1 pF} 650 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2950 0 0 {name=Ma1 l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2920 0 0 {name=l261 lab=ana}
C {lab_pin.sym} 920 2980 0 0 {name=l262 lab=atn}
C {lab_pin.sym} 880 2950 0 0 {name=l263 lab=out}
C {lab_pin.sym} 920 2950 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2950 0 0 {name=Ma2 l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2920 0 0 {name=l265 lab=dummy}
C {lab_pin.sym} 1220 2980 0 0 {name=l266 lab=atn}
C {lab_pin.sym} 1180 2950 0 0 {name=l267 lab=dummy}
C {lab_pin.sym} 1220 2950 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2950 0 0 {name=Ma3 l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2980 0 0 {name=l269 lab=ana}
C {lab_pin.sym} 1520 2920 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1480 2950 0 0 {name=l271 lab=ana}
C {lab_pin.sym} 1520 2950 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2950 0 0 {name=Ma4 l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2980 0 0 {name=l273 lab=dummy}
C {lab_pin.sym} 1820 2920 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1780 2950 0 0 {name=l275 lab=ana}
C {lab_pin.sym} 1820 2950 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2950 0 0 {name=Mbt l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2980 0 0 {name=l277 lab=atp}
C {lab_pin.sym} 2120 2920 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 2080 2950 0 0 {name=l279 lab=patg}
C {lab_pin.sym} 2120 2950 0 0 {name=l280 lab=vdd}
T {200 uA, as Mat} 2150 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=Rfb w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l281 lab=patg}
C {lab_pin.sym} 0 3230 0 0 {name=l282 lab=iref}
T {as Rfa, for iref} 50 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3200 0 0 {name=Cfb model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l283 lab=patg}
C {lab_pin.sym} 300 3230 0 0 {name=l284 lab=vdd}
T {1 pF} 350 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=Mb1 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 0 {name=l285 lab=anb}
C {lab_pin.sym} 620 3170 0 0 {name=l286 lab=atp}
C {lab_pin.sym} 580 3200 0 0 {name=l287 lab=out}
C {lab_pin.sym} 620 3200 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=Mb2 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3230 0 0 {name=l289 lab=dummy}
C {lab_pin.sym} 920 3170 0 0 {name=l290 lab=atp}
C {lab_pin.sym} 880 3200 0 0 {name=l291 lab=dummy}
C {lab_pin.sym} 920 3200 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=Mb3 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l293 lab=anb}
C {lab_pin.sym} 1220 3230 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l295 lab=anb}
C {lab_pin.sym} 1220 3200 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=Mb4 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l297 lab=dummy}
C {lab_pin.sym} 1520 3230 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1480 3200 0 0 {name=l299 lab=anb}
C {lab_pin.sym} 1520 3200 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 3200 0 0 {name=Cd model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3170 0 0 {name=l301 lab=dummy}
C {lab_pin.sym} 1800 3230 0 0 {name=l302 lab=vss}
T {1 pF holds dummy through the switch edges} 1850 3130 0 0 0.2 0.2 {}
T {replica: a quarter unit a side with its switches on} 0 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=Mrs l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=l303 lab=rps}
C {lab_pin.sym} 20 3470 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} -20 3500 0 0 {name=l305 lab=iref}
C {lab_pin.sym} 20 3500 0 0 {name=l306 lab=vdd}
T {quarter source unit, 50 uA} 50 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3500 0 0 {name=Mrsc l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3530 0 0 {name=l307 lab=rpc}
C {lab_pin.sym} 320 3470 0 0 {name=l308 lab=rps}
C {lab_pin.sym} 280 3500 0 0 {name=l309 lab=vcasp}
C {lab_pin.sym} 320 3500 0 0 {name=l310 lab=vdd}
T {quarter cascode} 350 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3500 0 0 {name=Mrss l=0.13u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3530 0 0 {name=l311 lab=rep}
C {lab_pin.sym} 620 3470 0 0 {name=l312 lab=rpc}
C {lab_pin.sym} 580 3500 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 620 3500 0 0 {name=l314 lab=vdd}
T {Mso at the same density} 650 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3500 0 0 {name=Mrks l=0.13u w=3.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3470 0 0 {name=l315 lab=rep}
C {lab_pin.sym} 920 3530 0 0 {name=l316 lab=rnc}
C {lab_pin.sym} 880 3500 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 920 3500 0 0 {name=l318 lab=vss}
T {Mno at the same density} 950 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3500 0 0 {name=Mrkc l=0.26u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3470 0 0 {name=l319 lab=rnc}
C {lab_pin.sym} 1220 3530 0 0 {name=l320 lab=rns}
C {lab_pin.sym} 1180 3500 0 0 {name=l321 lab=vcasn}
C {lab_pin.sym} 1220 3500 0 0 {name=l322 lab=vss}
T {quarter cascode} 1250 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3500 0 0 {name=Mrk l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3470 0 0 {name=l323 lab=rns}
C {lab_pin.sym} 1520 3530 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 1480 3500 0 0 {name=l325 lab=nref}
C {lab_pin.sym} 1520 3500 0 0 {name=l326 lab=vss}
T {quarter sink unit} 1550 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3500 0 0 {name=Mro l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3530 0 0 {name=l327 lab=rps}
C {lab_pin.sym} 1820 3470 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 1780 3500 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1820 3500 0 0 {name=l330 lab=vdd}
T {the four units off at code 3, scaled: their leakage at 125 C is part of the main current} 1850 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3500 0 0 {name=Mrko l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 0 {name=l331 lab=rns}
C {lab_pin.sym} 2120 3530 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 2080 3500 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 2120 3500 0 0 {name=l334 lab=vss}
T {as Mro} 2150 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3750 0 0 {name=Crep model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3720 0 0 {name=l335 lab=rep}
C {lab_pin.sym} 0 3780 0 0 {name=l336 lab=vss}
T {0.38 pF: the trim follows mid during acquisition yet rides out the bias kicks} 50 3680 0 0 0.2 0.2 {}
T {trim amplifier: rep against mid, output clamped by the tails} 0 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4050 0 0 {name=Mtp l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4080 0 0 {name=l337 lab=tpt}
C {lab_pin.sym} 20 4020 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} -20 4050 0 0 {name=l339 lab=iref}
C {lab_pin.sym} 20 4050 0 0 {name=l340 lab=vdd}
T {1 uA tail: the PMOS half trims at most 2 %} 50 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4050 0 0 {name=Mpa l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4080 0 0 {name=l341 lab=nref}
C {lab_pin.sym} 320 4020 0 0 {name=l342 lab=tpt}
C {lab_pin.sym} 280 4050 0 0 {name=l343 lab=mid}
C {lab_pin.sym} 320 4050 0 0 {name=l344 lab=vdd}
T {weak inversion, most gm for the tail} 350 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4050 0 0 {name=Mpb l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4080 0 0 {name=l345 lab=tdn}
C {lab_pin.sym} 620 4020 0 0 {name=l346 lab=tpt}
C {lab_pin.sym} 580 4050 0 0 {name=l347 lab=rep}
C {lab_pin.sym} 620 4050 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4050 0 0 {name=Mtn l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4020 0 0 {name=l349 lab=tnt}
C {lab_pin.sym} 920 4080 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 880 4050 0 0 {name=l351 lab=nref}
C {lab_pin.sym} 920 4050 0 0 {name=l352 lab=vss}
T {NMOS tail, about 2 uA} 950 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4050 0 0 {name=Mnc l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4020 0 0 {name=l353 lab=tup}
C {lab_pin.sym} 1220 4080 0 0 {name=l354 lab=tnt}
C {lab_pin.sym} 1180 4050 0 0 {name=l355 lab=rep}
C {lab_pin.sym} 1220 4050 0 0 {name=l356 lab=vss}
T {weak inversion} 1250 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4050 0 0 {name=Mnd2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4020 0 0 {name=l357 lab=tdp}
C {lab_pin.sym} 1520 4080 0 0 {name=l358 lab=tnt}
C {lab_pin.sym} 1480 4050 0 0 {name=l359 lab=mid}
C {lab_pin.sym} 1520 4050 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4050 0 0 {name=Mup1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4080 0 0 {name=l361 lab=tup}
C {lab_pin.sym} 1820 4020 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 1780 4050 0 0 {name=l363 lab=tup}
C {lab_pin.sym} 1820 4050 0 0 {name=l364 lab=vdd}
T {long: Vds differs across the mirror} 1850 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4050 0 0 {name=Mup2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4080 0 0 {name=l365 lab=nref}
C {lab_pin.sym} 2120 4020 0 0 {name=l366 lab=vdd}
C {lab_pin.sym} 2080 4050 0 0 {name=l367 lab=tup}
C {lab_pin.sym} 2120 4050 0 0 {name=l368 lab=vdd}
T {adds to the sink reference} 2150 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=Mdp1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l369 lab=tdp}
C {lab_pin.sym} 20 4270 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} -20 4300 0 0 {name=l371 lab=tdp}
C {lab_pin.sym} 20 4300 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4300 0 0 {name=Mdp2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4330 0 0 {name=l373 lab=tdn}
C {lab_pin.sym} 320 4270 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 280 4300 0 0 {name=l375 lab=tdp}
C {lab_pin.sym} 320 4300 0 0 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4300 0 0 {name=Mdn1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4270 0 0 {name=l377 lab=tdn}
C {lab_pin.sym} 620 4330 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 580 4300 0 0 {name=l379 lab=tdn}
C {lab_pin.sym} 620 4300 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4300 0 0 {name=Mdn2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l381 lab=nref}
C {lab_pin.sym} 920 4330 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 880 4300 0 0 {name=l383 lab=tdn}
C {lab_pin.sym} 920 4300 0 0 {name=l384 lab=vss}
T {takes from the sink reference} 950 4230 0 0 0.2 0.2 {}
T {estimated wire loads, removed once drawn} 0 4500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 4600 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4570 0 0 {name=l385 lab=natg}
C {lab_pin.sym} 0 4630 0 0 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4600 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 4570 0 0 {name=l387 lab=patg}
C {lab_pin.sym} 300 4630 0 0 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4600 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 4570 0 0 {name=l389 lab=prm}
C {lab_pin.sym} 600 4630 0 0 {name=l390 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 4600 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 4570 0 0 {name=l391 lab=pxm}
C {lab_pin.sym} 900 4630 0 0 {name=l392 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4600 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 4570 0 0 {name=l393 lab=nrm}
C {lab_pin.sym} 1200 4630 0 0 {name=l394 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 4600 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4570 0 0 {name=l395 lab=nref}
C {lab_pin.sym} 1500 4630 0 0 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 4600 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 4570 0 0 {name=l397 lab=vcasp}
C {lab_pin.sym} 1800 4630 0 0 {name=l398 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4600 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 4570 0 0 {name=l399 lab=vcasn}
C {lab_pin.sym} 2100 4630 0 0 {name=l400 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4850 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4820 0 0 {name=l401 lab=codeb0}
C {lab_pin.sym} 0 4880 0 0 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4850 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 4820 0 0 {name=l403 lab=codeb1}
C {lab_pin.sym} 300 4880 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4850 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 4820 0 0 {name=l405 lab=codeb2}
C {lab_pin.sym} 600 4880 0 0 {name=l406 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 4850 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 4820 0 0 {name=l407 lab=gp0}
C {lab_pin.sym} 900 4880 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4850 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 4820 0 0 {name=l409 lab=gp1}
C {lab_pin.sym} 1200 4880 0 0 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 4850 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 4820 0 0 {name=l411 lab=gp2}
C {lab_pin.sym} 1500 4880 0 0 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 4850 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 4820 0 0 {name=l413 lab=gn0}
C {lab_pin.sym} 1800 4880 0 0 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 4850 0 0 {name=Cw16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 4820 0 0 {name=l415 lab=gn1}
C {lab_pin.sym} 2100 4880 0 0 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5100 0 0 {name=Cw17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5070 0 0 {name=l417 lab=gn2}
C {lab_pin.sym} 0 5130 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 5100 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 5070 0 0 {name=l419 lab=psum}
C {lab_pin.sym} 300 5130 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5100 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 5070 0 0 {name=l421 lab=nsum}
C {lab_pin.sym} 600 5130 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 5100 0 0 {name=Cw20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 5070 0 0 {name=l423 lab=pcas}
C {lab_pin.sym} 900 5130 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5100 0 0 {name=Cw21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 5070 0 0 {name=l425 lab=ncas}
C {lab_pin.sym} 1200 5130 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 5100 0 0 {name=Cw22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 5070 0 0 {name=l427 lab=atn}
C {lab_pin.sym} 1500 5130 0 0 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 5100 0 0 {name=Cw23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 5070 0 0 {name=l429 lab=ana}
C {lab_pin.sym} 1800 5130 0 0 {name=l430 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 5100 0 0 {name=Cw24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 5070 0 0 {name=l431 lab=atp}
C {lab_pin.sym} 2100 5130 0 0 {name=l432 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5350 0 0 {name=Cw25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5320 0 0 {name=l433 lab=anb}
C {lab_pin.sym} 0 5380 0 0 {name=l434 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 5350 0 0 {name=Cw26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 5320 0 0 {name=l435 lab=dummy}
C {lab_pin.sym} 300 5380 0 0 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5350 0 0 {name=Cw27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 5320 0 0 {name=l437 lab=rps}
C {lab_pin.sym} 600 5380 0 0 {name=l438 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 5350 0 0 {name=Cw28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 5320 0 0 {name=l439 lab=rpc}
C {lab_pin.sym} 900 5380 0 0 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5350 0 0 {name=Cw29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 5320 0 0 {name=l441 lab=rep}
C {lab_pin.sym} 1200 5380 0 0 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 5350 0 0 {name=Cw30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 5320 0 0 {name=l443 lab=rnc}
C {lab_pin.sym} 1500 5380 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 5350 0 0 {name=Cw31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 5320 0 0 {name=l445 lab=rns}
C {lab_pin.sym} 1800 5380 0 0 {name=l446 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 5350 0 0 {name=Cw32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 5320 0 0 {name=l447 lab=tpt}
C {lab_pin.sym} 2100 5380 0 0 {name=l448 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5600 0 0 {name=Cw33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5570 0 0 {name=l449 lab=tnt}
C {lab_pin.sym} 0 5630 0 0 {name=l450 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 5600 0 0 {name=Cw34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 5570 0 0 {name=l451 lab=tup}
C {lab_pin.sym} 300 5630 0 0 {name=l452 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5600 0 0 {name=Cw35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 5570 0 0 {name=l453 lab=tdp}
C {lab_pin.sym} 600 5630 0 0 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 5600 0 0 {name=Cw36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 5570 0 0 {name=l455 lab=tdn}
C {lab_pin.sym} 900 5630 0 0 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5600 0 0 {name=Cw37 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 5570 0 0 {name=l457 lab=up}
C {lab_pin.sym} 1200 5630 0 0 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 5600 0 0 {name=Cw38 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 5570 0 0 {name=l459 lab=upb}
C {lab_pin.sym} 1500 5630 0 0 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 5600 0 0 {name=Cw39 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 5570 0 0 {name=l461 lab=dn}
C {lab_pin.sym} 1800 5630 0 0 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 5600 0 0 {name=Cw40 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 5570 0 0 {name=l463 lab=dnb}
C {lab_pin.sym} 2100 5630 0 0 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5850 0 0 {name=Cw41 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 5820 0 0 {name=l465 lab=code2}
C {lab_pin.sym} 0 5880 0 0 {name=l466 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 5850 0 0 {name=Cw42 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 5820 0 0 {name=l467 lab=code1}
C {lab_pin.sym} 300 5880 0 0 {name=l468 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5850 0 0 {name=Cw43 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 5820 0 0 {name=l469 lab=code0}
C {lab_pin.sym} 600 5880 0 0 {name=l470 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 5850 0 0 {name=Cw44 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 5820 0 0 {name=l471 lab=iref}
C {lab_pin.sym} 900 5880 0 0 {name=l472 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5850 0 0 {name=Cw45 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 5820 0 0 {name=l473 lab=out}
C {lab_pin.sym} 1200 5880 0 0 {name=l474 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 5850 0 0 {name=Cw46 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 5820 0 0 {name=l475 lab=mid}
C {lab_pin.sym} 1500 5880 0 0 {name=l476 lab=vss}
