v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -220 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -190 0 0 {name=p2 lab=pre}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -130 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPfck l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=prei}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pre}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {frame clock inverter 1u/0.5u: five small clock gates at 600 MHz} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNfck l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=prei}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pre}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {frame clock inverter 1u/0.5u: five small clock gates at 600 MHz} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPf1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=f_a}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=d}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPf1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=f_a}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=f_n1}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=prei}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNf1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=f_n1}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=d}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {stage 1 pull-down, single device} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPf2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=f_n2}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=prei}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {precharge 0.8u: high well within half a prescaler cycle} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNf2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=f_n2}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=f_b}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=f_n1}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {evaluate 1u} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNf2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=f_b}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=prei}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {evaluate 1u} 1380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPf3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=f_qb}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=f_n2}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {stage 3 pull-up 1.2u against the 0.6u stack} -20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNf3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=f_qb}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=f_c}
C {lab_pin.sym} 180 250 0 0 {name=l39 lab=prei}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNf3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=f_c}
C {lab_pin.sym} 420 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l43 lab=f_n2}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=vss}
T {stage 3 0.6u, weaker than stage 2} 380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPfq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l46 lab=frame}
C {lab_pin.sym} 580 250 0 0 {name=l47 lab=f_qb}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=vdd}
T {frame inverter 1u/0.5u: two gates of the gating stage} 580 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNfq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l49 lab=frame}
C {lab_pin.sym} 820 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=l51 lab=f_qb}
C {lab_pin.sym} 820 250 0 0 {name=l52 lab=vss}
T {frame inverter 1u/0.5u: two gates of the gating stage} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPc1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 280 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 980 250 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 1020 250 0 0 {name=l56 lab=vdd}
T {first clock inverter 1.5u/0.75u} 980 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNc1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 1220 280 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 1220 250 0 0 {name=l60 lab=vss}
T {first clock inverter 1.5u/0.75u} 1180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPc2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1380 250 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 1420 250 0 0 {name=l64 lab=vdd}
T {second clock inverter 2u/1u: drives six clock gates; the pair delays the sampling edge past the slow corner's pre edge} 1380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNc2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=ckb}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
T {second clock inverter 2u/1u: drives six clock gates} -20 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPr1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l69 lab=r_a}
C {lab_pin.sym} 220 530 0 0 {name=l70 lab=r_x}
C {lab_pin.sym} 180 500 0 0 {name=l71 lab=frame}
C {lab_pin.sym} 220 500 0 0 {name=l72 lab=vdd}
T {stage 1 NAND pull-up 1u: parallel PMOS in series with the clock PMOS} 180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPr1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l73 lab=r_a}
C {lab_pin.sym} 420 530 0 0 {name=l74 lab=r_x}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=pre}
C {lab_pin.sym} 420 500 0 0 {name=l76 lab=vdd}
T {stage 1 NAND pull-up 1u} 380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPr1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l78 lab=r_a}
C {lab_pin.sym} 580 500 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 620 500 0 0 {name=l80 lab=vdd}
T {stage 1 clock PMOS 2u: in series with the NAND pull-up} 580 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNr1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l81 lab=r_x}
C {lab_pin.sym} 820 530 0 0 {name=l82 lab=r_m}
C {lab_pin.sym} 780 500 0 0 {name=l83 lab=pre}
C {lab_pin.sym} 820 500 0 0 {name=l84 lab=vss}
T {stage 1 NAND pull-down 1u: pre, the late input, sits at the output} 780 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNr1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l85 lab=r_m}
C {lab_pin.sym} 1020 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l87 lab=frame}
C {lab_pin.sym} 1020 500 0 0 {name=l88 lab=vss}
T {stage 1 NAND pull-down 1u: stack of 2} 980 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPr2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l90 lab=r_y}
C {lab_pin.sym} 1180 500 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 1220 500 0 0 {name=l92 lab=vdd}
T {precharge 1u: high within half an oscillator cycle at slow} 1180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNr2a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l93 lab=r_y}
C {lab_pin.sym} 1420 530 0 0 {name=l94 lab=r_b}
C {lab_pin.sym} 1380 500 0 0 {name=l95 lab=r_x}
C {lab_pin.sym} 1420 500 0 0 {name=l96 lab=vss}
T {evaluate 1.5u: part of the clock-to-div delay} 1380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNr2b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=r_b}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=ck}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vss}
T {evaluate 1.5u: part of the clock-to-div delay} -20 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MPr3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l102 lab=r_qb}
C {lab_pin.sym} 180 750 0 0 {name=l103 lab=r_y}
C {lab_pin.sym} 220 750 0 0 {name=l104 lab=vdd}
T {stage 3 pull-up 2u against the 1.2u stack} 180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNr3a l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=r_qb}
C {lab_pin.sym} 420 780 0 0 {name=l106 lab=r_c}
C {lab_pin.sym} 380 750 0 0 {name=l107 lab=ck}
C {lab_pin.sym} 420 750 0 0 {name=l108 lab=vss}
T {stage 3 1.2u, weaker than stage 2} 380 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNr3b l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l109 lab=r_c}
C {lab_pin.sym} 620 780 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 580 750 0 0 {name=l111 lab=r_y}
C {lab_pin.sym} 620 750 0 0 {name=l112 lab=vss}
T {stage 3 1.2u, weaker than stage 2} 580 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPq l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l114 lab=q}
C {lab_pin.sym} 780 750 0 0 {name=l115 lab=r_qb}
C {lab_pin.sym} 820 750 0 0 {name=l116 lab=vdd}
T {output inverter 2u/1u: PFD input and 20 fF of wire} 780 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MNq l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1020 780 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l119 lab=r_qb}
C {lab_pin.sym} 1020 750 0 0 {name=l120 lab=vss}
T {output inverter 2u/1u: PFD input and 20 fF of wire} 980 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=d}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=l123 lab=pre}
C {lab_pin.sym} 150 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 300 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 1170 0 0 {name=l127 lab=q}
C {lab_pin.sym} 450 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l129 lab=prei}
C {lab_pin.sym} 600 1230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1200 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l131 lab=f_a}
C {lab_pin.sym} 750 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l133 lab=f_n1}
C {lab_pin.sym} 900 1230 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1200 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 0 {name=l135 lab=f_n2}
C {lab_pin.sym} 1050 1230 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l137 lab=f_b}
C {lab_pin.sym} 1200 1230 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1200 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1170 0 0 {name=l139 lab=f_qb}
C {lab_pin.sym} 1350 1230 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l141 lab=f_c}
C {lab_pin.sym} 0 1430 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1400 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 1370 0 0 {name=l143 lab=frame}
C {lab_pin.sym} 150 1430 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l145 lab=ckb}
C {lab_pin.sym} 300 1430 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1400 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 1370 0 0 {name=l147 lab=ck}
C {lab_pin.sym} 450 1430 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l149 lab=r_a}
C {lab_pin.sym} 600 1430 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1400 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1370 0 0 {name=l151 lab=r_x}
C {lab_pin.sym} 750 1430 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l153 lab=r_m}
C {lab_pin.sym} 900 1430 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1400 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 1370 0 0 {name=l155 lab=r_y}
C {lab_pin.sym} 1050 1430 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l157 lab=r_b}
C {lab_pin.sym} 1200 1430 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1400 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1370 0 0 {name=l159 lab=r_qb}
C {lab_pin.sym} 1350 1430 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l161 lab=r_c}
C {lab_pin.sym} 0 1630 0 0 {name=l162 lab=vss}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 1900 0 0 0.2 0.2 {}
T {Junction areas: the kit's defaults from w and ng (as = ad = 0)} 0 1960 0 0 0.2 0.2 {}
