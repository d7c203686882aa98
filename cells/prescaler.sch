v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=mc}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {domino gate} -40 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPRE l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ckx}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=in}
T {precharges CKx within 100 ps of the input fall at the slow corner} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNMCX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ckx}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=ndom}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=mcx}
T {evaluate leg, MCx high makes the gate a buffer} 330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ckx}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=ndom}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=b}
T {evaluate leg, B high releases the held CKx} 630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNFOOT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ndom}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=in}
T {foot, wider than the legs} 930 40 0 0 0.15 0.15 {}
T {HT register, N stage} 1160 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=ckx}
T {restores A once CKx falls} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNA1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=na}
C {lab_pin.sym} 1520 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=ckx}
T {weak and long, so A stays above mid-supply while CKx falls after in rises} 1530 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=na}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=in}
T {weak and long, as MNA1} 1830 40 0 0 0.15 0.15 {}
T {HT register, P stage} 2060 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 2120 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=in}
T {B rises in the low half of in} 2130 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=a}
T {B rises when A is low} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=b}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=a}
T {small: B must stay high until CKx has fallen} 330 240 0 0 0.15 0.15 {}
T {first toggle flip-flop, falling edge of CKx} 560 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1X l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 620 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=out2}
T {stage 1} 630 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN1X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=n1x}
C {lab_pin.sym} 920 200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=out2}
T {stage 1} 930 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN1X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=n1x}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=ckx}
T {stage 1 clock} 1230 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1Y1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=p1y}
C {lab_pin.sym} 1520 200 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l56 lab=ckx}
T {stage 2 clock, PMOS evaluate sets the delay to OUT2} 1530 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP1Y2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=p1y}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=y1}
C {lab_pin.sym} 1820 200 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l60 lab=x1}
T {stage 2} 1830 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN1Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=y1}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l64 lab=ckx}
T {stage 2 discharge} 2130 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1Z1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=p1z}
C {lab_pin.sym} 20 400 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=ckx}
T {stage 3 clock} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP1Z2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=p1z}
C {lab_pin.sym} 320 430 0 0 {name=l70 lab=out2}
C {lab_pin.sym} 320 400 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=y1}
T {stage 3, OUT2 carries the second flip-flop clock and the NAND} 330 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1Z l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=out2}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=y1}
T {stage 3} 630 440 0 0 0.15 0.15 {}
T {second toggle flip-flop, falling edge of OUT2} 860 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP2X l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l78 lab=x2}
C {lab_pin.sym} 920 400 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l80 lab=out}
T {stage 1} 930 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=x2}
C {lab_pin.sym} 1220 430 0 0 {name=l82 lab=n2x}
C {lab_pin.sym} 1220 400 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=out}
T {stage 1} 1230 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN2X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=n2x}
C {lab_pin.sym} 1520 430 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l88 lab=out2}
T {stage 1 clock} 1530 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MP2Y1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l90 lab=p2y}
C {lab_pin.sym} 1820 400 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l92 lab=out2}
T {stage 2 clock} 1830 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MP2Y2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=p2y}
C {lab_pin.sym} 2120 430 0 0 {name=l94 lab=y2}
C {lab_pin.sym} 2120 400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l96 lab=x2}
T {stage 2} 2130 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=y2}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l99 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=out2}
T {stage 2 discharge} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP2Z1 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l102 lab=p2z}
C {lab_pin.sym} 320 600 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=out2}
T {stage 3 clock, drives the counters} 330 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP2Z2 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=p2z}
C {lab_pin.sym} 620 630 0 0 {name=l106 lab=out}
C {lab_pin.sym} 620 600 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l108 lab=y2}
T {stage 3, drives the counters} 630 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN2Z l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=out}
C {lab_pin.sym} 920 630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l112 lab=y2}
T {stage 3, drives the counters} 930 640 0 0 0.15 0.15 {}
T {mode-control NAND} 1160 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l114 lab=mcx}
C {lab_pin.sym} 1220 600 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l116 lab=mc}
T {NAND pull-up, 1 um raises MCx 317 ps after the input edge at the slow corner} 1230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l118 lab=mcx}
C {lab_pin.sym} 1520 600 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l120 lab=out}
T {NAND pull-up} 1530 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 630 0 0 {name=l122 lab=mcx}
C {lab_pin.sym} 1820 600 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=out2}
T {NAND pull-up} 1830 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=mcx}
C {lab_pin.sym} 2120 630 0 0 {name=l126 lab=nn1}
C {lab_pin.sym} 2120 600 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l128 lab=out2}
T {NAND stack, 0.5 um decides too late at the slow corner and 4 um slows OUT, OUT2 nearest MCx as it switches last} 2130 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=nn1}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=nn2}
C {lab_pin.sym} 20 800 0 0 {name=l131 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=out}
T {NAND stack} 30 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=nn2}
C {lab_pin.sym} 320 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=mc}
T {NAND stack} 330 840 0 0 0.15 0.15 {}
T {CKx keeper} 560 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPKI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l138 lab=ckxb}
C {lab_pin.sym} 620 800 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l140 lab=ckx}
T {keeper sense inverter} 630 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNKI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=ckxb}
C {lab_pin.sym} 920 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l144 lab=ckx}
T {keeper sense inverter} 930 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l146 lab=ckx}
C {lab_pin.sym} 1220 800 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l148 lab=ckxb}
T {weak keeper, holds CKx through the held half period below 5 MHz} 1230 840 0 0 0.15 0.15 {}
