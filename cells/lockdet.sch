v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/lockdet.py. Edit the description and draw again, not this file.} -80 -480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 -240 0 0 {name=xerr VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 0 0 0 {name=xra VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 240 0 0 0 {name=xrb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 400 0 3 0 {name=Rdr w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=Cdr model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 0 0 0 {name=xrc VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 880 0 0 0 {name=xrd VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 20 0 0 {name=xqr VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 400 0 0 {name=xda VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 240 400 0 0 {name=xdb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 400 400 3 0 {name=Rdd w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 460 0 0 {name=Cdd model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 400 0 0 {name=xdc VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 880 400 0 0 {name=xdd VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 420 0 0 {name=xqd VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1520 200 0 0 {name=xs VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 130 780 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 390 780 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 780 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 650 780 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 780 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 910 780 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1170 780 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 780 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1430 780 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 780 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1690 780 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1820 780 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1950 780 0 0 {name=Cw16 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2080 780 0 0 {name=Cw17 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2210 780 0 0 {name=Cw18 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2340 780 0 0 {name=Cw19 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2470 780 0 0 {name=Cw20 model=cparasitic C=20f spiceprefix=X}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 400 0 0 {name=p2 lab=div}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=up}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=dn}
C {opin.sym} 1700 200 0 0 {name=p5 lab=sample}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -440 0 0 {name=p7 lab=vss}
N -200 -260 40 -260 {lab=up}
N -200 -220 40 -220 {lab=dn}
N -200 0 -190 0 {lab=ref}
N -200 400 -190 400 {lab=div}
N -190 -40 -80 -40 {lab=ref}
N -190 -40 -190 0 {lab=ref}
N -190 360 -80 360 {lab=div}
N -190 360 -190 400 {lab=div}
N 80 0 90 0 {lab=ra}
N 80 400 90 400 {lab=da}
N 90 0 200 0 {lab=ra}
N 90 400 200 400 {lab=da}
N 160 -240 170 -240 {lab=err}
N 170 -240 990 -240 {lab=err}
N 280 0 290 0 {lab=rb}
N 280 400 290 400 {lab=db}
N 290 0 370 0 {lab=rb}
N 290 400 370 400 {lab=db}
N 430 0 440 0 {lab=rc}
N 430 400 440 400 {lab=dc}
N 440 0 520 0 {lab=rc}
N 440 400 520 400 {lab=dc}
N 520 0 640 0 {lab=rc}
N 520 0 520 30 {lab=rc}
N 520 400 640 400 {lab=dc}
N 520 400 520 430 {lab=dc}
N 720 0 730 0 {lab=rd}
N 720 400 730 400 {lab=dd}
N 730 0 840 0 {lab=rd}
N 730 400 840 400 {lab=dd}
N 920 0 930 0 {lab=clkr}
N 920 400 930 400 {lab=clkd}
N 930 0 1110 0 {lab=clkr}
N 930 400 1110 400 {lab=clkd}
N 990 -240 990 20 {lab=err}
N 990 20 1060 20 {lab=err}
N 1060 20 1110 20 {lab=err}
N 1060 20 1060 420 {lab=err}
N 1060 420 1110 420 {lab=err}
N 1290 0 1300 0 {lab=qr}
N 1290 400 1300 400 {lab=qd}
N 1300 0 1340 0 {lab=qr}
N 1300 220 1460 220 {lab=qd}
N 1300 220 1300 400 {lab=qd}
N 1340 0 1340 180 {lab=qr}
N 1340 180 1460 180 {lab=qr}
N 1580 200 1700 200 {lab=sample}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 400 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 1110 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 1110 440 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -80 40 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -80 440 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 0 810 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 130 810 3 0 {name=l8 lab=vss}
C {lab_pin.sym} 260 810 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 390 810 3 0 {name=l10 lab=vss}
C {lab_pin.sym} 520 90 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 490 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 520 810 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 650 810 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 810 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 910 810 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 1040 810 3 0 {name=l17 lab=vss}
C {lab_pin.sym} 1170 810 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 1300 810 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 1430 810 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 1560 810 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 1690 810 3 0 {name=l22 lab=vss}
C {lab_pin.sym} 1820 810 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 1950 810 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 2080 810 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 2210 810 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 2340 810 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 2470 810 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 1820 750 1 0 {name=l29 lab=qdn}
C {lab_pin.sym} 1290 420 0 1 {name=l30 lab=qdn}
C {lab_pin.sym} 910 750 1 0 {name=l31 lab=qrn}
C {lab_pin.sym} 1290 20 0 1 {name=l32 lab=qrn}
C {lab_pin.sym} 1170 750 1 0 {name=l33 lab=db}
C {lab_pin.sym} 290 400 3 0 {name=l34 lab=db}
C {lab_pin.sym} 260 750 1 0 {name=l35 lab=rb}
C {lab_pin.sym} 290 0 3 0 {name=l36 lab=rb}
C {lab_pin.sym} 1040 750 1 0 {name=l37 lab=da}
C {lab_pin.sym} 90 400 1 0 {name=l38 lab=da}
C {lab_pin.sym} 1430 750 1 0 {name=l39 lab=dd}
C {lab_pin.sym} 730 400 1 0 {name=l40 lab=dd}
C {lab_pin.sym} 130 750 1 0 {name=l41 lab=ra}
C {lab_pin.sym} 90 0 1 0 {name=l42 lab=ra}
C {lab_pin.sym} 520 750 1 0 {name=l43 lab=rd}
C {lab_pin.sym} 730 0 3 0 {name=l44 lab=rd}
C {lab_pin.sym} 2470 750 1 0 {name=l45 lab=sample}
C {lab_pin.sym} 2080 750 1 0 {name=l46 lab=div}
C {lab_pin.sym} 1950 750 1 0 {name=l47 lab=ref}
C {lab_pin.sym} 1560 750 1 0 {name=l48 lab=clkd}
C {lab_pin.sym} 930 400 1 0 {name=l49 lab=clkd}
C {lab_pin.sym} 650 750 1 0 {name=l50 lab=clkr}
C {lab_pin.sym} 930 0 3 0 {name=l51 lab=clkr}
C {lab_pin.sym} 1300 750 1 0 {name=l52 lab=dc}
C {lab_pin.sym} 440 400 3 0 {name=l53 lab=dc}
C {lab_pin.sym} 2340 750 1 0 {name=l54 lab=dn}
C {lab_pin.sym} 390 750 1 0 {name=l55 lab=rc}
C {lab_pin.sym} 440 0 3 0 {name=l56 lab=rc}
C {lab_pin.sym} 2210 750 1 0 {name=l57 lab=up}
C {lab_pin.sym} 1690 750 1 0 {name=l58 lab=qd}
C {lab_pin.sym} 1300 220 1 0 {name=l59 lab=qd}
C {lab_pin.sym} 780 750 1 0 {name=l60 lab=qr}
C {lab_pin.sym} 1300 0 1 0 {name=l61 lab=qr}
C {lab_pin.sym} 0 750 1 0 {name=l62 lab=err}
C {lab_pin.sym} 170 -240 3 0 {name=l63 lab=err}
T {up or dn} 170 -280 0 0 0.15 0.15 {}
T {copy of the reset gate} 90 -60 0 0 0.15 0.15 {}
T {copy of the reset delay} 290 -20 0 0 0.15 0.15 {}
T {RC of about 1 ns: rppd and
MIM track far less over
corners than gate delay} 450 -150 0 0 0.15 0.15 {}
T {squares the RC edge} 730 -20 0 0 0.15 0.15 {}
T {clock drive} 930 -20 0 0 0.15 0.15 {}
T {set when the error outlasts
D after ref} 1310 -30 0 0 0.15 0.15 {}
T {copy of the reset gate} 90 340 0 0 0.15 0.15 {}
T {copy of the reset delay} 290 380 0 0 0.15 0.15 {}
T {as Rdr} 450 250 0 0 0.15 0.15 {}
T {set when the error outlasts
D after div} 1310 370 0 0 0.15 0.15 {}
T {either sign} 1590 160 0 0 0.15 0.15 {}
T {estimated wire loads, removed once drawn} 0 640 0 0 0.15 0.15 {}
