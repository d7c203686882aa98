v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=div}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {opin.sym} -600 -310 0 0 {name=p4 lab=up}
C {opin.sym} -600 -280 0 0 {name=p5 lab=upb}
C {opin.sym} -600 -250 0 0 {name=p6 lab=dn}
C {opin.sym} -600 -220 0 0 {name=p7 lab=dnb}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {en low holds the flip-flops in reset} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 210 0 0 0 {name=l4 lab=en}
C {lab_pin.sym} 210 20 0 0 {name=l5 lab=resetb}
C {lab_pin.sym} 390 -20 0 0 {name=l6 lab=qu}
C {lab_pin.sym} 390 0 0 0 {name=l7 lab=qun}
T {ref edge sets up} 350 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l8 lab=div}
C {lab_pin.sym} 510 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 510 20 0 0 {name=l10 lab=resetb}
C {lab_pin.sym} 690 -20 0 0 {name=l11 lab=qd}
C {lab_pin.sym} 690 0 0 0 {name=l12 lab=qdn}
T {div edge sets dn} 650 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 820 -40 0 0 {name=l13 lab=qu}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=qd}
C {lab_pin.sym} 820 40 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=rawb}
T {both set, or disabled: reset} 950 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l17 lab=rawb}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=resetb}
T {least kit delay: RESET_B low 2.6x the slow Liberty pulse width, sharp edge} 1250 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l19 lab=qu}
C {lab_pin.sym} 40 300 0 0 {name=l20 lab=upi}
T {one load on Q} 50 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 300 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l21 lab=upi}
C {lab_pin.sym} 340 300 0 0 {name=l22 lab=up}
T {drives the 100 um dummy-side switch} 350 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 300 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 300 0 0 {name=l23 lab=qun}
C {lab_pin.sym} 640 300 0 0 {name=l24 lab=upbi}
T {matches the up path} 650 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 300 0 0 {name=xup4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 300 0 0 {name=l25 lab=upbi}
C {lab_pin.sym} 940 300 0 0 {name=l26 lab=upb}
T {drives the 100 um output-side switch} 950 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 300 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 300 0 0 {name=l27 lab=qdn}
C {lab_pin.sym} 1240 300 0 0 {name=l28 lab=dn}
T {one stage from Q_N, so the output-side sink switch closes first} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 300 0 0 {name=xdn4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 300 0 0 {name=l29 lab=qd}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=dnb}
T {one stage from Q} 1550 230 0 0 0.2 0.2 {}
T {estimated wire loads, removed once drawn} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 0 630 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l33 lab=qu}
C {lab_pin.sym} 300 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l35 lab=qun}
C {lab_pin.sym} 600 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l37 lab=qd}
C {lab_pin.sym} 900 630 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l39 lab=qdn}
C {lab_pin.sym} 1200 630 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l41 lab=rawb}
C {lab_pin.sym} 1500 630 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l43 lab=resetb}
C {lab_pin.sym} 1800 630 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l45 lab=upi}
C {lab_pin.sym} 2100 630 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1150 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l47 lab=upbi}
C {lab_pin.sym} 0 1180 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1150 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1120 0 0 {name=l49 lab=up}
C {lab_pin.sym} 300 1180 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l51 lab=upb}
C {lab_pin.sym} 600 1180 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1150 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1120 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 900 1180 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1150 0 0 {name=Cw14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1120 0 0 {name=l55 lab=dnb}
C {lab_pin.sym} 1200 1180 0 0 {name=l56 lab=vss}
