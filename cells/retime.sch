v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -540 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPck l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clki}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one inverter: falling edge of clk, as the counters} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNck l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=clki}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {one inverter: falling edge of clk, as the counters} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPr_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=r_a}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=d}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge small} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPr_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=r_a}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=r_n1}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clki}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {stage 1 pull-up 1u: two PMOS in series} 580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNr_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=r_n1}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=d}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {stage 1 pull-down, single device} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPr_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=r_n2}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=clki}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {precharge 0.8u: n2 is high well within half a clock} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNr_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=r_n2}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=r_b}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=r_n1}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNr_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=r_b}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=clki}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {evaluate 1u: n2 falls before stage 3 samples it} 1380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPr_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=qb}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=r_n2}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack} -20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNr_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 220 280 0 0 {name=l38 lab=r_c}
C {lab_pin.sym} 180 250 0 0 {name=l39 lab=clki}
C {lab_pin.sym} 220 250 0 0 {name=l40 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 180 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNr_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l41 lab=r_c}
C {lab_pin.sym} 420 280 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l43 lab=r_n2}
C {lab_pin.sym} 420 250 0 0 {name=l44 lab=vss}
T {stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge} 380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPq l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l46 lab=q}
C {lab_pin.sym} 580 250 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 620 250 0 0 {name=l48 lab=vdd}
T {drives the PFD input and wire} 580 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNq l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l49 lab=q}
C {lab_pin.sym} 820 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 820 250 0 0 {name=l52 lab=vss}
T {drives the PFD input and wire} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l53 lab=d}
C {lab_pin.sym} 0 730 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 700 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 670 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 150 730 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l57 lab=q}
C {lab_pin.sym} 300 730 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 700 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 670 0 0 {name=l59 lab=clki}
C {lab_pin.sym} 450 730 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 600 730 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 700 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 670 0 0 {name=l63 lab=r_a}
C {lab_pin.sym} 750 730 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l65 lab=r_b}
C {lab_pin.sym} 900 730 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 700 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 670 0 0 {name=l67 lab=r_c}
C {lab_pin.sym} 1050 730 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l69 lab=r_n1}
C {lab_pin.sym} 1200 730 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 700 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 670 0 0 {name=l71 lab=r_n2}
C {lab_pin.sym} 1350 730 0 0 {name=l72 lab=vss}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 950 0 0 0.2 0.2 {}
