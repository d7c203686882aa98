v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/scounter.py. Edit the description and draw again, not this file.} -340 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 30 0 0 {name=MPck l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 170 0 0 {name=MNck l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 420 0 0 {name=MPld l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 560 0 0 {name=MNld l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPq1_00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPq1_01 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPq1_10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 110 0 0 {name=MPq1_11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 110 0 0 {name=MPq1_12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPq1_ck l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=MNq1_00 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNq1_01 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 330 0 0 {name=MNq1_10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=MNq1_11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 550 0 0 {name=MNq1_12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 100 0 0 {name=MPq1_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 330 0 0 {name=MNq1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 440 0 0 {name=MNq1_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPq1_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=MNq1_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MNq1_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 190 0 0 {name=MPq1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 330 0 0 {name=MNq1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPq0_00 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=MPq0_01 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1010 0 0 {name=MPq0_10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1010 0 0 {name=MPq0_11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1010 0 0 {name=MPq0_12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPq0_ck l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1230 0 0 {name=MNq0_00 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MNq0_01 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1230 0 0 {name=MNq0_10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1340 0 0 {name=MNq0_11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1450 0 0 {name=MNq0_12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 1000 0 0 {name=MPq0_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 1230 0 0 {name=MNq0_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 1340 0 0 {name=MNq0_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPq0_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1230 0 0 {name=MNq0_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MNq0_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 1090 0 0 {name=MPq0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1230 0 0 {name=MNq0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPmq_00 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1800 0 0 {name=MPmq_01 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1910 0 0 {name=MPmq_10 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1910 0 0 {name=MPmq_11 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MPmq_20 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2020 0 0 {name=MPmq_21 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2130 0 0 {name=MPmq_ck l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MNmq_00 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=MNmq_01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2240 0 0 {name=MNmq_10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2350 0 0 {name=MNmq_11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2240 0 0 {name=MNmq_20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2350 0 0 {name=MNmq_21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 2010 0 0 {name=MPmq_3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 2240 0 0 {name=MNmq_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 2350 0 0 {name=MNmq_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2010 0 0 {name=MPmq_4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=MNmq_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2350 0 0 {name=MNmq_5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 2100 0 0 {name=MPmc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 2240 0 0 {name=MNmc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 2800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 2800 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 2800 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 2800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 2800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 2800 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 2800 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 2800 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 2800 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 2800 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1020 2800 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 2800 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 2800 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 2800 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 2800 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 3000 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 3000 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 3000 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 3000 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 3000 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 3000 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 3000 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 3000 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 3000 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1020 3000 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 3000 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 3000 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 3000 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 3200 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 3200 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -60 3200 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 3200 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 3200 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 3200 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 3200 0 0 {name=C40 model=cparasitic C=1f spiceprefix=X}
C {ipin.sym} -480 100 0 0 {name=p1 lab=clk}
C {ipin.sym} -480 490 0 0 {name=p2 lab=load}
C {ipin.sym} -200 440 0 0 {name=p3 lab=s1}
C {ipin.sym} -200 1340 0 0 {name=p4 lab=s0}
C {opin.sym} 1060 2170 0 0 {name=p5 lab=mc}
C {iopin.sym} -480 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -480 -200 0 0 {name=p7 lab=vss}
N -480 100 -470 100 {lab=clk}
N -480 490 -470 490 {lab=load}
N -470 30 -360 30 {lab=clk}
N -470 30 -470 100 {lab=clk}
N -470 420 -370 420 {lab=load}
N -470 420 -470 490 {lab=load}
N -370 420 -340 420 {lab=load}
N -370 420 -370 560 {lab=load}
N -370 560 -340 560 {lab=load}
N -360 30 -340 30 {lab=clk}
N -360 30 -360 170 {lab=clk}
N -360 170 -340 170 {lab=clk}
N -300 -10 -290 -10 {lab=vdd}
N -300 -10 -300 0 {lab=vdd}
N -300 30 -290 30 {lab=vdd}
N -300 60 -300 70 {lab=clki}
N -300 70 -300 140 {lab=clki}
N -300 170 -290 170 {lab=vss}
N -300 200 -300 210 {lab=vss}
N -300 210 -290 210 {lab=vss}
N -300 380 -290 380 {lab=vdd}
N -300 380 -300 390 {lab=vdd}
N -300 420 -290 420 {lab=vdd}
N -300 450 -300 460 {lab=loadb}
N -300 460 -300 530 {lab=loadb}
N -300 560 -290 560 {lab=vss}
N -300 590 -300 600 {lab=vss}
N -300 600 -290 600 {lab=vss}
N -300 2760 -300 2770 {lab=clk}
N -300 2830 -300 2840 {lab=vss}
N -300 2840 -180 2840 {lab=vss}
N -300 3030 -300 3040 {lab=vss}
N -300 3040 -180 3040 {lab=vss}
N -300 3230 -300 3240 {lab=vss}
N -300 3240 -180 3240 {lab=vss}
N -290 -10 -290 30 {lab=vdd}
N -290 170 -290 210 {lab=vss}
N -290 380 -290 420 {lab=vdd}
N -290 560 -290 600 {lab=vss}
N -200 440 -20 440 {lab=s1}
N -200 1340 -20 1340 {lab=s0}
N -180 2760 -180 2770 {lab=load}
N -180 2830 -180 2840 {lab=vss}
N -180 2840 -60 2840 {lab=vss}
N -180 3030 -180 3040 {lab=vss}
N -180 3040 -60 3040 {lab=vss}
N -180 3230 -180 3240 {lab=vss}
N -180 3240 -60 3240 {lab=vss}
N -60 2830 -60 2840 {lab=vss}
N -60 2840 60 2840 {lab=vss}
N -60 3030 -60 3040 {lab=vss}
N -60 3040 60 3040 {lab=vss}
N -60 3230 -60 3240 {lab=vss}
N -60 3240 60 3240 {lab=vss}
N -50 1800 -20 1800 {lab=load}
N -50 1800 -50 1910 {lab=load}
N -50 1910 -20 1910 {lab=load}
N -30 2240 -20 2240 {lab=load}
N -30 2240 -30 2280 {lab=load}
N -30 2280 110 2280 {lab=load}
N 20 -40 30 -40 {lab=vdd}
N 20 -40 20 -30 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 20 30 20 40 {lab=q1_p0}
N 20 40 170 40 {lab=q1_p0}
N 20 40 20 80 {lab=q1_p0}
N 20 110 30 110 {lab=vdd}
N 20 140 20 150 {lab=q1_p1}
N 20 150 180 150 {lab=q1_p1}
N 20 150 20 190 {lab=q1_p1}
N 20 220 30 220 {lab=vdd}
N 20 250 20 260 {lab=q1_n1}
N 20 260 20 290 {lab=q1_n1}
N 20 290 180 290 {lab=q1_n1}
N 20 290 20 300 {lab=q1_n1}
N 20 330 30 330 {lab=vss}
N 20 360 20 370 {lab=q1_n00}
N 20 370 20 410 {lab=q1_n00}
N 20 440 30 440 {lab=vss}
N 20 470 20 480 {lab=vss}
N 20 480 30 480 {lab=vss}
N 20 860 30 860 {lab=vdd}
N 20 860 20 870 {lab=vdd}
N 20 900 30 900 {lab=vdd}
N 20 930 20 940 {lab=q0_p0}
N 20 940 170 940 {lab=q0_p0}
N 20 940 20 980 {lab=q0_p0}
N 20 1010 30 1010 {lab=vdd}
N 20 1040 20 1050 {lab=q0_p1}
N 20 1050 180 1050 {lab=q0_p1}
N 20 1050 20 1090 {lab=q0_p1}
N 20 1120 30 1120 {lab=vdd}
N 20 1150 20 1160 {lab=q0_n1}
N 20 1160 20 1190 {lab=q0_n1}
N 20 1190 180 1190 {lab=q0_n1}
N 20 1190 20 1200 {lab=q0_n1}
N 20 1230 30 1230 {lab=vss}
N 20 1260 20 1270 {lab=q0_n00}
N 20 1270 20 1310 {lab=q0_n00}
N 20 1340 30 1340 {lab=vss}
N 20 1370 20 1380 {lab=vss}
N 20 1380 30 1380 {lab=vss}
N 20 1760 30 1760 {lab=vdd}
N 20 1760 20 1770 {lab=vdd}
N 20 1800 30 1800 {lab=vdd}
N 20 1830 20 1840 {lab=mq_p0}
N 20 1840 170 1840 {lab=mq_p0}
N 20 1840 20 1880 {lab=mq_p0}
N 20 1910 30 1910 {lab=vdd}
N 20 1940 20 1950 {lab=mq_p1}
N 20 1950 170 1950 {lab=mq_p1}
N 20 1950 20 1990 {lab=mq_p1}
N 20 2020 30 2020 {lab=vdd}
N 20 2050 20 2060 {lab=mq_p2}
N 20 2060 180 2060 {lab=mq_p2}
N 20 2060 20 2100 {lab=mq_p2}
N 20 2130 30 2130 {lab=vdd}
N 20 2160 20 2170 {lab=mq_n1}
N 20 2170 20 2200 {lab=mq_n1}
N 20 2200 180 2200 {lab=mq_n1}
N 20 2200 20 2210 {lab=mq_n1}
N 20 2240 30 2240 {lab=vss}
N 20 2270 20 2300 {lab=mq_n00}
N 20 2300 20 2320 {lab=mq_n00}
N 20 2350 30 2350 {lab=vss}
N 20 2380 20 2390 {lab=vss}
N 20 2390 30 2390 {lab=vss}
N 30 -40 30 0 {lab=vdd}
N 30 0 30 110 {lab=vdd}
N 30 110 30 220 {lab=vdd}
N 30 330 30 440 {lab=vss}
N 30 440 30 480 {lab=vss}
N 30 860 30 900 {lab=vdd}
N 30 900 30 1010 {lab=vdd}
N 30 1010 30 1120 {lab=vdd}
N 30 1230 30 1340 {lab=vss}
N 30 1340 30 1380 {lab=vss}
N 30 1760 30 1800 {lab=vdd}
N 30 1800 30 1910 {lab=vdd}
N 30 1910 30 2020 {lab=vdd}
N 30 2020 30 2130 {lab=vdd}
N 30 2240 30 2350 {lab=vss}
N 30 2350 30 2390 {lab=vss}
N 60 2830 60 2840 {lab=vss}
N 60 2840 180 2840 {lab=vss}
N 60 3030 60 3040 {lab=vss}
N 60 3040 180 3040 {lab=vss}
N 60 3230 60 3240 {lab=vss}
N 60 3240 180 3240 {lab=vss}
N 80 1910 140 1910 {lab=s0}
N 80 1910 80 2350 {lab=s0}
N 80 2350 140 2350 {lab=s0}
N 110 2240 140 2240 {lab=load}
N 110 2240 110 2280 {lab=load}
N 170 40 180 40 {lab=q1_p0}
N 170 40 170 70 {lab=q1_p0}
N 170 70 180 70 {lab=q1_p0}
N 170 940 180 940 {lab=q0_p0}
N 170 940 170 970 {lab=q0_p0}
N 170 970 180 970 {lab=q0_p0}
N 170 1840 180 1840 {lab=mq_p0}
N 170 1840 170 1870 {lab=mq_p0}
N 170 1870 180 1870 {lab=mq_p0}
N 170 1950 180 1950 {lab=mq_p1}
N 170 1950 170 1980 {lab=mq_p1}
N 170 1980 180 1980 {lab=mq_p1}
N 180 -40 190 -40 {lab=vdd}
N 180 -40 180 -30 {lab=vdd}
N 180 0 190 0 {lab=vdd}
N 180 30 180 40 {lab=q1_p0}
N 180 70 340 70 {lab=q1_p0}
N 180 70 180 80 {lab=q1_p0}
N 180 110 190 110 {lab=vdd}
N 180 140 180 150 {lab=q1_p1}
N 180 150 340 150 {lab=q1_p1}
N 180 290 240 290 {lab=q1_n1}
N 180 290 180 300 {lab=q1_n1}
N 180 330 190 330 {lab=vss}
N 180 360 180 370 {lab=q1_n10}
N 180 370 180 410 {lab=q1_n10}
N 180 440 190 440 {lab=vss}
N 180 470 180 480 {lab=q1_n11}
N 180 480 180 520 {lab=q1_n11}
N 180 550 190 550 {lab=vss}
N 180 580 180 590 {lab=vss}
N 180 590 190 590 {lab=vss}
N 180 860 190 860 {lab=vdd}
N 180 860 180 870 {lab=vdd}
N 180 900 190 900 {lab=vdd}
N 180 930 180 940 {lab=q0_p0}
N 180 970 340 970 {lab=q0_p0}
N 180 970 180 980 {lab=q0_p0}
N 180 1010 190 1010 {lab=vdd}
N 180 1040 180 1050 {lab=q0_p1}
N 180 1050 340 1050 {lab=q0_p1}
N 180 1190 240 1190 {lab=q0_n1}
N 180 1190 180 1200 {lab=q0_n1}
N 180 1230 190 1230 {lab=vss}
N 180 1260 180 1270 {lab=q0_n10}
N 180 1270 180 1310 {lab=q0_n10}
N 180 1340 190 1340 {lab=vss}
N 180 1370 180 1380 {lab=q0_n11}
N 180 1380 180 1420 {lab=q0_n11}
N 180 1450 190 1450 {lab=vss}
N 180 1480 180 1490 {lab=vss}
N 180 1490 190 1490 {lab=vss}
N 180 1760 190 1760 {lab=vdd}
N 180 1760 180 1770 {lab=vdd}
N 180 1800 190 1800 {lab=vdd}
N 180 1830 180 1840 {lab=mq_p0}
N 180 1870 180 1880 {lab=mq_p0}
N 180 1910 190 1910 {lab=vdd}
N 180 1940 180 1950 {lab=mq_p1}
N 180 1980 180 1990 {lab=mq_p1}
N 180 2020 190 2020 {lab=vdd}
N 180 2050 180 2060 {lab=mq_p2}
N 180 2200 340 2200 {lab=mq_n1}
N 180 2200 180 2210 {lab=mq_n1}
N 180 2240 190 2240 {lab=vss}
N 180 2270 180 2300 {lab=mq_n10}
N 180 2300 180 2320 {lab=mq_n10}
N 180 2350 190 2350 {lab=vss}
N 180 2380 180 2390 {lab=vss}
N 180 2390 190 2390 {lab=vss}
N 180 2830 180 2840 {lab=vss}
N 180 2840 300 2840 {lab=vss}
N 180 3030 180 3040 {lab=vss}
N 180 3040 300 3040 {lab=vss}
N 180 3230 180 3240 {lab=vss}
N 180 3240 300 3240 {lab=vss}
N 190 -40 190 0 {lab=vdd}
N 190 0 190 110 {lab=vdd}
N 190 330 190 440 {lab=vss}
N 190 440 190 550 {lab=vss}
N 190 550 190 590 {lab=vss}
N 190 860 190 900 {lab=vdd}
N 190 900 190 1010 {lab=vdd}
N 190 1230 190 1340 {lab=vss}
N 190 1340 190 1450 {lab=vss}
N 190 1450 190 1490 {lab=vss}
N 190 1760 190 1800 {lab=vdd}
N 190 1800 190 1910 {lab=vdd}
N 190 1910 190 2020 {lab=vdd}
N 190 2240 190 2350 {lab=vss}
N 190 2350 190 2390 {lab=vss}
N 240 290 240 330 {lab=q1_n1}
N 240 330 590 330 {lab=q1_n1}
N 240 1190 240 1230 {lab=q0_n1}
N 240 1230 590 1230 {lab=q0_n1}
N 300 2830 300 2840 {lab=vss}
N 300 2840 420 2840 {lab=vss}
N 300 3030 300 3040 {lab=vss}
N 300 3040 420 3040 {lab=vss}
N 300 3230 300 3240 {lab=vss}
N 300 3240 420 3240 {lab=vss}
N 340 70 340 80 {lab=q1_p0}
N 340 110 370 110 {lab=vdd}
N 340 140 340 150 {lab=q1_p1}
N 340 970 340 980 {lab=q0_p0}
N 340 1010 370 1010 {lab=vdd}
N 340 1040 340 1050 {lab=q0_p1}
N 340 2200 400 2200 {lab=mq_n1}
N 340 2200 340 2210 {lab=mq_n1}
N 340 2240 350 2240 {lab=vss}
N 340 2270 340 2280 {lab=mq_n20}
N 340 2280 340 2320 {lab=mq_n20}
N 340 2350 350 2350 {lab=vss}
N 340 2380 340 2390 {lab=vss}
N 340 2390 350 2390 {lab=vss}
N 350 2240 350 2350 {lab=vss}
N 350 2350 350 2390 {lab=vss}
N 400 2200 400 2240 {lab=mq_n1}
N 400 2240 590 2240 {lab=mq_n1}
N 420 2830 420 2840 {lab=vss}
N 420 2840 540 2840 {lab=vss}
N 420 3030 420 3040 {lab=vss}
N 420 3040 540 3040 {lab=vss}
N 420 3230 420 3240 {lab=vss}
N 420 3240 540 3240 {lab=vss}
N 540 2830 540 2840 {lab=vss}
N 540 2840 660 2840 {lab=vss}
N 540 3030 540 3040 {lab=vss}
N 540 3040 660 3040 {lab=vss}
N 540 3230 540 3240 {lab=vss}
N 630 60 640 60 {lab=vdd}
N 630 60 630 70 {lab=vdd}
N 630 100 640 100 {lab=vdd}
N 630 130 630 140 {lab=q1_n2}
N 630 140 720 140 {lab=q1_n2}
N 630 140 630 290 {lab=q1_n2}
N 630 290 720 290 {lab=q1_n2}
N 630 290 630 300 {lab=q1_n2}
N 630 330 640 330 {lab=vss}
N 630 360 630 370 {lab=q1_b}
N 630 370 630 410 {lab=q1_b}
N 630 440 640 440 {lab=vss}
N 630 470 630 480 {lab=vss}
N 630 480 640 480 {lab=vss}
N 630 960 640 960 {lab=vdd}
N 630 960 630 970 {lab=vdd}
N 630 1000 640 1000 {lab=vdd}
N 630 1030 630 1040 {lab=q0_n2}
N 630 1040 720 1040 {lab=q0_n2}
N 630 1040 630 1190 {lab=q0_n2}
N 630 1190 720 1190 {lab=q0_n2}
N 630 1190 630 1200 {lab=q0_n2}
N 630 1230 640 1230 {lab=vss}
N 630 1260 630 1270 {lab=q0_b}
N 630 1270 630 1310 {lab=q0_b}
N 630 1340 640 1340 {lab=vss}
N 630 1370 630 1380 {lab=vss}
N 630 1380 640 1380 {lab=vss}
N 630 1970 640 1970 {lab=vdd}
N 630 1970 630 1980 {lab=vdd}
N 630 2010 640 2010 {lab=vdd}
N 630 2040 630 2050 {lab=mq_n2}
N 630 2050 720 2050 {lab=mq_n2}
N 630 2050 630 2200 {lab=mq_n2}
N 630 2200 720 2200 {lab=mq_n2}
N 630 2200 630 2210 {lab=mq_n2}
N 630 2240 640 2240 {lab=vss}
N 630 2270 630 2280 {lab=mq_b}
N 630 2280 630 2320 {lab=mq_b}
N 630 2350 640 2350 {lab=vss}
N 630 2380 630 2390 {lab=vss}
N 630 2390 640 2390 {lab=vss}
N 640 60 640 100 {lab=vdd}
N 640 330 640 440 {lab=vss}
N 640 440 640 480 {lab=vss}
N 640 960 640 1000 {lab=vdd}
N 640 1230 640 1340 {lab=vss}
N 640 1340 640 1380 {lab=vss}
N 640 1970 640 2010 {lab=vdd}
N 640 2240 640 2350 {lab=vss}
N 640 2350 640 2390 {lab=vss}
N 660 2830 660 2840 {lab=vss}
N 660 2840 780 2840 {lab=vss}
N 660 3030 660 3040 {lab=vss}
N 660 3040 780 3040 {lab=vss}
N 720 100 780 100 {lab=q1_n2}
N 720 100 720 140 {lab=q1_n2}
N 720 290 720 440 {lab=q1_n2}
N 720 440 780 440 {lab=q1_n2}
N 720 1000 780 1000 {lab=q0_n2}
N 720 1000 720 1040 {lab=q0_n2}
N 720 1190 720 1340 {lab=q0_n2}
N 720 1340 780 1340 {lab=q0_n2}
N 720 2010 780 2010 {lab=mq_n2}
N 720 2010 720 2050 {lab=mq_n2}
N 720 2200 720 2350 {lab=mq_n2}
N 720 2350 780 2350 {lab=mq_n2}
N 780 2830 780 2840 {lab=vss}
N 780 2840 900 2840 {lab=vss}
N 780 3030 780 3040 {lab=vss}
N 780 3040 900 3040 {lab=vss}
N 820 60 830 60 {lab=vdd}
N 820 60 820 70 {lab=vdd}
N 820 100 830 100 {lab=vdd}
N 820 130 820 140 {lab=q1b}
N 820 140 820 190 {lab=q1b}
N 820 190 960 190 {lab=q1b}
N 820 190 820 300 {lab=q1b}
N 820 330 830 330 {lab=vss}
N 820 360 820 370 {lab=q1_c}
N 820 370 820 410 {lab=q1_c}
N 820 440 830 440 {lab=vss}
N 820 470 820 480 {lab=vss}
N 820 480 830 480 {lab=vss}
N 820 960 830 960 {lab=vdd}
N 820 960 820 970 {lab=vdd}
N 820 1000 830 1000 {lab=vdd}
N 820 1030 820 1040 {lab=q0b}
N 820 1040 820 1090 {lab=q0b}
N 820 1090 960 1090 {lab=q0b}
N 820 1090 820 1200 {lab=q0b}
N 820 1230 830 1230 {lab=vss}
N 820 1260 820 1270 {lab=q0_c}
N 820 1270 820 1310 {lab=q0_c}
N 820 1340 830 1340 {lab=vss}
N 820 1370 820 1380 {lab=vss}
N 820 1380 830 1380 {lab=vss}
N 820 1970 830 1970 {lab=vdd}
N 820 1970 820 1980 {lab=vdd}
N 820 2010 830 2010 {lab=vdd}
N 820 2040 820 2050 {lab=mcb}
N 820 2050 820 2100 {lab=mcb}
N 820 2100 960 2100 {lab=mcb}
N 820 2100 820 2210 {lab=mcb}
N 820 2240 830 2240 {lab=vss}
N 820 2270 820 2280 {lab=mq_c}
N 820 2280 820 2320 {lab=mq_c}
N 820 2350 830 2350 {lab=vss}
N 820 2380 820 2390 {lab=vss}
N 820 2390 830 2390 {lab=vss}
N 830 60 830 100 {lab=vdd}
N 830 330 830 440 {lab=vss}
N 830 440 830 480 {lab=vss}
N 830 960 830 1000 {lab=vdd}
N 830 1230 830 1340 {lab=vss}
N 830 1340 830 1380 {lab=vss}
N 830 1970 830 2010 {lab=vdd}
N 830 2240 830 2350 {lab=vss}
N 830 2350 830 2390 {lab=vss}
N 900 2830 900 2840 {lab=vss}
N 900 2840 1020 2840 {lab=vss}
N 900 3030 900 3040 {lab=vss}
N 900 3040 1020 3040 {lab=vss}
N 960 190 970 190 {lab=q1b}
N 960 190 960 330 {lab=q1b}
N 960 330 970 330 {lab=q1b}
N 960 1090 970 1090 {lab=q0b}
N 960 1090 960 1230 {lab=q0b}
N 960 1230 970 1230 {lab=q0b}
N 960 2100 970 2100 {lab=mcb}
N 960 2100 960 2240 {lab=mcb}
N 960 2240 970 2240 {lab=mcb}
N 1010 150 1020 150 {lab=vdd}
N 1010 150 1010 160 {lab=vdd}
N 1010 190 1020 190 {lab=vdd}
N 1010 220 1010 230 {lab=q1}
N 1010 230 1010 300 {lab=q1}
N 1010 330 1020 330 {lab=vss}
N 1010 360 1010 370 {lab=vss}
N 1010 370 1020 370 {lab=vss}
N 1010 1050 1020 1050 {lab=vdd}
N 1010 1050 1010 1060 {lab=vdd}
N 1010 1090 1020 1090 {lab=vdd}
N 1010 1120 1010 1130 {lab=q0}
N 1010 1130 1010 1200 {lab=q0}
N 1010 1230 1020 1230 {lab=vss}
N 1010 1260 1010 1270 {lab=vss}
N 1010 1270 1020 1270 {lab=vss}
N 1010 2060 1020 2060 {lab=vdd}
N 1010 2060 1010 2070 {lab=vdd}
N 1010 2100 1020 2100 {lab=vdd}
N 1010 2130 1010 2170 {lab=mc}
N 1010 2170 1060 2170 {lab=mc}
N 1010 2170 1010 2210 {lab=mc}
N 1010 2240 1020 2240 {lab=vss}
N 1010 2270 1010 2280 {lab=vss}
N 1010 2280 1020 2280 {lab=vss}
N 1020 150 1020 190 {lab=vdd}
N 1020 330 1020 370 {lab=vss}
N 1020 1050 1020 1090 {lab=vdd}
N 1020 1230 1020 1270 {lab=vss}
N 1020 2060 1020 2100 {lab=vdd}
N 1020 2240 1020 2280 {lab=vss}
N 1020 2830 1020 2840 {lab=vss}
N 1020 2840 1140 2840 {lab=vss}
N 1020 3030 1020 3040 {lab=vss}
N 1020 3040 1140 3040 {lab=vss}
N 1140 2830 1140 2840 {lab=vss}
N 1140 2840 1260 2840 {lab=vss}
N 1140 3030 1140 3040 {lab=vss}
N 1140 3040 1260 3040 {lab=vss}
N 1260 2830 1260 2840 {lab=vss}
N 1260 2840 1380 2840 {lab=vss}
N 1260 3030 1260 3040 {lab=vss}
N 1260 3040 1380 3040 {lab=vss}
N 1380 2830 1380 2840 {lab=vss}
N 1380 2840 1500 2840 {lab=vss}
N 1380 3030 1380 3040 {lab=vss}
N 1380 3040 1500 3040 {lab=vss}
N 1500 2830 1500 2840 {lab=vss}
N 1500 3030 1500 3040 {lab=vss}
C {lab_pin.sym} -300 -10 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 380 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -40 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 860 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 1760 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -40 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 860 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 1760 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 370 110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 370 1010 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 630 60 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 630 960 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 630 1970 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 60 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 820 960 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 1970 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1010 150 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1010 1050 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1010 2060 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} -300 210 3 0 {name=l20 lab=vss}
C {lab_pin.sym} -300 600 3 0 {name=l21 lab=vss}
C {lab_pin.sym} -300 2840 3 0 {name=l22 lab=vss}
C {lab_pin.sym} -300 3040 3 0 {name=l23 lab=vss}
C {lab_pin.sym} -300 3240 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 480 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 1380 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 2390 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 180 590 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 180 1490 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 180 2390 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 340 2390 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 630 480 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 630 1380 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 630 2390 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 480 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 1380 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 820 2390 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 1010 370 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 1010 1270 3 0 {name=l39 lab=vss}
C {lab_pin.sym} 1010 2280 3 0 {name=l40 lab=vss}
C {lab_pin.sym} 300 2770 1 0 {name=l41 lab=clki}
C {lab_pin.sym} -300 70 0 0 {name=l42 lab=clki}
C {lab_pin.sym} -20 220 0 0 {name=l43 lab=clki}
C {lab_pin.sym} -20 1120 0 0 {name=l44 lab=clki}
C {lab_pin.sym} -20 2130 0 0 {name=l45 lab=clki}
C {lab_pin.sym} 590 100 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 590 440 0 0 {name=l47 lab=clki}
C {lab_pin.sym} 590 1000 0 0 {name=l48 lab=clki}
C {lab_pin.sym} 590 1340 0 0 {name=l49 lab=clki}
C {lab_pin.sym} 590 2010 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 590 2350 0 0 {name=l51 lab=clki}
C {lab_pin.sym} 780 330 0 0 {name=l52 lab=clki}
C {lab_pin.sym} 780 1230 0 0 {name=l53 lab=clki}
C {lab_pin.sym} 780 2240 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 420 2770 1 0 {name=l55 lab=loadb}
C {lab_pin.sym} -300 460 0 0 {name=l56 lab=loadb}
C {lab_pin.sym} -20 110 0 0 {name=l57 lab=loadb}
C {lab_pin.sym} -20 1010 0 0 {name=l58 lab=loadb}
C {lab_pin.sym} -20 2020 0 0 {name=l59 lab=loadb}
C {lab_pin.sym} 140 330 0 0 {name=l60 lab=loadb}
C {lab_pin.sym} 140 1230 0 0 {name=l61 lab=loadb}
C {lab_pin.sym} 300 2240 0 0 {name=l62 lab=loadb}
C {lab_pin.sym} -180 2760 0 1 {name=l63 lab=load}
C {lab_pin.sym} -20 0 0 0 {name=l64 lab=load}
C {lab_pin.sym} -20 330 0 0 {name=l65 lab=load}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=load}
C {lab_pin.sym} -20 1230 0 0 {name=l67 lab=load}
C {lab_pin.sym} -50 1800 1 0 {name=l68 lab=load}
C {lab_pin.sym} -30 2240 0 0 {name=l69 lab=load}
C {lab_pin.sym} 1260 2970 1 0 {name=l70 lab=q1}
C {lab_pin.sym} 140 110 0 0 {name=l71 lab=q1}
C {lab_pin.sym} 140 440 0 0 {name=l72 lab=q1}
C {lab_pin.sym} 140 1010 0 0 {name=l73 lab=q1}
C {lab_pin.sym} 140 1340 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 140 2020 0 0 {name=l75 lab=q1}
C {lab_pin.sym} 300 2350 0 0 {name=l76 lab=q1}
C {lab_pin.sym} 1010 230 0 0 {name=l77 lab=q1}
C {lab_pin.sym} -60 2970 1 0 {name=l78 lab=q0}
C {lab_pin.sym} 140 550 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 300 110 0 0 {name=l80 lab=q0}
C {lab_pin.sym} 1010 1130 0 0 {name=l81 lab=q0}
C {lab_pin.sym} 1140 2970 1 0 {name=l82 lab=q0b}
C {lab_pin.sym} 140 1450 0 0 {name=l83 lab=q0b}
C {lab_pin.sym} 300 1010 0 0 {name=l84 lab=q0b}
C {lab_pin.sym} 820 1040 0 0 {name=l85 lab=q0b}
C {lab_pin.sym} 660 2770 1 0 {name=l86 lab=mq_b}
C {lab_pin.sym} 630 2280 0 0 {name=l87 lab=mq_b}
C {lab_pin.sym} 780 2770 1 0 {name=l88 lab=mq_c}
C {lab_pin.sym} 820 2280 0 0 {name=l89 lab=mq_c}
C {lab_pin.sym} 900 2770 1 0 {name=l90 lab=mq_n00}
C {lab_pin.sym} 20 2300 0 0 {name=l91 lab=mq_n00}
C {lab_pin.sym} 1140 2770 1 0 {name=l92 lab=mq_n10}
C {lab_pin.sym} 180 2300 0 0 {name=l93 lab=mq_n10}
C {lab_pin.sym} 1380 2770 1 0 {name=l94 lab=mq_n20}
C {lab_pin.sym} 340 2280 0 0 {name=l95 lab=mq_n20}
C {lab_pin.sym} 60 2970 1 0 {name=l96 lab=q0_b}
C {lab_pin.sym} 630 1270 0 0 {name=l97 lab=q0_b}
C {lab_pin.sym} 180 2970 1 0 {name=l98 lab=q0_c}
C {lab_pin.sym} 820 1270 0 0 {name=l99 lab=q0_c}
C {lab_pin.sym} 300 2970 1 0 {name=l100 lab=q0_n00}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=q0_n00}
C {lab_pin.sym} 540 2970 1 0 {name=l102 lab=q0_n10}
C {lab_pin.sym} 180 1270 0 0 {name=l103 lab=q0_n10}
C {lab_pin.sym} 660 2970 1 0 {name=l104 lab=q0_n11}
C {lab_pin.sym} 180 1380 0 0 {name=l105 lab=q0_n11}
C {lab_pin.sym} 1380 2970 1 0 {name=l106 lab=q1_b}
C {lab_pin.sym} 630 370 0 0 {name=l107 lab=q1_b}
C {lab_pin.sym} 1500 2970 1 0 {name=l108 lab=q1_c}
C {lab_pin.sym} 820 370 0 0 {name=l109 lab=q1_c}
C {lab_pin.sym} -300 3170 1 0 {name=l110 lab=q1_n00}
C {lab_pin.sym} 20 370 0 0 {name=l111 lab=q1_n00}
C {lab_pin.sym} -60 3170 1 0 {name=l112 lab=q1_n10}
C {lab_pin.sym} 180 370 0 0 {name=l113 lab=q1_n10}
C {lab_pin.sym} 60 3170 1 0 {name=l114 lab=q1_n11}
C {lab_pin.sym} 180 480 0 0 {name=l115 lab=q1_n11}
C {lab_pin.sym} 180 2770 1 0 {name=l116 lab=mc}
C {lab_pin.sym} 1500 2770 1 0 {name=l117 lab=mq_p0}
C {lab_pin.sym} 20 1840 0 0 {name=l118 lab=mq_p0}
C {lab_pin.sym} -300 2970 1 0 {name=l119 lab=mq_p1}
C {lab_pin.sym} 20 1950 0 0 {name=l120 lab=mq_p1}
C {lab_pin.sym} -180 2970 1 0 {name=l121 lab=mq_p2}
C {lab_pin.sym} 20 2060 0 0 {name=l122 lab=mq_p2}
C {lab_pin.sym} -300 2760 0 1 {name=l123 lab=clk}
C {lab_pin.sym} 540 2770 1 0 {name=l124 lab=mcb}
C {lab_pin.sym} 820 2050 0 0 {name=l125 lab=mcb}
C {lab_pin.sym} 540 3170 1 0 {name=l126 lab=q1b}
C {lab_pin.sym} 820 140 0 0 {name=l127 lab=q1b}
C {lab_pin.sym} 900 2970 1 0 {name=l128 lab=q0_p0}
C {lab_pin.sym} 20 940 0 0 {name=l129 lab=q0_p0}
C {lab_pin.sym} 1020 2970 1 0 {name=l130 lab=q0_p1}
C {lab_pin.sym} 20 1050 0 0 {name=l131 lab=q0_p1}
C {lab_pin.sym} 300 3170 1 0 {name=l132 lab=q1_p0}
C {lab_pin.sym} 20 40 0 0 {name=l133 lab=q1_p0}
C {lab_pin.sym} 420 3170 1 0 {name=l134 lab=q1_p1}
C {lab_pin.sym} 20 150 0 0 {name=l135 lab=q1_p1}
C {lab_pin.sym} 1260 2770 1 0 {name=l136 lab=mq_n2}
C {lab_pin.sym} 630 2050 0 0 {name=l137 lab=mq_n2}
C {lab_pin.sym} 780 2970 1 0 {name=l138 lab=q0_n2}
C {lab_pin.sym} 630 1040 0 0 {name=l139 lab=q0_n2}
C {lab_pin.sym} 180 3170 1 0 {name=l140 lab=q1_n2}
C {lab_pin.sym} 630 140 0 0 {name=l141 lab=q1_n2}
C {lab_pin.sym} 1020 2770 1 0 {name=l142 lab=mq_n1}
C {lab_pin.sym} 20 2170 0 0 {name=l143 lab=mq_n1}
C {lab_pin.sym} 420 2970 1 0 {name=l144 lab=q0_n1}
C {lab_pin.sym} 20 1160 0 0 {name=l145 lab=q0_n1}
C {lab_pin.sym} -180 3170 1 0 {name=l146 lab=q1_n1}
C {lab_pin.sym} 20 260 0 0 {name=l147 lab=q1_n1}
C {lab_pin.sym} 60 2770 1 0 {name=l148 lab=s0}
C {lab_pin.sym} 140 900 0 0 {name=l149 lab=s0}
C {lab_pin.sym} 80 1910 1 0 {name=l150 lab=s0}
C {lab_pin.sym} -60 2770 1 0 {name=l151 lab=s1}
C {lab_pin.sym} -20 2350 0 0 {name=l152 lab=s1}
C {lab_pin.sym} 140 0 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 140 1800 0 0 {name=l154 lab=s1}
T {one inverter: flip-flops
take the falling edge of
clk, 3 input periods
before the prescaler
samples mc} -340 260 0 0 0.15 0.15 {}
T {inverter 0.3u/0.6u, PMOS
twice NMOS for equal
edges} -340 650 0 0 0.15 0.15 {}
T {TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge
small; stage 1 loads S or counts down} -20 -200 0 0 0.15 0.15 {}
T {stage 1 logic 1.2u: 3 PMOS in
series with the clock} -20 -130 0 0 0.15 0.15 {}
T {stage 1 clock,
as wide as the
logic above it} 90 205 0 0 0.15 0.15 {}
T {stage 1 logic
0.9u: stack of 2} -20 680 0 0 0.15 0.15 {}
T {stage 1 logic
0.9u: stack of 3} 140 680 0 0 0.15 0.15 {}
T {precharge 0.8u: n2 is
high well within half a
clock} 590 -50 0 0 0.15 0.15 {}
T {evaluate 1u: n2 falls
before stage 3 samples
it} 590 550 0 0 0.15 0.15 {}
T {stage 3 pull-up 1.2u,
matched to the 0.6u NMOS
stack} 780 -50 0 0 0.15 0.15 {}
T {stage 3 pull-down 0.6u,
weaker than stage 2 so
qb dips little at the
edge} 780 550 0 0 0.15 0.15 {}
T {inverter 0.3u/0.6u, PMOS
twice NMOS for equal
edges} 970 420 0 0 0.15 0.15 {}
T {stage 1 logic 1.2u: 3 PMOS in
series with the clock} -20 770 0 0 0.15 0.15 {}
T {stage 1 clock,
as wide as the
logic above it} 90 1105 0 0 0.15 0.15 {}
T {stage 1 logic
0.9u: stack of 2} -20 1580 0 0 0.15 0.15 {}
T {stage 1 logic
0.9u: stack of 3} 140 1580 0 0 0.15 0.15 {}
T {precharge 0.8u: n2 is
high well within half a
clock} 590 850 0 0 0.15 0.15 {}
T {evaluate 1u: n2 falls
before stage 3 samples
it} 590 1450 0 0 0.15 0.15 {}
T {stage 3 pull-up 1.2u,
matched to the 0.6u NMOS
stack} 780 850 0 0 0.15 0.15 {}
T {stage 3 pull-down 0.6u,
weaker than stage 2 so
qb dips little at the
edge} 780 1450 0 0 0.15 0.15 {}
T {inverter 0.3u/0.6u, PMOS
twice NMOS for equal
edges} 970 1320 0 0 0.15 0.15 {}
T {stage 1 logic 1.8u: 4 PMOS in
series with the clock} -20 1670 0 0 0.15 0.15 {}
T {stage 1 clock,
as wide as the
logic above it} 90 2115 0 0 0.15 0.15 {}
T {stage 1 logic 0.6u: stack of 2} -20 2480 0 0 0.15 0.15 {}
T {precharge 0.8u: n2 is
high well within half a
clock} 590 1860 0 0 0.15 0.15 {}
T {evaluate 1u: n2 falls
before stage 3 samples
it} 590 2460 0 0 0.15 0.15 {}
T {stage 3 pull-up 1.2u,
matched to the 0.6u NMOS
stack} 780 1860 0 0 0.15 0.15 {}
T {stage 3 pull-down 0.6u,
weaker than stage 2 so
qb dips little at the
edge} 780 2460 0 0 0.15 0.15 {}
T {one inverter after the
flip-flop: mc is timing-
critical} 970 2330 0 0 0.15 0.15 {}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} -300 2720 0 0 0.2 0.2 {}
