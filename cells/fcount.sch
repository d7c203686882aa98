v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -490 0 0 {name=p2 lab=gate}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=clear}
C {opin.sym} -400 -430 0 0 {name=p4 lab=q10}
C {opin.sym} -400 -400 0 0 {name=p5 lab=q9}
C {opin.sym} -400 -370 0 0 {name=p6 lab=q8}
C {opin.sym} -400 -340 0 0 {name=p7 lab=q7}
C {opin.sym} -400 -310 0 0 {name=p8 lab=q6}
C {opin.sym} -400 -280 0 0 {name=p9 lab=q5}
C {opin.sym} -400 -250 0 0 {name=p10 lab=q4}
C {opin.sym} -400 -220 0 0 {name=p11 lab=q3}
C {opin.sym} -400 -190 0 0 {name=p12 lab=q2}
C {opin.sym} -400 -160 0 0 {name=p13 lab=q1}
C {opin.sym} -400 -130 0 0 {name=p14 lab=q0}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=b0_a}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=b0_z}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series; D is the bit's own stage 3, so it toggles} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP0_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=b0_a}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=b0_x}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=gclk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {stage 1 pull-up 1u: clock PMOS} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=b0_x}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=b0_z}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {stage 1 pull-down, single device} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=b0_p}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clear}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {clear cut-off 1.6u: in series with the precharge, so twice its width} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=b0_p}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=b0_y}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=gclk}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {precharge 1.6u: high within half a 600 MHz clock with the cut-off in series} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN0_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=b0_y}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=b0_e}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=b0_x}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {evaluate 1u} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=b0_e}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=gclk}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {evaluate 1u} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN0_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=b0_y}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=clear}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {clear pull-down 0.5u: holds y low, so stage 3 sets z and q reads 0} 1380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP0_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=b0_z}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=b0_y}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {stage 3 pull-up 1.2u against the 0.6u stack} -20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN0_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=b0_z}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=b0_s}
C {lab_pin.sym} 180 250 0 0 {name=l39 lab=gclk}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN0_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=b0_s}
C {lab_pin.sym} 420 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l43 lab=b0_y}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MP0_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l46 lab=q0}
C {lab_pin.sym} 580 250 0 0 {name=l47 lab=b0_z}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=vdd}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 580 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN0_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l49 lab=q0}
C {lab_pin.sym} 820 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=l51 lab=b0_z}
C {lab_pin.sym} 820 250 0 0 {name=l52 lab=vss}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP0_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 280 0 0 {name=l54 lab=c1}
C {lab_pin.sym} 980 250 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 1020 250 0 0 {name=l56 lab=vdd}
T {next clock inverter 1u/0.5u: rises as q falls, the carry of an up count} 980 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN0_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l57 lab=c1}
C {lab_pin.sym} 1220 280 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l59 lab=q0}
C {lab_pin.sym} 1220 250 0 0 {name=l60 lab=vss}
T {next clock inverter 1u/0.5u} 1180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MP1_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l62 lab=b1_a}
C {lab_pin.sym} 1380 250 0 0 {name=l63 lab=b1_z}
C {lab_pin.sym} 1420 250 0 0 {name=l64 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series; D is the bit's own stage 3, so it toggles} 1380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=b1_a}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=b1_x}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=c1}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vdd}
T {stage 1 pull-up 1u: clock PMOS} -20 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l69 lab=b1_x}
C {lab_pin.sym} 220 530 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l71 lab=b1_z}
C {lab_pin.sym} 220 500 0 0 {name=l72 lab=vss}
T {stage 1 pull-down, single device} 180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP1_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l74 lab=b1_p}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=clear}
C {lab_pin.sym} 420 500 0 0 {name=l76 lab=vdd}
T {clear cut-off 1.6u: in series with the precharge, so twice its width} 380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP1_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l77 lab=b1_p}
C {lab_pin.sym} 620 530 0 0 {name=l78 lab=b1_y}
C {lab_pin.sym} 580 500 0 0 {name=l79 lab=c1}
C {lab_pin.sym} 620 500 0 0 {name=l80 lab=vdd}
T {precharge 1.6u: high within half a 600 MHz clock with the cut-off in series} 580 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN1_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l81 lab=b1_y}
C {lab_pin.sym} 820 530 0 0 {name=l82 lab=b1_e}
C {lab_pin.sym} 780 500 0 0 {name=l83 lab=b1_x}
C {lab_pin.sym} 820 500 0 0 {name=l84 lab=vss}
T {evaluate 1u} 780 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MN1_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l85 lab=b1_e}
C {lab_pin.sym} 1020 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l87 lab=c1}
C {lab_pin.sym} 1020 500 0 0 {name=l88 lab=vss}
T {evaluate 1u} 980 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN1_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l89 lab=b1_y}
C {lab_pin.sym} 1220 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l91 lab=clear}
C {lab_pin.sym} 1220 500 0 0 {name=l92 lab=vss}
T {clear pull-down 0.5u: holds y low, so stage 3 sets z and q reads 0} 1180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MP1_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1420 530 0 0 {name=l94 lab=b1_z}
C {lab_pin.sym} 1380 500 0 0 {name=l95 lab=b1_y}
C {lab_pin.sym} 1420 500 0 0 {name=l96 lab=vdd}
T {stage 3 pull-up 1.2u against the 0.6u stack} 1380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MN1_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=b1_z}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=b1_s}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=c1}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vss}
T {stage 3 0.6u, weaker than stage 2} -20 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MN1_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l101 lab=b1_s}
C {lab_pin.sym} 220 780 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 180 750 0 0 {name=l103 lab=b1_y}
C {lab_pin.sym} 220 750 0 0 {name=l104 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MP1_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 380 750 0 0 {name=l107 lab=b1_z}
C {lab_pin.sym} 420 750 0 0 {name=l108 lab=vdd}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 380 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MN1_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l109 lab=q1}
C {lab_pin.sym} 620 780 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 580 750 0 0 {name=l111 lab=b1_z}
C {lab_pin.sym} 620 750 0 0 {name=l112 lab=vss}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 580 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MP1_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l114 lab=c2}
C {lab_pin.sym} 780 750 0 0 {name=l115 lab=q1}
C {lab_pin.sym} 820 750 0 0 {name=l116 lab=vdd}
T {next clock inverter 1u/0.5u: rises as q falls, the carry of an up count} 780 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MN1_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l117 lab=c2}
C {lab_pin.sym} 1020 780 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 1020 750 0 0 {name=l120 lab=vss}
T {next clock inverter 1u/0.5u} 980 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MP2_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 780 0 0 {name=l122 lab=b2_a}
C {lab_pin.sym} 1180 750 0 0 {name=l123 lab=b2_z}
C {lab_pin.sym} 1220 750 0 0 {name=l124 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series; D is the bit's own stage 3, so it toggles} 1180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=MP2_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 720 0 0 {name=l125 lab=b2_a}
C {lab_pin.sym} 1420 780 0 0 {name=l126 lab=b2_x}
C {lab_pin.sym} 1380 750 0 0 {name=l127 lab=c2}
C {lab_pin.sym} 1420 750 0 0 {name=l128 lab=vdd}
T {stage 1 pull-up 1u: clock PMOS} 1380 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=b2_x}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=b2_z}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vss}
T {stage 1 pull-down, single device} -20 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP2_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l134 lab=b2_p}
C {lab_pin.sym} 180 1000 0 0 {name=l135 lab=clear}
C {lab_pin.sym} 220 1000 0 0 {name=l136 lab=vdd}
T {clear cut-off 1.6u: in series with the precharge, so twice its width} 180 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP2_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=b2_p}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=b2_y}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=c2}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=vdd}
T {precharge 1.6u: high within half a 600 MHz clock with the cut-off in series} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN2_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l141 lab=b2_y}
C {lab_pin.sym} 620 1030 0 0 {name=l142 lab=b2_e}
C {lab_pin.sym} 580 1000 0 0 {name=l143 lab=b2_x}
C {lab_pin.sym} 620 1000 0 0 {name=l144 lab=vss}
T {evaluate 1u} 580 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN2_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l145 lab=b2_e}
C {lab_pin.sym} 820 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l147 lab=c2}
C {lab_pin.sym} 820 1000 0 0 {name=l148 lab=vss}
T {evaluate 1u} 780 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN2_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l149 lab=b2_y}
C {lab_pin.sym} 1020 1030 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l151 lab=clear}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vss}
T {clear pull-down 0.5u: holds y low, so stage 3 sets z and q reads 0} 980 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP2_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l154 lab=b2_z}
C {lab_pin.sym} 1180 1000 0 0 {name=l155 lab=b2_y}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vdd}
T {stage 3 pull-up 1.2u against the 0.6u stack} 1180 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MN2_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l157 lab=b2_z}
C {lab_pin.sym} 1420 1030 0 0 {name=l158 lab=b2_s}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=c2}
C {lab_pin.sym} 1420 1000 0 0 {name=l160 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 1380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN2_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l161 lab=b2_s}
C {lab_pin.sym} 20 1280 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l163 lab=b2_y}
C {lab_pin.sym} 20 1250 0 0 {name=l164 lab=vss}
T {stage 3 0.6u, weaker than stage 2} -20 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=MP2_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 220 1280 0 0 {name=l166 lab=q2}
C {lab_pin.sym} 180 1250 0 0 {name=l167 lab=b2_z}
C {lab_pin.sym} 220 1250 0 0 {name=l168 lab=vdd}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 180 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MN2_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l169 lab=q2}
C {lab_pin.sym} 420 1280 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 380 1250 0 0 {name=l171 lab=b2_z}
C {lab_pin.sym} 420 1250 0 0 {name=l172 lab=vss}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 380 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MP2_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l174 lab=c3}
C {lab_pin.sym} 580 1250 0 0 {name=l175 lab=q2}
C {lab_pin.sym} 620 1250 0 0 {name=l176 lab=vdd}
T {next clock inverter 1u/0.5u: rises as q falls, the carry of an up count} 580 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MN2_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l177 lab=c3}
C {lab_pin.sym} 820 1280 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 780 1250 0 0 {name=l179 lab=q2}
C {lab_pin.sym} 820 1250 0 0 {name=l180 lab=vss}
T {next clock inverter 1u/0.5u} 780 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MP3_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 1280 0 0 {name=l182 lab=b3_a}
C {lab_pin.sym} 980 1250 0 0 {name=l183 lab=b3_z}
C {lab_pin.sym} 1020 1250 0 0 {name=l184 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series; D is the bit's own stage 3, so it toggles} 980 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MP3_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l185 lab=b3_a}
C {lab_pin.sym} 1220 1280 0 0 {name=l186 lab=b3_x}
C {lab_pin.sym} 1180 1250 0 0 {name=l187 lab=c3}
C {lab_pin.sym} 1220 1250 0 0 {name=l188 lab=vdd}
T {stage 1 pull-up 1u: clock PMOS} 1180 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=MN3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 0 {name=l189 lab=b3_x}
C {lab_pin.sym} 1420 1280 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1380 1250 0 0 {name=l191 lab=b3_z}
C {lab_pin.sym} 1420 1250 0 0 {name=l192 lab=vss}
T {stage 1 pull-down, single device} 1380 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP3_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=b3_p}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=clear}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
T {clear cut-off 1.6u: in series with the precharge, so twice its width} -20 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MP3_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l197 lab=b3_p}
C {lab_pin.sym} 220 1530 0 0 {name=l198 lab=b3_y}
C {lab_pin.sym} 180 1500 0 0 {name=l199 lab=c3}
C {lab_pin.sym} 220 1500 0 0 {name=l200 lab=vdd}
T {precharge 1.6u: high within half a 600 MHz clock with the cut-off in series} 180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN3_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l201 lab=b3_y}
C {lab_pin.sym} 420 1530 0 0 {name=l202 lab=b3_e}
C {lab_pin.sym} 380 1500 0 0 {name=l203 lab=b3_x}
C {lab_pin.sym} 420 1500 0 0 {name=l204 lab=vss}
T {evaluate 1u} 380 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN3_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l205 lab=b3_e}
C {lab_pin.sym} 620 1530 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 580 1500 0 0 {name=l207 lab=c3}
C {lab_pin.sym} 620 1500 0 0 {name=l208 lab=vss}
T {evaluate 1u} 580 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN3_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l209 lab=b3_y}
C {lab_pin.sym} 820 1530 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 780 1500 0 0 {name=l211 lab=clear}
C {lab_pin.sym} 820 1500 0 0 {name=l212 lab=vss}
T {clear pull-down 0.5u: holds y low, so stage 3 sets z and q reads 0} 780 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MP3_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1020 1530 0 0 {name=l214 lab=b3_z}
C {lab_pin.sym} 980 1500 0 0 {name=l215 lab=b3_y}
C {lab_pin.sym} 1020 1500 0 0 {name=l216 lab=vdd}
T {stage 3 pull-up 1.2u against the 0.6u stack} 980 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN3_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l217 lab=b3_z}
C {lab_pin.sym} 1220 1530 0 0 {name=l218 lab=b3_s}
C {lab_pin.sym} 1180 1500 0 0 {name=l219 lab=c3}
C {lab_pin.sym} 1220 1500 0 0 {name=l220 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 1180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MN3_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l221 lab=b3_s}
C {lab_pin.sym} 1420 1530 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l223 lab=b3_y}
C {lab_pin.sym} 1420 1500 0 0 {name=l224 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 1380 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MP3_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1780 0 0 {name=l226 lab=q3}
C {lab_pin.sym} -20 1750 0 0 {name=l227 lab=b3_z}
C {lab_pin.sym} 20 1750 0 0 {name=l228 lab=vdd}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} -20 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1750 0 0 {name=MN3_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 0 {name=l229 lab=q3}
C {lab_pin.sym} 220 1780 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 180 1750 0 0 {name=l231 lab=b3_z}
C {lab_pin.sym} 220 1750 0 0 {name=l232 lab=vss}
T {output inverter 1u/0.5u: 20 fF of wire to the logic} 180 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=MP3_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 420 1780 0 0 {name=l234 lab=c4}
C {lab_pin.sym} 380 1750 0 0 {name=l235 lab=q3}
C {lab_pin.sym} 420 1750 0 0 {name=l236 lab=vdd}
T {next clock inverter 1u/0.5u: rises as q falls, the carry of an up count} 380 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MN3_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l237 lab=c4}
C {lab_pin.sym} 620 1780 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 580 1750 0 0 {name=l239 lab=q3}
C {lab_pin.sym} 620 1750 0 0 {name=l240 lab=vss}
T {next clock inverter 1u/0.5u} 580 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l241 lab=clk}
C {lab_pin.sym} 0 2230 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 2170 0 0 {name=l243 lab=gate}
C {lab_pin.sym} 150 2230 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l245 lab=clear}
C {lab_pin.sym} 300 2230 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 2170 0 0 {name=l247 lab=q10}
C {lab_pin.sym} 450 2230 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l249 lab=q9}
C {lab_pin.sym} 600 2230 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2200 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 2170 0 0 {name=l251 lab=q8}
C {lab_pin.sym} 750 2230 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2200 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l253 lab=q7}
C {lab_pin.sym} 900 2230 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2200 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1050 2170 0 0 {name=l255 lab=q6}
C {lab_pin.sym} 1050 2230 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2200 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l257 lab=q5}
C {lab_pin.sym} 1200 2230 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2200 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 2170 0 0 {name=l259 lab=q4}
C {lab_pin.sym} 1350 2230 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l261 lab=q3}
C {lab_pin.sym} 0 2430 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2400 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 2370 0 0 {name=l263 lab=q2}
C {lab_pin.sym} 150 2430 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l265 lab=q1}
C {lab_pin.sym} 300 2430 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2400 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 2370 0 0 {name=l267 lab=q0}
C {lab_pin.sym} 450 2430 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l269 lab=b0_a}
C {lab_pin.sym} 600 2430 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2400 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2370 0 0 {name=l271 lab=b0_x}
C {lab_pin.sym} 750 2430 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l273 lab=b0_p}
C {lab_pin.sym} 900 2430 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2400 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2370 0 0 {name=l275 lab=b0_y}
C {lab_pin.sym} 1050 2430 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l277 lab=b0_e}
C {lab_pin.sym} 1200 2430 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2400 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2370 0 0 {name=l279 lab=b0_z}
C {lab_pin.sym} 1350 2430 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l281 lab=b0_s}
C {lab_pin.sym} 0 2630 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2600 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2570 0 0 {name=l283 lab=c1}
C {lab_pin.sym} 150 2630 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l285 lab=b1_a}
C {lab_pin.sym} 300 2630 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2600 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2570 0 0 {name=l287 lab=b1_x}
C {lab_pin.sym} 450 2630 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l289 lab=b1_p}
C {lab_pin.sym} 600 2630 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2600 0 0 {name=CW26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2570 0 0 {name=l291 lab=b1_y}
C {lab_pin.sym} 750 2630 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l293 lab=b1_e}
C {lab_pin.sym} 900 2630 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2600 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2570 0 0 {name=l295 lab=b1_z}
C {lab_pin.sym} 1050 2630 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l297 lab=b1_s}
C {lab_pin.sym} 1200 2630 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2600 0 0 {name=CW30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2570 0 0 {name=l299 lab=c2}
C {lab_pin.sym} 1350 2630 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l301 lab=b2_a}
C {lab_pin.sym} 0 2830 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2800 0 0 {name=CW32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2770 0 0 {name=l303 lab=b2_x}
C {lab_pin.sym} 150 2830 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=CW33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2770 0 0 {name=l305 lab=b2_p}
C {lab_pin.sym} 300 2830 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2800 0 0 {name=CW34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2770 0 0 {name=l307 lab=b2_y}
C {lab_pin.sym} 450 2830 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2800 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l309 lab=b2_e}
C {lab_pin.sym} 600 2830 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2800 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2770 0 0 {name=l311 lab=b2_z}
C {lab_pin.sym} 750 2830 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2800 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l313 lab=b2_s}
C {lab_pin.sym} 900 2830 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2800 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2770 0 0 {name=l315 lab=c3}
C {lab_pin.sym} 1050 2830 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2800 0 0 {name=CW39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l317 lab=b3_a}
C {lab_pin.sym} 1200 2830 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2800 0 0 {name=CW40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2770 0 0 {name=l319 lab=b3_x}
C {lab_pin.sym} 1350 2830 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l321 lab=b3_p}
C {lab_pin.sym} 0 3030 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 3000 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2970 0 0 {name=l323 lab=b3_y}
C {lab_pin.sym} 150 3030 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW43 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l325 lab=b3_e}
C {lab_pin.sym} 300 3030 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 3000 0 0 {name=CW44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2970 0 0 {name=l327 lab=b3_z}
C {lab_pin.sym} 450 3030 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=CW45 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l329 lab=b3_s}
C {lab_pin.sym} 600 3030 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 3000 0 0 {name=CW46 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2970 0 0 {name=l331 lab=c4}
C {lab_pin.sym} 750 3030 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=CW47 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l333 lab=gate1}
C {lab_pin.sym} 900 3030 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 3000 0 0 {name=CW48 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2970 0 0 {name=l335 lab=gate1_n}
C {lab_pin.sym} 1050 3030 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW49 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l337 lab=gate2}
C {lab_pin.sym} 1200 3030 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 3000 0 0 {name=CW50 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2970 0 0 {name=l339 lab=gate2_n}
C {lab_pin.sym} 1350 3030 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=CW51 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l341 lab=gclk}
C {lab_pin.sym} 0 3230 0 0 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 3200 0 0 {name=CW52 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 3170 0 0 {name=l343 lab=clear_n}
C {lab_pin.sym} 150 3230 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=CW53 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l345 lab=q4_n}
C {lab_pin.sym} 300 3230 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 3200 0 0 {name=CW54 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 3170 0 0 {name=l347 lab=q5_n}
C {lab_pin.sym} 450 3230 0 0 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3200 0 0 {name=CW55 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3170 0 0 {name=l349 lab=q6_n}
C {lab_pin.sym} 600 3230 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 3200 0 0 {name=CW56 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 3170 0 0 {name=l351 lab=q7_n}
C {lab_pin.sym} 750 3230 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3200 0 0 {name=CW57 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l353 lab=q8_n}
C {lab_pin.sym} 900 3230 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 3200 0 0 {name=CW58 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 3170 0 0 {name=l355 lab=q9_n}
C {lab_pin.sym} 1050 3230 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=CW59 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 0 {name=l357 lab=q10_n}
C {lab_pin.sym} 1200 3230 0 0 {name=l358 lab=vss}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 3500 0 0 0.2 0.2 {}
T {Junction areas: the kit's defaults from w and ng (as = ad = 0)} 0 3560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -1200 0 0 {name=xsync1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -1220 0 0 {name=lk0_CLK lab=clk}
C {lab_pin.sym} -90 -1200 0 0 {name=lk0_D lab=gate}
C {lab_pin.sym} -90 -1180 0 0 {name=lk0_RESET_B lab=vdd}
C {lab_pin.sym} 90 -1220 0 0 {name=lk0_Q lab=gate1}
C {lab_pin.sym} 90 -1200 0 0 {name=lk0_Q_N lab=gate1_n}
T {first synchroniser stage: gate is timed by the reference} -60 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -1200 0 0 {name=xsync2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -1220 0 0 {name=lk1_CLK lab=clk}
C {lab_pin.sym} 210 -1200 0 0 {name=lk1_D lab=gate1}
C {lab_pin.sym} 210 -1180 0 0 {name=lk1_RESET_B lab=vdd}
C {lab_pin.sym} 390 -1220 0 0 {name=lk1_Q lab=gate2}
C {lab_pin.sym} 390 -1200 0 0 {name=lk1_Q_N lab=gate2_n}
T {second stage: a whole clock cycle to resolve} 240 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 600 -1200 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -1210 0 0 {name=lk2_CLK lab=clk}
C {lab_pin.sym} 510 -1190 0 0 {name=lk2_GATE lab=gate2}
C {lab_pin.sym} 690 -1210 0 0 {name=lk2_GCLK lab=gclk}
T {latch-based clock gate: gate2 passes only while clk is low, so no runt pulse} 540 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -1200 0 0 {name=xclear VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -1200 0 0 {name=lk3_A lab=clear}
C {lab_pin.sym} 940 -1200 0 0 {name=lk3_Y lab=clear_n}
T {inv_2: seven reset pins} 840 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -1200 0 0 {name=xbit4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -1220 0 0 {name=lk4_CLK lab=c4}
C {lab_pin.sym} 1110 -1200 0 0 {name=lk4_D lab=q4_n}
C {lab_pin.sym} 1110 -1180 0 0 {name=lk4_RESET_B lab=clear_n}
C {lab_pin.sym} 1290 -1220 0 0 {name=lk4_Q lab=q4}
C {lab_pin.sym} 1290 -1200 0 0 {name=lk4_Q_N lab=q4_n}
T {bit 4: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 1140 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 -1200 0 0 {name=xbit5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -1220 0 0 {name=lk5_CLK lab=q4_n}
C {lab_pin.sym} 1410 -1200 0 0 {name=lk5_D lab=q5_n}
C {lab_pin.sym} 1410 -1180 0 0 {name=lk5_RESET_B lab=clear_n}
C {lab_pin.sym} 1590 -1220 0 0 {name=lk5_Q lab=q5}
C {lab_pin.sym} 1590 -1200 0 0 {name=lk5_Q_N lab=q5_n}
T {bit 5: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 1440 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -1400 0 0 {name=xbit6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -1420 0 0 {name=lk6_CLK lab=q5_n}
C {lab_pin.sym} -90 -1400 0 0 {name=lk6_D lab=q6_n}
C {lab_pin.sym} -90 -1380 0 0 {name=lk6_RESET_B lab=clear_n}
C {lab_pin.sym} 90 -1420 0 0 {name=lk6_Q lab=q6}
C {lab_pin.sym} 90 -1400 0 0 {name=lk6_Q_N lab=q6_n}
T {bit 6: kit flip-flop toggles on the fall of the bit below, static while the window is shut} -60 -1460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -1400 0 0 {name=xbit7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -1420 0 0 {name=lk7_CLK lab=q6_n}
C {lab_pin.sym} 210 -1400 0 0 {name=lk7_D lab=q7_n}
C {lab_pin.sym} 210 -1380 0 0 {name=lk7_RESET_B lab=clear_n}
C {lab_pin.sym} 390 -1420 0 0 {name=lk7_Q lab=q7}
C {lab_pin.sym} 390 -1400 0 0 {name=lk7_Q_N lab=q7_n}
T {bit 7: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 240 -1460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -1400 0 0 {name=xbit8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -1420 0 0 {name=lk8_CLK lab=q7_n}
C {lab_pin.sym} 510 -1400 0 0 {name=lk8_D lab=q8_n}
C {lab_pin.sym} 510 -1380 0 0 {name=lk8_RESET_B lab=clear_n}
C {lab_pin.sym} 690 -1420 0 0 {name=lk8_Q lab=q8}
C {lab_pin.sym} 690 -1400 0 0 {name=lk8_Q_N lab=q8_n}
T {bit 8: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 540 -1460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 -1400 0 0 {name=xbit9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 -1420 0 0 {name=lk9_CLK lab=q8_n}
C {lab_pin.sym} 810 -1400 0 0 {name=lk9_D lab=q9_n}
C {lab_pin.sym} 810 -1380 0 0 {name=lk9_RESET_B lab=clear_n}
C {lab_pin.sym} 990 -1420 0 0 {name=lk9_Q lab=q9}
C {lab_pin.sym} 990 -1400 0 0 {name=lk9_Q_N lab=q9_n}
T {bit 9: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 840 -1460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -1400 0 0 {name=xbit10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -1420 0 0 {name=lk10_CLK lab=q9_n}
C {lab_pin.sym} 1110 -1400 0 0 {name=lk10_D lab=q10_n}
C {lab_pin.sym} 1110 -1380 0 0 {name=lk10_RESET_B lab=clear_n}
C {lab_pin.sym} 1290 -1420 0 0 {name=lk10_Q lab=q10}
C {lab_pin.sym} 1290 -1400 0 0 {name=lk10_Q_N lab=q10_n}
T {bit 10: kit flip-flop toggles on the fall of the bit below, static while the window is shut} 1140 -1460 0 0 0.15 0.15 {}
