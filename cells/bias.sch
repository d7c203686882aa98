v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=iref_cp}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=vtail}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=ibuf}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=idiv}
C {opin.sym} -600 -220 0 0 {name=p6 lab=vmid}
C {iopin.sym} -600 -190 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mei l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Men l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {25 uA diode} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {4x M1 sets gm = 1/Rs} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rs w=2e-6 l=34.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {sets the core current} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Ms1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=st}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {weak pull-up, about 1 uA} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Ms2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l31 lab=st}
C {lab_pin.sym} 2380 0 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 2680 0 0 0 {name=l36 lab=st}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Md1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 2980 0 0 0 {name=l40 lab=en}
C {lab_pin.sym} 3020 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Md2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Md3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l47 lab=st}
C {lab_pin.sym} 280 200 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 320 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mba l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l51 lab=qa}
C {lab_pin.sym} 580 200 0 0 {name=l52 lab=bg}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l54 lab=vdd}
T {three equal sources, about 13 uA} 650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mbb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l55 lab=rb0}
C {lab_pin.sym} 880 200 0 0 {name=l56 lab=bg}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mbc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=nr}
C {lab_pin.sym} 1180 200 0 0 {name=l60 lab=bg}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/pnpMPA.sym} 1500 200 0 0 {name=Q0 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1520 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l65 lab=qa}
T {one emitter} 1550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1800 200 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1820 230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 170 0 0 {name=l68 lab=qb}
T {4 emitters} 1850 140 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 2100 200 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 2120 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2120 170 0 0 {name=l71 lab=qb}
C {sg13g2_pr/pnpMPA.sym} 2400 200 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 2420 230 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2420 170 0 0 {name=l74 lab=qb}
C {sg13g2_pr/pnpMPA.sym} 2700 200 0 0 {name=Q4 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 2720 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2720 170 0 0 {name=l77 lab=qb}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=Rb0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l78 lab=rb0}
C {lab_pin.sym} 3000 230 0 0 {name=l79 lab=qb}
T {R1 units: the ratio to R1 holds over corners} 3050 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Raa0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l80 lab=qa}
C {lab_pin.sym} 0 430 0 0 {name=l81 lab=raa1}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=Raa1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l82 lab=raa1}
C {lab_pin.sym} 300 430 0 0 {name=l83 lab=raa2}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Raa2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l84 lab=raa2}
C {lab_pin.sym} 600 430 0 0 {name=l85 lab=raa3}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=Raa3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l86 lab=raa3}
C {lab_pin.sym} 900 430 0 0 {name=l87 lab=raa4}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=Raa4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l88 lab=raa4}
C {lab_pin.sym} 1200 430 0 0 {name=l89 lab=raa5}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=Raa5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l90 lab=raa5}
C {lab_pin.sym} 1500 430 0 0 {name=l91 lab=raa6}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=Raa6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l92 lab=raa6}
C {lab_pin.sym} 1800 430 0 0 {name=l93 lab=raa7}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=Raa7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l94 lab=raa7}
C {lab_pin.sym} 2100 430 0 0 {name=l95 lab=raa8}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=Raa8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l96 lab=raa8}
C {lab_pin.sym} 2400 430 0 0 {name=l97 lab=raa9}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=Raa9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=l98 lab=raa9}
C {lab_pin.sym} 2700 430 0 0 {name=l99 lab=raa10}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=Raa10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l100 lab=raa10}
C {lab_pin.sym} 3000 430 0 0 {name=l101 lab=raa11}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Raa11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l102 lab=raa11}
C {lab_pin.sym} 0 630 0 0 {name=l103 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rac0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l104 lab=rb0}
C {lab_pin.sym} 300 630 0 0 {name=l105 lab=rac1}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rac1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l106 lab=rac1}
C {lab_pin.sym} 600 630 0 0 {name=l107 lab=rac2}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=Rac2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l108 lab=rac2}
C {lab_pin.sym} 900 630 0 0 {name=l109 lab=rac3}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rac3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l110 lab=rac3}
C {lab_pin.sym} 1200 630 0 0 {name=l111 lab=rac4}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=Rac4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l112 lab=rac4}
C {lab_pin.sym} 1500 630 0 0 {name=l113 lab=rac5}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=Rac5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l114 lab=rac5}
C {lab_pin.sym} 1800 630 0 0 {name=l115 lab=rac6}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Rac6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l116 lab=rac6}
C {lab_pin.sym} 2100 630 0 0 {name=l117 lab=rac7}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Rac7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l118 lab=rac7}
C {lab_pin.sym} 2400 630 0 0 {name=l119 lab=rac8}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=Rac8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l120 lab=rac8}
C {lab_pin.sym} 2700 630 0 0 {name=l121 lab=rac9}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=Rac9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l122 lab=rac9}
C {lab_pin.sym} 3000 630 0 0 {name=l123 lab=rac10}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rac10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l124 lab=rac10}
C {lab_pin.sym} 0 830 0 0 {name=l125 lab=rac11}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=Rac11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l126 lab=rac11}
C {lab_pin.sym} 300 830 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mat l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l128 lab=at}
C {lab_pin.sym} 580 800 0 0 {name=l129 lab=bg}
C {lab_pin.sym} 620 770 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l131 lab=vdd}
T {twice Mba, so Mg and Ma3 run at one density} 650 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Ma1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l132 lab=aa}
C {lab_pin.sym} 880 800 0 0 {name=l133 lab=raa8}
C {lab_pin.sym} 920 770 0 0 {name=l134 lab=at}
C {lab_pin.sym} 920 800 0 0 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Ma2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l136 lab=o1}
C {lab_pin.sym} 1180 800 0 0 {name=l137 lab=rac8}
C {lab_pin.sym} 1220 770 0 0 {name=l138 lab=at}
C {lab_pin.sym} 1220 800 0 0 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Ma3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l140 lab=aa}
C {lab_pin.sym} 1480 800 0 0 {name=l141 lab=aa}
C {lab_pin.sym} 1520 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Ma4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l144 lab=o1}
C {lab_pin.sym} 1780 800 0 0 {name=l145 lab=aa}
C {lab_pin.sym} 1820 830 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l147 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=Co1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l148 lab=o1}
C {lab_pin.sym} 2100 830 0 0 {name=l149 lab=vss}
T {dominant pole of the reference loop} 2150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=Mg l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l150 lab=bg}
C {lab_pin.sym} 2380 800 0 0 {name=l151 lab=o1}
C {lab_pin.sym} 2420 830 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l153 lab=vss}
T {same density as Ma3} 2450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=Mgd l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 830 0 0 {name=l154 lab=bg}
C {lab_pin.sym} 2680 800 0 0 {name=l155 lab=bg}
C {lab_pin.sym} 2720 770 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 2720 800 0 0 {name=l157 lab=vdd}
T {master of Mba, Mbb, Mbc} 2750 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=Mt1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l158 lab=st2}
C {lab_pin.sym} 2980 800 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3020 770 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l161 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mt2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l162 lab=st2}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=nr}
C {lab_pin.sym} 20 1030 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l166 lab=bg}
C {lab_pin.sym} 280 1000 0 0 {name=l167 lab=st2}
C {lab_pin.sym} 320 1030 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l169 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Md4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l170 lab=bg}
C {lab_pin.sym} 580 1000 0 0 {name=l171 lab=en}
C {lab_pin.sym} 620 970 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Md5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l174 lab=nr}
C {lab_pin.sym} 880 1000 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 920 1030 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Md6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l178 lab=st2}
C {lab_pin.sym} 1180 1000 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1220 1030 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Md7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l182 lab=o1}
C {lab_pin.sym} 1480 1000 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 1520 1030 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l185 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mr l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l186 lab=nr}
C {lab_pin.sym} 1780 1000 0 0 {name=l187 lab=nr}
C {lab_pin.sym} 1820 1030 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l189 lab=vss}
T {reference diode, two fingers} 1850 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=Mo_iref_cp l=1u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l190 lab=iref_cp}
C {lab_pin.sym} 2080 1000 0 0 {name=l191 lab=nr}
C {lab_pin.sym} 2120 1030 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l193 lab=vss}
T {7 fingers, 50 uA} 2150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=Mo_ibuf l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l194 lab=ibuf}
C {lab_pin.sym} 2380 1000 0 0 {name=l195 lab=nb}
C {lab_pin.sym} 2420 1030 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l197 lab=vss}
T {50 uA} 2450 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=Mo_idiv l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l198 lab=idiv}
C {lab_pin.sym} 2680 1000 0 0 {name=l199 lab=nb}
C {lab_pin.sym} 2720 1030 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 2720 1000 0 0 {name=l201 lab=vss}
T {50 uA} 2750 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=Mo_vtail l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l202 lab=vtail}
C {lab_pin.sym} 2980 1000 0 0 {name=l203 lab=nb}
C {lab_pin.sym} 3020 1030 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 3020 1000 0 0 {name=l205 lab=vss}
T {200 uA} 3050 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rm1 w=2e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l207 lab=vmid}
T {12 k each, 6 k source for the preset} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=Rm2 w=2e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l208 lab=vmid}
C {lab_pin.sym} 300 1230 0 0 {name=l209 lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mm l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l210 lab=mb}
C {lab_pin.sym} 580 1200 0 0 {name=l211 lab=en}
C {lab_pin.sym} 620 1230 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l213 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l214 lab=enb}
C {lab_pin.sym} 900 1230 0 0 {name=l215 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l216 lab=nb}
C {lab_pin.sym} 1200 1230 0 0 {name=l217 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l218 lab=pb}
C {lab_pin.sym} 1500 1230 0 0 {name=l219 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l220 lab=ns}
C {lab_pin.sym} 1800 1230 0 0 {name=l221 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l222 lab=st}
C {lab_pin.sym} 2100 1230 0 0 {name=l223 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l224 lab=mb}
C {lab_pin.sym} 2400 1230 0 0 {name=l225 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l226 lab=bg}
C {lab_pin.sym} 2700 1230 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l228 lab=qa}
C {lab_pin.sym} 3000 1230 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l230 lab=qb}
C {lab_pin.sym} 0 1430 0 0 {name=l231 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l232 lab=rb0}
C {lab_pin.sym} 300 1430 0 0 {name=l233 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l234 lab=nr}
C {lab_pin.sym} 600 1430 0 0 {name=l235 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l236 lab=at}
C {lab_pin.sym} 900 1430 0 0 {name=l237 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l238 lab=aa}
C {lab_pin.sym} 1200 1430 0 0 {name=l239 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l240 lab=st2}
C {lab_pin.sym} 1500 1430 0 0 {name=l241 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l242 lab=o1}
C {lab_pin.sym} 1800 1430 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=Cw16 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l244 lab=en}
C {lab_pin.sym} 2100 1430 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=Cw17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=l246 lab=iref_cp}
C {lab_pin.sym} 2400 1430 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1400 0 0 {name=Cw18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=l248 lab=vtail}
C {lab_pin.sym} 2700 1430 0 0 {name=l249 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1400 0 0 {name=Cw19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l250 lab=ibuf}
C {lab_pin.sym} 3000 1430 0 0 {name=l251 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=Cw20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l252 lab=idiv}
C {lab_pin.sym} 0 1630 0 0 {name=l253 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=Cw21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l254 lab=vmid}
C {lab_pin.sym} 300 1630 0 0 {name=l255 lab=vss}
