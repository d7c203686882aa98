v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=preset}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vmid}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=65.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_R1_0 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l_R1_1 lab=n1}
T {R1 8.5 k: zero at fc/6 with C1} 15 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1a model=cap_cmim w=97.4e-6 l=97.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l_C1a_0 lab=n1}
C {lab_pin.sym} 0 180 0 0 {name=l_C1a_1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 150 0 0 {name=C1b model=cap_cmim w=97.4e-6 l=97.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l_C1b_0 lab=n1}
C {lab_pin.sym} 120 180 0 0 {name=l_C1b_1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=C1c model=cap_cmim w=97.4e-6 l=97.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 120 0 0 {name=l_C1c_0 lab=n1}
C {lab_pin.sym} 240 180 0 0 {name=l_C1c_1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 150 0 0 {name=C1d model=cap_cmim w=97.4e-6 l=97.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 120 0 0 {name=l_C1d_0 lab=n1}
C {lab_pin.sym} 360 180 0 0 {name=l_C1d_1 lab=vss}
T {C1 57 pF as four 14.25 pF plates} 15 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C2_0 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l_C2_1 lab=vss}
T {C2 0.25 pF: ripple pole} 215 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=2e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l_R3_0 lab=in}
C {lab_pin.sym} 400 30 0 0 {name=l_R3_1 lab=vctrl}
T {R3 5 k: pole near 30 MHz with the 1 pF of varactors} 415 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l_M1_0 lab=in}
C {lab_pin.sym} -20 350 0 0 {name=l_M1_1 lab=preset}
C {lab_pin.sym} 20 380 0 0 {name=l_M1_2 lab=vmid}
C {lab_pin.sym} 20 350 0 0 {name=l_M1_3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l_M2_0 lab=vctrl}
C {lab_pin.sym} 180 350 0 0 {name=l_M2_1 lab=preset}
C {lab_pin.sym} 220 380 0 0 {name=l_M2_2 lab=vmid}
C {lab_pin.sym} 220 350 0 0 {name=l_M2_3 lab=vss}
T {preset switches: 4 u settles C1 through R1 in 2 us} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l_CW1_0 lab=in}
C {lab_pin.sym} 600 180 0 0 {name=l_CW1_1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l_CW2_0 lab=vctrl}
C {lab_pin.sym} 700 180 0 0 {name=l_CW2_1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 150 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l_CW3_0 lab=preset}
C {lab_pin.sym} 800 180 0 0 {name=l_CW3_1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 150 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l_CW4_0 lab=vmid}
C {lab_pin.sym} 900 180 0 0 {name=l_CW4_1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l_CW5_0 lab=n1}
C {lab_pin.sym} 1000 180 0 0 {name=l_CW5_1 lab=vss}
T {estimated wire loads, removed once drawn} 600 220 0 0 0.2 0.2 {}
