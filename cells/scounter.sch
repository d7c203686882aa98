v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=load}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=s1}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=s0}
C {opin.sym} -400 -480 0 0 {name=p5 lab=mc}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPck l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clki}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one inverter: flip-flops take the falling edge of clk, 3 input periods before the prescaler samples mc} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNck l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=clki}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {one inverter: flip-flops take the falling edge of clk, 3 input periods before the prescaler samples mc} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPld l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=loadb}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=load}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNld l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=loadb}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=load}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNq1_00 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=q1_n1}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=q1_n00}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=load}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge small; stage 1 loads S or counts down} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNq1_01 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=q1_n00}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {stage 1 logic 0.9u: stack of 2} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNq1_10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=q1_n1}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=q1_n10}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=loadb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {stage 1 logic 0.9u: stack of 3} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNq1_11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=q1_n10}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=q1_n11}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {stage 1 logic 0.9u: stack of 3} 1380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNq1_12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=q1_n11}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=q0}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vss}
T {stage 1 logic 0.9u: stack of 3} -20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPq1_00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=q1_p0}
C {lab_pin.sym} 180 250 0 0 {name=l39 lab=load}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPq1_01 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 420 280 0 0 {name=l42 lab=q1_p0}
C {lab_pin.sym} 380 250 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPq1_10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=q1_p0}
C {lab_pin.sym} 620 280 0 0 {name=l46 lab=q1_p1}
C {lab_pin.sym} 580 250 0 0 {name=l47 lab=loadb}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 580 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPq1_11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l49 lab=q1_p0}
C {lab_pin.sym} 820 280 0 0 {name=l50 lab=q1_p1}
C {lab_pin.sym} 780 250 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 820 250 0 0 {name=l52 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPq1_12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l53 lab=q1_p0}
C {lab_pin.sym} 1020 280 0 0 {name=l54 lab=q1_p1}
C {lab_pin.sym} 980 250 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 1020 250 0 0 {name=l56 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 980 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPq1_ck l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l57 lab=q1_p1}
C {lab_pin.sym} 1220 280 0 0 {name=l58 lab=q1_n1}
C {lab_pin.sym} 1180 250 0 0 {name=l59 lab=clki}
C {lab_pin.sym} 1220 250 0 0 {name=l60 lab=vdd}
T {stage 1 clock, as wide as the logic above it} 1180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPq1_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l62 lab=q1_n2}
C {lab_pin.sym} 1380 250 0 0 {name=l63 lab=clki}
C {lab_pin.sym} 1420 250 0 0 {name=l64 lab=vdd}
T {precharge 0.8u: n2 is high well within half a clock} 1380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNq1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=q1_n2}
C {lab_pin.sym} 20 530 0 0 {name=l66 lab=q1_b}
C {lab_pin.sym} -20 500 0 0 {name=l67 lab=q1_n1}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} -20 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNq1_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l69 lab=q1_b}
C {lab_pin.sym} 220 530 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l71 lab=clki}
C {lab_pin.sym} 220 500 0 0 {name=l72 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPq1_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l74 lab=q1b}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=q1_n2}
C {lab_pin.sym} 420 500 0 0 {name=l76 lab=vdd}
T {stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack} 380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNq1_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l77 lab=q1b}
C {lab_pin.sym} 620 530 0 0 {name=l78 lab=q1_c}
C {lab_pin.sym} 580 500 0 0 {name=l79 lab=clki}
C {lab_pin.sym} 620 500 0 0 {name=l80 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 580 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNq1_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l81 lab=q1_c}
C {lab_pin.sym} 820 530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l83 lab=q1_n2}
C {lab_pin.sym} 820 500 0 0 {name=l84 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 780 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNq0_00 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l85 lab=q0_n1}
C {lab_pin.sym} 1020 530 0 0 {name=l86 lab=q0_n00}
C {lab_pin.sym} 980 500 0 0 {name=l87 lab=load}
C {lab_pin.sym} 1020 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNq0_01 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l89 lab=q0_n00}
C {lab_pin.sym} 1220 530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l91 lab=s0}
C {lab_pin.sym} 1220 500 0 0 {name=l92 lab=vss}
T {stage 1 logic 0.9u: stack of 2} 1180 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNq0_10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l93 lab=q0_n1}
C {lab_pin.sym} 1420 530 0 0 {name=l94 lab=q0_n10}
C {lab_pin.sym} 1380 500 0 0 {name=l95 lab=loadb}
C {lab_pin.sym} 1420 500 0 0 {name=l96 lab=vss}
T {stage 1 logic 0.9u: stack of 3} 1380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNq0_11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=q0_n10}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=q0_n11}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vss}
T {stage 1 logic 0.9u: stack of 3} -20 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=MNq0_12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l101 lab=q0_n11}
C {lab_pin.sym} 220 780 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 180 750 0 0 {name=l103 lab=q0b}
C {lab_pin.sym} 220 750 0 0 {name=l104 lab=vss}
T {stage 1 logic 0.9u: stack of 3} 180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MPq0_00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l106 lab=q0_p0}
C {lab_pin.sym} 380 750 0 0 {name=l107 lab=load}
C {lab_pin.sym} 420 750 0 0 {name=l108 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 380 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPq0_01 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l110 lab=q0_p0}
C {lab_pin.sym} 580 750 0 0 {name=l111 lab=s0}
C {lab_pin.sym} 620 750 0 0 {name=l112 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 580 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPq0_10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l113 lab=q0_p0}
C {lab_pin.sym} 820 780 0 0 {name=l114 lab=q0_p1}
C {lab_pin.sym} 780 750 0 0 {name=l115 lab=loadb}
C {lab_pin.sym} 820 750 0 0 {name=l116 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 780 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPq0_11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l117 lab=q0_p0}
C {lab_pin.sym} 1020 780 0 0 {name=l118 lab=q0_p1}
C {lab_pin.sym} 980 750 0 0 {name=l119 lab=q1}
C {lab_pin.sym} 1020 750 0 0 {name=l120 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 980 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MPq0_12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l121 lab=q0_p0}
C {lab_pin.sym} 1220 780 0 0 {name=l122 lab=q0_p1}
C {lab_pin.sym} 1180 750 0 0 {name=l123 lab=q0b}
C {lab_pin.sym} 1220 750 0 0 {name=l124 lab=vdd}
T {stage 1 logic 1.2u: 3 PMOS in series with the clock} 1180 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 750 0 0 {name=MPq0_ck l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 720 0 0 {name=l125 lab=q0_p1}
C {lab_pin.sym} 1420 780 0 0 {name=l126 lab=q0_n1}
C {lab_pin.sym} 1380 750 0 0 {name=l127 lab=clki}
C {lab_pin.sym} 1420 750 0 0 {name=l128 lab=vdd}
T {stage 1 clock, as wide as the logic above it} 1380 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPq0_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=q0_n2}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=clki}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
T {precharge 0.8u: n2 is high well within half a clock} -20 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNq0_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l133 lab=q0_n2}
C {lab_pin.sym} 220 1030 0 0 {name=l134 lab=q0_b}
C {lab_pin.sym} 180 1000 0 0 {name=l135 lab=q0_n1}
C {lab_pin.sym} 220 1000 0 0 {name=l136 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 180 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNq0_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=q0_b}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=clki}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPq0_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l142 lab=q0b}
C {lab_pin.sym} 580 1000 0 0 {name=l143 lab=q0_n2}
C {lab_pin.sym} 620 1000 0 0 {name=l144 lab=vdd}
T {stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack} 580 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNq0_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l145 lab=q0b}
C {lab_pin.sym} 820 1030 0 0 {name=l146 lab=q0_c}
C {lab_pin.sym} 780 1000 0 0 {name=l147 lab=clki}
C {lab_pin.sym} 820 1000 0 0 {name=l148 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 780 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNq0_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l149 lab=q0_c}
C {lab_pin.sym} 1020 1030 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l151 lab=q0_n2}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 980 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPq1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 1180 1000 0 0 {name=l155 lab=q1b}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vdd}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} 1180 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNq1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l157 lab=q1}
C {lab_pin.sym} 1420 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=q1b}
C {lab_pin.sym} 1420 1000 0 0 {name=l160 lab=vss}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} 1380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPq0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l162 lab=q0}
C {lab_pin.sym} -20 1250 0 0 {name=l163 lab=q0b}
C {lab_pin.sym} 20 1250 0 0 {name=l164 lab=vdd}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} -20 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=MNq0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l165 lab=q0}
C {lab_pin.sym} 220 1280 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 1250 0 0 {name=l167 lab=q0b}
C {lab_pin.sym} 220 1250 0 0 {name=l168 lab=vss}
T {inverter 0.3u/0.6u, PMOS twice NMOS for equal edges} 180 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MNmq_00 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l169 lab=mq_n1}
C {lab_pin.sym} 420 1280 0 0 {name=l170 lab=mq_n00}
C {lab_pin.sym} 380 1250 0 0 {name=l171 lab=load}
C {lab_pin.sym} 420 1250 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MNmq_01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l173 lab=mq_n00}
C {lab_pin.sym} 620 1280 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 580 1250 0 0 {name=l175 lab=s1}
C {lab_pin.sym} 620 1250 0 0 {name=l176 lab=vss}
T {stage 1 logic 0.6u: stack of 2} 580 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MNmq_10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l177 lab=mq_n1}
C {lab_pin.sym} 820 1280 0 0 {name=l178 lab=mq_n10}
C {lab_pin.sym} 780 1250 0 0 {name=l179 lab=load}
C {lab_pin.sym} 820 1250 0 0 {name=l180 lab=vss}
T {stage 1 logic 0.6u: stack of 2} 780 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MNmq_11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l181 lab=mq_n10}
C {lab_pin.sym} 1020 1280 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 980 1250 0 0 {name=l183 lab=s0}
C {lab_pin.sym} 1020 1250 0 0 {name=l184 lab=vss}
T {stage 1 logic 0.6u: stack of 2} 980 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MNmq_20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l185 lab=mq_n1}
C {lab_pin.sym} 1220 1280 0 0 {name=l186 lab=mq_n20}
C {lab_pin.sym} 1180 1250 0 0 {name=l187 lab=loadb}
C {lab_pin.sym} 1220 1250 0 0 {name=l188 lab=vss}
T {stage 1 logic 0.6u: stack of 2} 1180 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=MNmq_21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 0 {name=l189 lab=mq_n20}
C {lab_pin.sym} 1420 1280 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1380 1250 0 0 {name=l191 lab=q1}
C {lab_pin.sym} 1420 1250 0 0 {name=l192 lab=vss}
T {stage 1 logic 0.6u: stack of 2} 1380 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPmq_00 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l194 lab=mq_p0}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=load}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} -20 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPmq_01 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 220 1530 0 0 {name=l198 lab=mq_p0}
C {lab_pin.sym} 180 1500 0 0 {name=l199 lab=s1}
C {lab_pin.sym} 220 1500 0 0 {name=l200 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} 180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPmq_10 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l201 lab=mq_p0}
C {lab_pin.sym} 420 1530 0 0 {name=l202 lab=mq_p1}
C {lab_pin.sym} 380 1500 0 0 {name=l203 lab=load}
C {lab_pin.sym} 420 1500 0 0 {name=l204 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} 380 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPmq_11 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l205 lab=mq_p0}
C {lab_pin.sym} 620 1530 0 0 {name=l206 lab=mq_p1}
C {lab_pin.sym} 580 1500 0 0 {name=l207 lab=s0}
C {lab_pin.sym} 620 1500 0 0 {name=l208 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} 580 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPmq_20 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l209 lab=mq_p1}
C {lab_pin.sym} 820 1530 0 0 {name=l210 lab=mq_p2}
C {lab_pin.sym} 780 1500 0 0 {name=l211 lab=loadb}
C {lab_pin.sym} 820 1500 0 0 {name=l212 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} 780 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MPmq_21 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l213 lab=mq_p1}
C {lab_pin.sym} 1020 1530 0 0 {name=l214 lab=mq_p2}
C {lab_pin.sym} 980 1500 0 0 {name=l215 lab=q1}
C {lab_pin.sym} 1020 1500 0 0 {name=l216 lab=vdd}
T {stage 1 logic 1.8u: 4 PMOS in series with the clock} 980 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPmq_ck l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l217 lab=mq_p2}
C {lab_pin.sym} 1220 1530 0 0 {name=l218 lab=mq_n1}
C {lab_pin.sym} 1180 1500 0 0 {name=l219 lab=clki}
C {lab_pin.sym} 1220 1500 0 0 {name=l220 lab=vdd}
T {stage 1 clock, as wide as the logic above it} 1180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPmq_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1420 1530 0 0 {name=l222 lab=mq_n2}
C {lab_pin.sym} 1380 1500 0 0 {name=l223 lab=clki}
C {lab_pin.sym} 1420 1500 0 0 {name=l224 lab=vdd}
T {precharge 0.8u: n2 is high well within half a clock} 1380 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MNmq_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l225 lab=mq_n2}
C {lab_pin.sym} 20 1780 0 0 {name=l226 lab=mq_b}
C {lab_pin.sym} -20 1750 0 0 {name=l227 lab=mq_n1}
C {lab_pin.sym} 20 1750 0 0 {name=l228 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} -20 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1750 0 0 {name=MNmq_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 0 {name=l229 lab=mq_b}
C {lab_pin.sym} 220 1780 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 180 1750 0 0 {name=l231 lab=clki}
C {lab_pin.sym} 220 1750 0 0 {name=l232 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 180 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=MPmq_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 420 1780 0 0 {name=l234 lab=mcb}
C {lab_pin.sym} 380 1750 0 0 {name=l235 lab=mq_n2}
C {lab_pin.sym} 420 1750 0 0 {name=l236 lab=vdd}
T {stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack} 380 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MNmq_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l237 lab=mcb}
C {lab_pin.sym} 620 1780 0 0 {name=l238 lab=mq_c}
C {lab_pin.sym} 580 1750 0 0 {name=l239 lab=clki}
C {lab_pin.sym} 620 1750 0 0 {name=l240 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 580 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MNmq_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 0 {name=l241 lab=mq_c}
C {lab_pin.sym} 820 1780 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 780 1750 0 0 {name=l243 lab=mq_n2}
C {lab_pin.sym} 820 1750 0 0 {name=l244 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 780 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=MPmc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1020 1780 0 0 {name=l246 lab=mc}
C {lab_pin.sym} 980 1750 0 0 {name=l247 lab=mcb}
C {lab_pin.sym} 1020 1750 0 0 {name=l248 lab=vdd}
T {one inverter after the flip-flop: mc is timing-critical} 980 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MNmc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l249 lab=mc}
C {lab_pin.sym} 1220 1780 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1180 1750 0 0 {name=l251 lab=mcb}
C {lab_pin.sym} 1220 1750 0 0 {name=l252 lab=vss}
T {one inverter after the flip-flop: mc is timing-critical} 1180 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l253 lab=clk}
C {lab_pin.sym} 0 2230 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 2170 0 0 {name=l255 lab=load}
C {lab_pin.sym} 150 2230 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l257 lab=s1}
C {lab_pin.sym} 300 2230 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2200 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 2170 0 0 {name=l259 lab=s0}
C {lab_pin.sym} 450 2230 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l261 lab=mc}
C {lab_pin.sym} 600 2230 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2200 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2170 0 0 {name=l263 lab=clki}
C {lab_pin.sym} 750 2230 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l265 lab=loadb}
C {lab_pin.sym} 900 2230 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2170 0 0 {name=l267 lab=mcb}
C {lab_pin.sym} 1050 2230 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2200 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l269 lab=mq_b}
C {lab_pin.sym} 1200 2230 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2200 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2170 0 0 {name=l271 lab=mq_c}
C {lab_pin.sym} 1350 2230 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2200 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2170 0 0 {name=l273 lab=mq_n00}
C {lab_pin.sym} 1500 2230 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2200 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 2170 0 0 {name=l275 lab=mq_n1}
C {lab_pin.sym} 1650 2230 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l277 lab=mq_n10}
C {lab_pin.sym} 0 2430 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2400 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2370 0 0 {name=l279 lab=mq_n2}
C {lab_pin.sym} 150 2430 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l281 lab=mq_n20}
C {lab_pin.sym} 300 2430 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2400 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2370 0 0 {name=l283 lab=mq_p0}
C {lab_pin.sym} 450 2430 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l285 lab=mq_p1}
C {lab_pin.sym} 600 2430 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2400 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2370 0 0 {name=l287 lab=mq_p2}
C {lab_pin.sym} 750 2430 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l289 lab=q0}
C {lab_pin.sym} 900 2430 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2400 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2370 0 0 {name=l291 lab=q0_b}
C {lab_pin.sym} 1050 2430 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l293 lab=q0_c}
C {lab_pin.sym} 1200 2430 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2400 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2370 0 0 {name=l295 lab=q0_n00}
C {lab_pin.sym} 1350 2430 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l297 lab=q0_n1}
C {lab_pin.sym} 1500 2430 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2400 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 2370 0 0 {name=l299 lab=q0_n10}
C {lab_pin.sym} 1650 2430 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l301 lab=q0_n11}
C {lab_pin.sym} 0 2630 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2600 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2570 0 0 {name=l303 lab=q0_n2}
C {lab_pin.sym} 150 2630 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l305 lab=q0_p0}
C {lab_pin.sym} 300 2630 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2600 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2570 0 0 {name=l307 lab=q0_p1}
C {lab_pin.sym} 450 2630 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l309 lab=q0b}
C {lab_pin.sym} 600 2630 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2600 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2570 0 0 {name=l311 lab=q1}
C {lab_pin.sym} 750 2630 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l313 lab=q1_b}
C {lab_pin.sym} 900 2630 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2600 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 2570 0 0 {name=l315 lab=q1_c}
C {lab_pin.sym} 1050 2630 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l317 lab=q1_n00}
C {lab_pin.sym} 1200 2630 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2600 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 2570 0 0 {name=l319 lab=q1_n1}
C {lab_pin.sym} 1350 2630 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2600 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l321 lab=q1_n10}
C {lab_pin.sym} 1500 2630 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2600 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 2570 0 0 {name=l323 lab=q1_n11}
C {lab_pin.sym} 1650 2630 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l325 lab=q1_n2}
C {lab_pin.sym} 0 2830 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2800 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 150 2770 0 0 {name=l327 lab=q1_p0}
C {lab_pin.sym} 150 2830 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2770 0 0 {name=l329 lab=q1_p1}
C {lab_pin.sym} 300 2830 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2800 0 0 {name=C40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 2770 0 0 {name=l331 lab=q1b}
C {lab_pin.sym} 450 2830 0 0 {name=l332 lab=vss}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 3050 0 0 0.2 0.2 {}
