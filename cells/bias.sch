v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=presel1}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=presel0}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=iref_cp}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vtail}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=ibuf}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=idiv}
C {opin.sym} -300 -190 0 0 {name=p8 lab=vtemp}
C {opin.sym} -300 -160 0 0 {name=p9 lab=vpre}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mei w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=Men w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {enable inverter} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {25 uA diode} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2 w=16u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {4x M1 sets gm = 1/Rs} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs w=2e-6 l=34.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=vss}
T {sets the core current} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M3 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1230 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1270 0 0 0 {name=l22 lab=vdd}
T {core PMOS mirror, L 1 um} 1280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=vdd}
T {core PMOS mirror, L 1 um} 1530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=Ms1 w=0.5u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l27 lab=st}
C {lab_pin.sym} 1730 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1770 0 0 0 {name=l30 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Ms2 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=st}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=Ms3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 230 250 0 0 {name=l36 lab=st}
C {lab_pin.sym} 270 280 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 270 250 0 0 {name=l38 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=Md1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 480 250 0 0 {name=l40 lab=en}
C {lab_pin.sym} 520 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 520 250 0 0 {name=l42 lab=vdd}
T {en low holds the node off} 530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=Md2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 730 250 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 770 280 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 770 250 0 0 {name=l46 lab=vss}
T {en low holds the node off} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Md3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l47 lab=st}
C {lab_pin.sym} 980 250 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1020 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l50 lab=vss}
T {en low holds the node off} 1030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=Mba w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 280 0 0 {name=l51 lab=qa}
C {lab_pin.sym} 1230 250 0 0 {name=l52 lab=bg}
C {lab_pin.sym} 1270 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1270 250 0 0 {name=l54 lab=vdd}
T {three equal sources, about 13 uA} 1280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mbb w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=rb0}
C {lab_pin.sym} 1480 250 0 0 {name=l56 lab=bg}
C {lab_pin.sym} 1520 220 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l58 lab=vdd}
T {as Mba} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 250 0 0 {name=Mbc w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 280 0 0 {name=l59 lab=nr}
C {lab_pin.sym} 1730 250 0 0 {name=l60 lab=bg}
C {lab_pin.sym} 1770 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1770 250 0 0 {name=l62 lab=vdd}
T {as Mba} 1780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 500 0 0 {name=Q0 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 20 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=qa}
T {one emitter} 30 430 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 250 500 0 0 {name=Q1 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 270 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 230 500 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 270 470 0 0 {name=l68 lab=qb}
T {4 emitters} 280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 500 500 0 0 {name=Q2 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 520 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 520 470 0 0 {name=l71 lab=qb}
T {with Q1, four emitters} 530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 750 500 0 0 {name=Q3 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 770 530 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 730 500 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 770 470 0 0 {name=l74 lab=qb}
T {with Q1, four emitters} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1000 500 0 0 {name=Q4 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {lab_pin.sym} 1020 530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l77 lab=qb}
T {with Q1, four emitters} 1030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 500 0 0 {name=Rb0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 470 0 0 {name=l78 lab=rb0}
C {lab_pin.sym} 1250 530 0 0 {name=l79 lab=qb}
T {R1 units: the ratio to R1 holds over corners} 1280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Raa0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l80 lab=qa}
C {lab_pin.sym} 1500 530 0 0 {name=l81 lab=raa1}
T {R1 unit} 1530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 500 0 0 {name=Raa1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l82 lab=raa1}
C {lab_pin.sym} 1750 530 0 0 {name=l83 lab=raa2}
T {R1 unit} 1780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=Raa2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l84 lab=raa2}
C {lab_pin.sym} 0 780 0 0 {name=l85 lab=raa3}
T {R1 unit} 30 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 750 0 0 {name=Raa3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 720 0 0 {name=l86 lab=raa3}
C {lab_pin.sym} 250 780 0 0 {name=l87 lab=raa4}
T {R1 unit} 280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 750 0 0 {name=Raa4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 720 0 0 {name=l88 lab=raa4}
C {lab_pin.sym} 500 780 0 0 {name=l89 lab=raa5}
T {R1 unit} 530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 750 0 0 {name=Raa5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 720 0 0 {name=l90 lab=raa5}
C {lab_pin.sym} 750 780 0 0 {name=l91 lab=raa6}
T {R1 unit} 780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=Raa6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 720 0 0 {name=l92 lab=raa6}
C {lab_pin.sym} 1000 780 0 0 {name=l93 lab=raa7}
T {R1 unit} 1030 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 750 0 0 {name=Raa7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 720 0 0 {name=l94 lab=raa7}
C {lab_pin.sym} 1250 780 0 0 {name=l95 lab=raa8}
T {R1 unit} 1280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=Raa8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l96 lab=raa8}
C {lab_pin.sym} 1500 780 0 0 {name=l97 lab=raa9}
T {R1 unit} 1530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 750 0 0 {name=Raa9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 720 0 0 {name=l98 lab=raa9}
C {lab_pin.sym} 1750 780 0 0 {name=l99 lab=raa10}
T {R1 unit} 1780 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Raa10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l100 lab=raa10}
C {lab_pin.sym} 0 1030 0 0 {name=l101 lab=raa11}
T {R1 unit} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1000 0 0 {name=Raa11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 970 0 0 {name=l102 lab=raa11}
C {lab_pin.sym} 250 1030 0 0 {name=l103 lab=vss}
T {R1 unit} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=Rac0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 0 {name=l104 lab=rb0}
C {lab_pin.sym} 500 1030 0 0 {name=l105 lab=rac1}
T {R1 unit} 530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=Rac1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 970 0 0 {name=l106 lab=rac1}
C {lab_pin.sym} 750 1030 0 0 {name=l107 lab=rac2}
T {R1 unit} 780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=Rac2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l108 lab=rac2}
C {lab_pin.sym} 1000 1030 0 0 {name=l109 lab=rac3}
T {R1 unit} 1030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 1000 0 0 {name=Rac3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 970 0 0 {name=l110 lab=rac3}
C {lab_pin.sym} 1250 1030 0 0 {name=l111 lab=rac4}
T {R1 unit} 1280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=Rac4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l112 lab=rac4}
C {lab_pin.sym} 1500 1030 0 0 {name=l113 lab=rac5}
T {R1 unit} 1530 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 1000 0 0 {name=Rac5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 970 0 0 {name=l114 lab=rac5}
C {lab_pin.sym} 1750 1030 0 0 {name=l115 lab=rac6}
T {R1 unit} 1780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=Rac6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1220 0 0 {name=l116 lab=rac6}
C {lab_pin.sym} 0 1280 0 0 {name=l117 lab=rac7}
T {R1 unit} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1250 0 0 {name=Rac7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1220 0 0 {name=l118 lab=rac7}
C {lab_pin.sym} 250 1280 0 0 {name=l119 lab=rac8}
T {R1 unit} 280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1250 0 0 {name=Rac8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1220 0 0 {name=l120 lab=rac8}
C {lab_pin.sym} 500 1280 0 0 {name=l121 lab=rac9}
T {R1 unit} 530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1250 0 0 {name=Rac9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1220 0 0 {name=l122 lab=rac9}
C {lab_pin.sym} 750 1280 0 0 {name=l123 lab=rac10}
T {R1 unit} 780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1250 0 0 {name=Rac10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1220 0 0 {name=l124 lab=rac10}
C {lab_pin.sym} 1000 1280 0 0 {name=l125 lab=rac11}
T {R1 unit} 1030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 1250 0 0 {name=Rac11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 1220 0 0 {name=l126 lab=rac11}
C {lab_pin.sym} 1250 1280 0 0 {name=l127 lab=vss}
T {R1 unit} 1280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Mat w=8u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 0 {name=l128 lab=at}
C {lab_pin.sym} 1480 1250 0 0 {name=l129 lab=bg}
C {lab_pin.sym} 1520 1220 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1520 1250 0 0 {name=l131 lab=vdd}
T {twice Mba, so Mg and Ma3 run at one density} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1250 0 0 {name=Ma1 w=16u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1280 0 0 {name=l132 lab=aa}
C {lab_pin.sym} 1730 1250 0 0 {name=l133 lab=raa8}
C {lab_pin.sym} 1770 1220 0 0 {name=l134 lab=at}
C {lab_pin.sym} 1770 1250 0 0 {name=l135 lab=vdd}
T {amplifier input, 16 um by 2 um for low offset} 1780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Ma2 w=16u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l136 lab=o1}
C {lab_pin.sym} -20 1500 0 0 {name=l137 lab=rac8}
C {lab_pin.sym} 20 1470 0 0 {name=l138 lab=at}
C {lab_pin.sym} 20 1500 0 0 {name=l139 lab=vdd}
T {as Ma1} 30 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=Ma3 w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1470 0 0 {name=l140 lab=aa}
C {lab_pin.sym} 230 1500 0 0 {name=l141 lab=aa}
C {lab_pin.sym} 270 1530 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 270 1500 0 0 {name=l143 lab=vss}
T {amplifier load} 280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=Ma4 w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l144 lab=o1}
C {lab_pin.sym} 480 1500 0 0 {name=l145 lab=aa}
C {lab_pin.sym} 520 1530 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l147 lab=vss}
T {amplifier load} 530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1500 0 0 {name=Co1 w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 750 1470 0 0 {name=l148 lab=o1}
C {lab_pin.sym} 750 1530 0 0 {name=l149 lab=vss}
T {dominant pole of the reference loop} 780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=Mg w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l150 lab=bg}
C {lab_pin.sym} 980 1500 0 0 {name=l151 lab=o1}
C {lab_pin.sym} 1020 1530 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l153 lab=vss}
T {same density as Ma3} 1030 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=Mgd w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1530 0 0 {name=l154 lab=bg}
C {lab_pin.sym} 1230 1500 0 0 {name=l155 lab=bg}
C {lab_pin.sym} 1270 1470 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1270 1500 0 0 {name=l157 lab=vdd}
T {master of Mba, Mbb, Mbc} 1280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Mt1 w=0.5u l=8u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l158 lab=st2}
C {lab_pin.sym} 1480 1500 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1470 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l161 lab=vdd}
T {weak pull-up of the second start-up} 1530 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1500 0 0 {name=Mt2 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1470 0 0 {name=l162 lab=st2}
C {lab_pin.sym} 1730 1500 0 0 {name=l163 lab=nr}
C {lab_pin.sym} 1770 1530 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1770 1500 0 0 {name=l165 lab=vss}
T {senses current in Mr} 1780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=Mt3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l166 lab=bg}
C {lab_pin.sym} -20 1750 0 0 {name=l167 lab=st2}
C {lab_pin.sym} 20 1780 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l169 lab=vss}
T {pulls bg low until Mr conducts} 30 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1750 0 0 {name=Md4 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1780 0 0 {name=l170 lab=bg}
C {lab_pin.sym} 230 1750 0 0 {name=l171 lab=en}
C {lab_pin.sym} 270 1720 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 270 1750 0 0 {name=l173 lab=vdd}
T {en low holds the node off} 280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1750 0 0 {name=Md5 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l174 lab=nr}
C {lab_pin.sym} 480 1750 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 520 1780 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 520 1750 0 0 {name=l177 lab=vss}
T {en low holds the node off} 530 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1750 0 0 {name=Md6 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1720 0 0 {name=l178 lab=st2}
C {lab_pin.sym} 730 1750 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 770 1780 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 770 1750 0 0 {name=l181 lab=vss}
T {en low holds the node off} 780 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1750 0 0 {name=Md7 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=l182 lab=o1}
C {lab_pin.sym} 980 1750 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 1020 1780 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l185 lab=vss}
T {en low holds the node off} 1030 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1750 0 0 {name=Mr w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1720 0 0 {name=l186 lab=nr}
C {lab_pin.sym} 1230 1750 0 0 {name=l187 lab=nr}
C {lab_pin.sym} 1270 1780 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1270 1750 0 0 {name=l189 lab=vss}
T {reference diode, two fingers} 1280 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=Mo_iref_cp w=28u l=1u ng=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l190 lab=iref_cp}
C {lab_pin.sym} 1480 1750 0 0 {name=l191 lab=nr}
C {lab_pin.sym} 1520 1780 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l193 lab=vss}
T {7 fingers, 50 uA} 1530 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1750 0 0 {name=Mo_ibuf w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1720 0 0 {name=l194 lab=ibuf}
C {lab_pin.sym} 1730 1750 0 0 {name=l195 lab=nb}
C {lab_pin.sym} 1770 1780 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1770 1750 0 0 {name=l197 lab=vss}
T {50 uA} 1780 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mo_idiv w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l198 lab=idiv}
C {lab_pin.sym} -20 2000 0 0 {name=l199 lab=nb}
C {lab_pin.sym} 20 2030 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l201 lab=vss}
T {50 uA} 30 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2000 0 0 {name=Mo_vtail l=1u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1970 0 0 {name=l202 lab=vtail}
C {lab_pin.sym} 230 2000 0 0 {name=l203 lab=nr}
C {lab_pin.sym} 270 2030 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 270 2000 0 0 {name=l205 lab=vss}
T {28 fingers of the pump reference: 200 uA, flat over temperature} 280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2000 0 0 {name=Cw1 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l206 lab=enb}
C {lab_pin.sym} 500 2030 0 0 {name=l207 lab=vss}
T {wire load until drawn} 530 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2000 0 0 {name=Cw2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 1970 0 0 {name=l208 lab=nb}
C {lab_pin.sym} 750 2030 0 0 {name=l209 lab=vss}
T {wire load until drawn} 780 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=Cw3 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l210 lab=pb}
C {lab_pin.sym} 1000 2030 0 0 {name=l211 lab=vss}
T {wire load until drawn} 1030 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2000 0 0 {name=Cw4 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 1970 0 0 {name=l212 lab=ns}
C {lab_pin.sym} 1250 2030 0 0 {name=l213 lab=vss}
T {wire load until drawn} 1280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=Cw5 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l214 lab=st}
C {lab_pin.sym} 1500 2030 0 0 {name=l215 lab=vss}
T {wire load until drawn} 1530 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 2000 0 0 {name=Cw7 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 1970 0 0 {name=l216 lab=bg}
C {lab_pin.sym} 1750 2030 0 0 {name=l217 lab=vss}
T {wire load until drawn} 1780 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=Cw8 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l218 lab=qa}
C {lab_pin.sym} 0 2280 0 0 {name=l219 lab=vss}
T {wire load until drawn} 30 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2250 0 0 {name=Cw9 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 2220 0 0 {name=l220 lab=qb}
C {lab_pin.sym} 250 2280 0 0 {name=l221 lab=vss}
T {wire load until drawn} 280 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2250 0 0 {name=Cw10 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2220 0 0 {name=l222 lab=rb0}
C {lab_pin.sym} 500 2280 0 0 {name=l223 lab=vss}
T {wire load until drawn} 530 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2250 0 0 {name=Cw11 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 2220 0 0 {name=l224 lab=nr}
C {lab_pin.sym} 750 2280 0 0 {name=l225 lab=vss}
T {wire load until drawn} 780 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2250 0 0 {name=Cw12 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 2220 0 0 {name=l226 lab=at}
C {lab_pin.sym} 1000 2280 0 0 {name=l227 lab=vss}
T {wire load until drawn} 1030 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2250 0 0 {name=Cw13 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 2220 0 0 {name=l228 lab=aa}
C {lab_pin.sym} 1250 2280 0 0 {name=l229 lab=vss}
T {wire load until drawn} 1280 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2250 0 0 {name=Cw14 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 2220 0 0 {name=l230 lab=st2}
C {lab_pin.sym} 1500 2280 0 0 {name=l231 lab=vss}
T {wire load until drawn} 1530 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 2250 0 0 {name=Cw15 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 2220 0 0 {name=l232 lab=o1}
C {lab_pin.sym} 1750 2280 0 0 {name=l233 lab=vss}
T {wire load until drawn} 1780 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=Cw16 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l234 lab=en}
C {lab_pin.sym} 0 2530 0 0 {name=l235 lab=vss}
T {wire load until drawn} 30 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2500 0 0 {name=Cw17 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 2470 0 0 {name=l236 lab=iref_cp}
C {lab_pin.sym} 250 2530 0 0 {name=l237 lab=vss}
T {wire load until drawn} 280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2500 0 0 {name=Cw18 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2470 0 0 {name=l238 lab=vtail}
C {lab_pin.sym} 500 2530 0 0 {name=l239 lab=vss}
T {wire load until drawn} 530 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2500 0 0 {name=Cw19 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 2470 0 0 {name=l240 lab=ibuf}
C {lab_pin.sym} 750 2530 0 0 {name=l241 lab=vss}
T {wire load until drawn} 780 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=Cw20 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l242 lab=idiv}
C {lab_pin.sym} 1000 2530 0 0 {name=l243 lab=vss}
T {wire load until drawn} 1030 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2500 0 0 {name=Mtp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 2530 0 0 {name=l244 lab=vtr}
C {lab_pin.sym} 1230 2500 0 0 {name=l245 lab=pb}
C {lab_pin.sym} 1270 2470 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1270 2500 0 0 {name=l247 lab=vdd}
T {core current copy, L of M3} 1280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2500 0 0 {name=Rtp w=1e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2470 0 0 {name=l248 lab=vtr}
C {lab_pin.sym} 1500 2530 0 0 {name=l249 lab=vss}
T {about 20 k: vtemp near 0.45 V at 27 C} 1530 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 2500 0 0 {name=Rtf w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 2470 0 0 {name=l250 lab=vtr}
C {lab_pin.sym} 1750 2530 0 0 {name=l251 lab=vtemp}
T {about 100 k filter resistor} 1780 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2750 0 0 {name=Ctf w=36.5e-6 l=36.5e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2720 0 0 {name=l252 lab=vtemp}
C {lab_pin.sym} 0 2780 0 0 {name=l253 lab=vss}
T {filter capacitor, 0.24 us with Rtf and Rtp} 30 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 2750 0 0 {name=Rp3 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 2720 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 250 2780 0 0 {name=l255 lab=pr3}
T {6 k each: vpre source near 6 k at mid} 280 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2750 0 0 {name=Rp2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2720 0 0 {name=l256 lab=pr3}
C {lab_pin.sym} 500 2780 0 0 {name=l257 lab=pr2}
T {string step} 530 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 2750 0 0 {name=Rp1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2720 0 0 {name=l258 lab=pr2}
C {lab_pin.sym} 750 2780 0 0 {name=l259 lab=pr1}
T {string step} 780 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2750 0 0 {name=Rp0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2720 0 0 {name=l260 lab=pr1}
C {lab_pin.sym} 1000 2780 0 0 {name=l261 lab=prb}
T {string step} 1030 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2750 0 0 {name=Mqb l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 2720 0 0 {name=l262 lab=prb}
C {lab_pin.sym} 1230 2750 0 0 {name=l263 lab=en}
C {lab_pin.sym} 1270 2780 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 1270 2750 0 0 {name=l265 lab=vss}
T {en low opens the string} 1280 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2780 0 0 {name=l266 lab=p1b}
C {lab_pin.sym} 1480 2750 0 0 {name=l267 lab=presel1}
C {lab_pin.sym} 1520 2720 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 1520 2750 0 0 {name=l269 lab=vdd}
T {presel1 inverter} 1530 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2750 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 2720 0 0 {name=l270 lab=p1b}
C {lab_pin.sym} 1730 2750 0 0 {name=l271 lab=presel1}
C {lab_pin.sym} 1770 2780 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 1770 2750 0 0 {name=l273 lab=vss}
T {presel1 inverter} 1780 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l274 lab=p0b}
C {lab_pin.sym} -20 3000 0 0 {name=l275 lab=presel0}
C {lab_pin.sym} 20 2970 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l277 lab=vdd}
T {presel0 inverter} 30 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3000 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2970 0 0 {name=l278 lab=p0b}
C {lab_pin.sym} 230 3000 0 0 {name=l279 lab=presel0}
C {lab_pin.sym} 270 3030 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 270 3000 0 0 {name=l281 lab=vss}
T {presel0 inverter} 280 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=Msa1n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l282 lab=pr1}
C {lab_pin.sym} 480 3000 0 0 {name=l283 lab=presel0}
C {lab_pin.sym} 520 3030 0 0 {name=l284 lab=sa}
C {lab_pin.sym} 520 3000 0 0 {name=l285 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 530 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3000 0 0 {name=Msa1p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 3030 0 0 {name=l286 lab=pr1}
C {lab_pin.sym} 730 3000 0 0 {name=l287 lab=p0b}
C {lab_pin.sym} 770 2970 0 0 {name=l288 lab=sa}
C {lab_pin.sym} 770 3000 0 0 {name=l289 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 780 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=Msa2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l290 lab=pr2}
C {lab_pin.sym} 980 3000 0 0 {name=l291 lab=p0b}
C {lab_pin.sym} 1020 3030 0 0 {name=l292 lab=sa}
C {lab_pin.sym} 1020 3000 0 0 {name=l293 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 1030 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 3000 0 0 {name=Msa2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 3030 0 0 {name=l294 lab=pr2}
C {lab_pin.sym} 1230 3000 0 0 {name=l295 lab=presel0}
C {lab_pin.sym} 1270 2970 0 0 {name=l296 lab=sa}
C {lab_pin.sym} 1270 3000 0 0 {name=l297 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 1280 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=Msb2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l298 lab=pr2}
C {lab_pin.sym} 1480 3000 0 0 {name=l299 lab=presel0}
C {lab_pin.sym} 1520 3030 0 0 {name=l300 lab=sb}
C {lab_pin.sym} 1520 3000 0 0 {name=l301 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 1530 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 3000 0 0 {name=Msb2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 3030 0 0 {name=l302 lab=pr2}
C {lab_pin.sym} 1730 3000 0 0 {name=l303 lab=p0b}
C {lab_pin.sym} 1770 2970 0 0 {name=l304 lab=sb}
C {lab_pin.sym} 1770 3000 0 0 {name=l305 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 1780 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=Msb3n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3220 0 0 {name=l306 lab=pr3}
C {lab_pin.sym} -20 3250 0 0 {name=l307 lab=p0b}
C {lab_pin.sym} 20 3280 0 0 {name=l308 lab=sb}
C {lab_pin.sym} 20 3250 0 0 {name=l309 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 30 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 3250 0 0 {name=Msb3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 3280 0 0 {name=l310 lab=pr3}
C {lab_pin.sym} 230 3250 0 0 {name=l311 lab=presel0}
C {lab_pin.sym} 270 3220 0 0 {name=l312 lab=sb}
C {lab_pin.sym} 270 3250 0 0 {name=l313 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 280 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3250 0 0 {name=Msoan l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3220 0 0 {name=l314 lab=sa}
C {lab_pin.sym} 480 3250 0 0 {name=l315 lab=p1b}
C {lab_pin.sym} 520 3280 0 0 {name=l316 lab=vpre}
C {lab_pin.sym} 520 3250 0 0 {name=l317 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 530 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3250 0 0 {name=Msoap l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 3280 0 0 {name=l318 lab=sa}
C {lab_pin.sym} 730 3250 0 0 {name=l319 lab=presel1}
C {lab_pin.sym} 770 3220 0 0 {name=l320 lab=vpre}
C {lab_pin.sym} 770 3250 0 0 {name=l321 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 780 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3250 0 0 {name=Msobn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3220 0 0 {name=l322 lab=sb}
C {lab_pin.sym} 980 3250 0 0 {name=l323 lab=presel1}
C {lab_pin.sym} 1020 3280 0 0 {name=l324 lab=vpre}
C {lab_pin.sym} 1020 3250 0 0 {name=l325 lab=vss}
T {transmission gate, a few hundred ohms at mid-rail} 1030 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 3250 0 0 {name=Msobp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 3280 0 0 {name=l326 lab=sb}
C {lab_pin.sym} 1230 3250 0 0 {name=l327 lab=p1b}
C {lab_pin.sym} 1270 3220 0 0 {name=l328 lab=vpre}
C {lab_pin.sym} 1270 3250 0 0 {name=l329 lab=vdd}
T {transmission gate, a few hundred ohms at mid-rail} 1280 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3250 0 0 {name=Cw30 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 3220 0 0 {name=l330 lab=presel1}
C {lab_pin.sym} 1500 3280 0 0 {name=l331 lab=vss}
T {wire load until drawn} 1530 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 3250 0 0 {name=Cw31 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 3220 0 0 {name=l332 lab=presel0}
C {lab_pin.sym} 1750 3280 0 0 {name=l333 lab=vss}
T {wire load until drawn} 1780 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3500 0 0 {name=Cw32 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l334 lab=vtemp}
C {lab_pin.sym} 0 3530 0 0 {name=l335 lab=vss}
T {wire load until drawn} 30 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 3500 0 0 {name=Cw33 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 3470 0 0 {name=l336 lab=vpre}
C {lab_pin.sym} 250 3530 0 0 {name=l337 lab=vss}
T {wire load until drawn} 280 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3500 0 0 {name=Cw34 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 3470 0 0 {name=l338 lab=vtr}
C {lab_pin.sym} 500 3530 0 0 {name=l339 lab=vss}
T {wire load until drawn} 530 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 3500 0 0 {name=Cw35 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 3470 0 0 {name=l340 lab=pr1}
C {lab_pin.sym} 750 3530 0 0 {name=l341 lab=vss}
T {wire load until drawn} 780 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3500 0 0 {name=Cw36 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 3470 0 0 {name=l342 lab=pr2}
C {lab_pin.sym} 1000 3530 0 0 {name=l343 lab=vss}
T {wire load until drawn} 1030 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 3500 0 0 {name=Cw37 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1250 3470 0 0 {name=l344 lab=pr3}
C {lab_pin.sym} 1250 3530 0 0 {name=l345 lab=vss}
T {wire load until drawn} 1280 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3500 0 0 {name=Cw38 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 3470 0 0 {name=l346 lab=prb}
C {lab_pin.sym} 1500 3530 0 0 {name=l347 lab=vss}
T {wire load until drawn} 1530 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 3500 0 0 {name=Cw39 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1750 3470 0 0 {name=l348 lab=p0b}
C {lab_pin.sym} 1750 3530 0 0 {name=l349 lab=vss}
T {wire load until drawn} 1780 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3750 0 0 {name=Cw40 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3720 0 0 {name=l350 lab=p1b}
C {lab_pin.sym} 0 3780 0 0 {name=l351 lab=vss}
T {wire load until drawn} 30 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 3750 0 0 {name=Cw41 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 250 3720 0 0 {name=l352 lab=sa}
C {lab_pin.sym} 250 3780 0 0 {name=l353 lab=vss}
T {wire load until drawn} 280 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3750 0 0 {name=Cw42 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 3720 0 0 {name=l354 lab=sb}
C {lab_pin.sym} 500 3780 0 0 {name=l355 lab=vss}
T {wire load until drawn} 530 3680 0 0 0.2 0.2 {}
