v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=mid}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=preset}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vpre}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {loop filter} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=52.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {6.79 k: 2.0 MHz crossover at 800 uA and 75 MHz/V, rppd of the pump reference width} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1a model=cap_cmim w=108.2e-6 l=108.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {C1 70.3 pF in four plates: zero at fc/6} 350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1b model=cap_cmim w=108.2e-6 l=108.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1c model=cap_cmim w=108.2e-6 l=108.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1d model=cap_cmim w=108.2e-6 l=108.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
T {0.25 pF: ripple pole, largest that keeps 60 deg} 1550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=2e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=vctrl}
T {5 k: pole near 27 MHz with 1.2 pF of varactors} 1850 -70 0 0 0.2 0.2 {}
T {preset: transmission gates to vpre} 0 200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l15 lab=preset}
C {lab_pin.sym} 40 300 0 0 {name=l16 lab=presetb}
T {PMOS gate drive} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=in}
C {lab_pin.sym} 320 330 0 0 {name=l18 lab=vpre}
C {lab_pin.sym} 280 300 0 0 {name=l19 lab=preset}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=vss}
T {passes 0.3 V, holds C1 within 5 mV in 2.6 us at slow} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M3 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=in}
C {lab_pin.sym} 620 270 0 0 {name=l22 lab=vpre}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=presetb}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
T {passes vdd - 0.3 V, where the NMOS alone is too weak} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 920 330 0 0 {name=l26 lab=vpre}
C {lab_pin.sym} 880 300 0 0 {name=l27 lab=preset}
C {lab_pin.sym} 920 300 0 0 {name=l28 lab=vss}
T {as M1; 0.26 um keeps the off leakage low at 125 C} 950 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M4 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 1220 270 0 0 {name=l30 lab=vpre}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=presetb}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vdd}
T {as M3} 1250 230 0 0 0.2 0.2 {}
T {estimated wire loads, removed once drawn} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=in}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 300 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l37 lab=preset}
C {lab_pin.sym} 600 630 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l39 lab=vpre}
C {lab_pin.sym} 900 630 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 1200 630 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l43 lab=presetb}
C {lab_pin.sym} 1500 630 0 0 {name=l44 lab=vss}
