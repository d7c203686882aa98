v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/lf.py. Edit the description and draw again, not this file.} -510 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 120 0 0 {name=R1 w=2e-6 l=52.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=C1a model=cap_cmim w=107.6e-6 l=107.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=C1b model=cap_cmim w=107.6e-6 l=107.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=C1c model=cap_cmim w=107.6e-6 l=107.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1d model=cap_cmim w=107.6e-6 l=107.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 0 3 0 {name=R3 w=2e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -80 700 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 640 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 480 0 0 {name=M3 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 640 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 480 0 0 {name=M4 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 130 1040 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 1040 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 390 1040 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 1040 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 650 1040 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 1000 0 0 0 {name=p2 lab=vctrl}
C {opin.sym} 520 380 0 0 {name=p3 lab=mid}
C {ipin.sym} -300 700 0 0 {name=p4 lab=preset}
C {ipin.sym} -300 560 0 0 {name=p5 lab=vpre}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=vss}
N -310 0 -300 0 {lab=in}
N -310 0 -310 20 {lab=in}
N -310 20 0 20 {lab=in}
N -300 560 -290 560 {lab=vpre}
N -300 700 -130 700 {lab=preset}
N -290 440 110 440 {lab=vpre}
N -290 440 -290 560 {lab=vpre}
N -130 640 130 640 {lab=preset}
N -130 640 -130 700 {lab=preset}
N -130 700 -120 700 {lab=preset}
N -40 700 -30 700 {lab=presetb}
N -30 700 50 700 {lab=presetb}
N 0 20 0 80 {lab=in}
N 0 80 90 80 {lab=in}
N 0 80 0 110 {lab=in}
N 50 480 140 480 {lab=presetb}
N 50 480 50 520 {lab=presetb}
N 50 520 270 520 {lab=presetb}
N 50 520 50 700 {lab=presetb}
N 90 80 240 80 {lab=in}
N 90 80 90 540 {lab=in}
N 90 540 180 540 {lab=in}
N 110 440 180 440 {lab=vpre}
N 110 440 110 700 {lab=vpre}
N 110 700 180 700 {lab=vpre}
N 130 640 140 640 {lab=preset}
N 130 640 130 680 {lab=preset}
N 130 680 270 680 {lab=preset}
N 180 440 730 440 {lab=vpre}
N 180 440 180 450 {lab=vpre}
N 180 480 210 480 {lab=vdd}
N 180 510 180 540 {lab=in}
N 180 540 180 610 {lab=in}
N 180 640 210 640 {lab=vss}
N 180 670 180 700 {lab=vpre}
N 240 0 690 0 {lab=in}
N 240 0 240 80 {lab=in}
N 240 80 240 90 {lab=in}
N 240 150 240 260 {lab=mid}
N 240 260 360 260 {lab=mid}
N 240 260 240 270 {lab=mid}
N 240 330 240 340 {lab=vss}
N 240 340 360 340 {lab=vss}
N 270 480 740 480 {lab=presetb}
N 270 480 270 520 {lab=presetb}
N 270 640 740 640 {lab=preset}
N 270 640 270 680 {lab=preset}
N 360 260 480 260 {lab=mid}
N 360 260 360 270 {lab=mid}
N 360 330 360 340 {lab=vss}
N 360 340 480 340 {lab=vss}
N 480 260 510 260 {lab=mid}
N 480 260 480 270 {lab=mid}
N 480 330 480 340 {lab=vss}
N 480 340 600 340 {lab=vss}
N 510 260 600 260 {lab=mid}
N 510 260 510 380 {lab=mid}
N 510 380 520 380 {lab=mid}
N 600 260 600 270 {lab=mid}
N 600 330 600 340 {lab=vss}
N 730 440 780 440 {lab=vpre}
N 730 440 730 680 {lab=vpre}
N 730 680 780 680 {lab=vpre}
N 750 0 870 0 {lab=vctrl}
N 780 440 780 450 {lab=vpre}
N 780 480 810 480 {lab=vdd}
N 780 510 780 520 {lab=vctrl}
N 780 520 870 520 {lab=vctrl}
N 780 520 780 610 {lab=vctrl}
N 780 640 810 640 {lab=vss}
N 780 670 780 680 {lab=vpre}
N 870 0 1000 0 {lab=vctrl}
N 870 0 870 520 {lab=vctrl}
C {lab_pin.sym} 210 480 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 810 480 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 170 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 0 1070 3 0 {name=l4 lab=vss}
C {lab_pin.sym} 130 1070 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 210 640 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 340 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 1070 3 0 {name=l8 lab=vss}
C {lab_pin.sym} 390 1070 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 520 1070 3 0 {name=l10 lab=vss}
C {lab_pin.sym} 650 1070 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 810 640 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 1010 1 0 {name=l13 lab=mid}
C {lab_pin.sym} 130 1010 1 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 650 1010 1 0 {name=l15 lab=presetb}
C {lab_pin.sym} -30 700 3 0 {name=l16 lab=presetb}
C {lab_pin.sym} 260 1010 1 0 {name=l17 lab=preset}
C {lab_pin.sym} 390 1010 1 0 {name=l18 lab=vpre}
C {lab_pin.sym} 0 1010 1 0 {name=l19 lab=in}
T {0.1 pF: the varactors (1.2
to 2.1 pF) already load the
pump node} 120 110 0 0 0.15 0.15 {}
T {6.86 k: 2.0 MHz crossover at
800 uA and 75 MHz/V, rppd of
the pump reference width} 390 90 0 0 0.15 0.15 {}
T {C1 69.6 pF in four plates:
zero at fc/6} 380 270 0 0 0.15 0.15 {}
T {500 ohm: more costs margin
against 2.1 pF of varactors} 770 -140 0 0 0.15 0.15 {}
T {PMOS gate drive} -30 680 0 0 0.15 0.15 {}
T {passes 0.3 V, holds C1
within 5 mV in 2.6 us at
slow} 280 610 0 0 0.15 0.15 {}
T {passes vdd - 0.3 V, where
the NMOS alone is too weak} 280 450 0 0 0.15 0.15 {}
T {as M1; 0.26 um keeps the off
leakage low at 125 C} 880 610 0 0 0.15 0.15 {}
T {as M3} 880 450 0 0 0.15 0.15 {}
T {estimated wire loads, removed once drawn} 0 900 0 0 0.15 0.15 {}
