v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/pfd.py. Edit the description and draw again, not this file.} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 340 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 560 70 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 70 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 560 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -300 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1160 -300 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -140 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1160 -140 0 0 {name=xup4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1160 260 0 0 {name=xdn4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1160 420 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 130 900 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 900 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 390 900 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 900 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 650 900 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 900 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 910 900 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 900 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1170 900 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1430 900 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 900 0 0 {name=Cw14 model=cparasitic C=20f spiceprefix=X}
C {ipin.sym} -260 -220 0 0 {name=p1 lab=ref}
C {ipin.sym} -260 320 0 0 {name=p2 lab=div}
C {ipin.sym} -260 560 0 0 {name=p3 lab=en}
C {opin.sym} 1360 -300 0 0 {name=p4 lab=up}
C {opin.sym} 1360 -140 0 0 {name=p5 lab=upb}
C {opin.sym} 1360 420 0 0 {name=p6 lab=dn}
C {opin.sym} 1360 260 0 0 {name=p7 lab=dnb}
C {iopin.sym} -260 -480 0 0 {name=p8 lab=vdd}
C {iopin.sym} -260 -440 0 0 {name=p9 lab=vss}
N -260 -220 110 -220 {lab=ref}
N -260 320 110 320 {lab=div}
N -260 560 80 560 {lab=en}
N 20 -200 110 -200 {lab=en}
N 20 -200 20 340 {lab=en}
N 20 340 80 340 {lab=en}
N 80 340 110 340 {lab=en}
N 80 340 80 560 {lab=en}
N 80 560 260 560 {lab=en}
N 100 -180 110 -180 {lab=resetb}
N 100 -180 100 130 {lab=resetb}
N 100 130 850 130 {lab=resetb}
N 100 130 100 360 {lab=resetb}
N 100 360 110 360 {lab=resetb}
N 290 -220 350 -220 {lab=qu}
N 290 -200 300 -200 {lab=qun}
N 290 320 350 320 {lab=qd}
N 290 340 300 340 {lab=qdn}
N 300 -200 300 -140 {lab=qun}
N 300 -140 860 -140 {lab=qun}
N 300 340 300 420 {lab=qdn}
N 300 420 1120 420 {lab=qdn}
N 340 560 350 560 {lab=enb}
N 350 -220 380 -220 {lab=qu}
N 350 -220 350 -200 {lab=qu}
N 350 -200 350 30 {lab=qu}
N 350 30 480 30 {lab=qu}
N 350 320 380 320 {lab=qd}
N 350 560 480 560 {lab=enb}
N 380 -300 860 -300 {lab=qu}
N 380 -300 380 -220 {lab=qu}
N 380 70 480 70 {lab=qd}
N 380 70 380 260 {lab=qd}
N 380 260 1120 260 {lab=qd}
N 380 260 380 320 {lab=qd}
N 470 110 480 110 {lab=enb}
N 470 110 470 530 {lab=enb}
N 470 530 480 530 {lab=enb}
N 480 530 480 560 {lab=enb}
N 640 70 650 70 {lab=rawb}
N 650 70 760 70 {lab=rawb}
N 840 70 850 70 {lab=resetb}
N 850 70 850 130 {lab=resetb}
N 940 -300 950 -300 {lab=upi}
N 940 -140 950 -140 {lab=upbi}
N 950 -300 1120 -300 {lab=upi}
N 950 -140 1120 -140 {lab=upbi}
N 1200 -300 1360 -300 {lab=up}
N 1200 -140 1360 -140 {lab=upb}
N 1200 260 1360 260 {lab=dnb}
N 1200 420 1210 420 {lab=dn}
N 1210 420 1210 430 {lab=dn}
N 1210 430 1340 430 {lab=dn}
N 1340 420 1360 420 {lab=dn}
N 1340 420 1340 430 {lab=dn}
C {lab_pin.sym} 0 930 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 130 930 3 0 {name=l2 lab=vss}
C {lab_pin.sym} 260 930 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 390 930 3 0 {name=l4 lab=vss}
C {lab_pin.sym} 520 930 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 650 930 3 0 {name=l6 lab=vss}
C {lab_pin.sym} 780 930 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 910 930 3 0 {name=l8 lab=vss}
C {lab_pin.sym} 1040 930 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 1170 930 3 0 {name=l10 lab=vss}
C {lab_pin.sym} 1300 930 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 1430 930 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 1560 930 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 650 870 1 0 {name=l14 lab=rawb}
C {lab_pin.sym} 650 70 3 0 {name=l15 lab=rawb}
C {lab_pin.sym} 1430 870 1 0 {name=l16 lab=dn}
C {lab_pin.sym} 1560 870 1 0 {name=l17 lab=dnb}
C {lab_pin.sym} 1170 870 1 0 {name=l18 lab=up}
C {lab_pin.sym} 1300 870 1 0 {name=l19 lab=upb}
C {lab_pin.sym} 1040 870 1 0 {name=l20 lab=upbi}
C {lab_pin.sym} 950 -140 3 0 {name=l21 lab=upbi}
C {lab_pin.sym} 910 870 1 0 {name=l22 lab=upi}
C {lab_pin.sym} 950 -300 3 0 {name=l23 lab=upi}
C {lab_pin.sym} 0 870 1 0 {name=l24 lab=enb}
C {lab_pin.sym} 350 560 3 0 {name=l25 lab=enb}
C {lab_pin.sym} 260 870 1 0 {name=l26 lab=qun}
C {lab_pin.sym} 300 -200 0 1 {name=l27 lab=qun}
C {lab_pin.sym} 130 870 1 0 {name=l28 lab=qu}
C {lab_pin.sym} 350 -200 0 1 {name=l29 lab=qu}
C {lab_pin.sym} 520 870 1 0 {name=l30 lab=qdn}
C {lab_pin.sym} 300 340 0 1 {name=l31 lab=qdn}
C {lab_pin.sym} 390 870 1 0 {name=l32 lab=qd}
C {lab_pin.sym} 350 320 3 0 {name=l33 lab=qd}
C {lab_pin.sym} 780 870 1 0 {name=l34 lab=resetb}
C {lab_pin.sym} 100 -180 0 0 {name=l35 lab=resetb}
T {ref edge sets up} 300 -250 0 0 0.15 0.15 {}
T {div edge sets dn} 300 290 0 0 0.15 0.15 {}
T {both set, or disabled: reset} 650 10 0 0 0.15 0.15 {}
T {least kit delay: RESET_B low
2.6x the slow Liberty pulse
width, sharp edge} 850 50 0 0 0.15 0.15 {}
T {en low holds the flip-flops
in reset} 350 540 0 0 0.15 0.15 {}
T {one load on Q} 950 -320 0 0 0.15 0.15 {}
T {drives the 100 um dummy-side
switch} 1210 -320 0 0 0.15 0.15 {}
T {matches the up path} 950 -160 0 0 0.15 0.15 {}
T {drives the 100 um output-
side switch} 1210 -160 0 0 0.15 0.15 {}
T {one stage from Q} 1210 240 0 0 0.15 0.15 {}
T {one stage from Q_N, so the
output-side sink switch
closes first} 1210 400 0 0 0.15 0.15 {}
T {estimated wire loads, removed once drawn} 0 760 0 0 0.15 0.15 {}
