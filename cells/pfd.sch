v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=div}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=en}
C {opin.sym} -600 -280 0 0 {name=p4 lab=up}
C {opin.sym} -600 -250 0 0 {name=p5 lab=upb}
C {opin.sym} -600 -220 0 0 {name=p6 lab=dn}
C {opin.sym} -600 -190 0 0 {name=p7 lab=dnb}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {en low holds reset} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 210 0 0 0 {name=l4 lab=en}
C {lab_pin.sym} 210 20 0 0 {name=l5 lab=resetb}
C {lab_pin.sym} 390 -20 0 0 {name=l6 lab=qu}
C {lab_pin.sym} 390 0 0 0 {name=l7 lab=qun}
T {ref edge sets up} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l8 lab=div}
C {lab_pin.sym} 510 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 510 20 0 0 {name=l10 lab=resetb}
C {lab_pin.sym} 690 -20 0 0 {name=l11 lab=qd}
C {lab_pin.sym} 690 0 0 0 {name=l12 lab=qdn}
T {div edge sets dn} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 820 -40 0 0 {name=l13 lab=qu}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=qd}
C {lab_pin.sym} 820 40 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=resetb}
T {one gate in the reset path} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l17 lab=qu}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=upi}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 0 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 0 {name=l19 lab=upi}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 0 0 0 {name=l21 lab=qun}
C {lab_pin.sym} 1840 0 0 0 {name=l22 lab=upbi}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2100 0 0 0 {name=xup4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l23 lab=upbi}
C {lab_pin.sym} 2140 0 0 0 {name=l24 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2700 0 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 0 0 0 {name=l27 lab=qdn}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 200 0 0 {name=xdn4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l31 lab=qd}
C {lab_pin.sym} 40 200 0 0 {name=l32 lab=dnb}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l35 lab=qu}
C {lab_pin.sym} 600 230 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l37 lab=qun}
C {lab_pin.sym} 900 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l39 lab=qd}
C {lab_pin.sym} 1200 230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l41 lab=qdn}
C {lab_pin.sym} 1500 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l43 lab=resetb}
C {lab_pin.sym} 1800 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l45 lab=upi}
C {lab_pin.sym} 2100 230 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l47 lab=upbi}
C {lab_pin.sym} 2400 230 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=up}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l55 lab=upb}
C {lab_pin.sym} 300 430 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 600 430 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=Cw14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l59 lab=dnb}
C {lab_pin.sym} 900 430 0 0 {name=l60 lab=vss}

T {dn from Q_N and dnb from Q, one stage each: the sink switch to out closes before the dummy's opens, so ncas never floats} 2400 -60 0 0 0.2 0.2 {}