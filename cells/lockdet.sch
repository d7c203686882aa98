v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=div}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=dn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=sample}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {error: either PFD output still high} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 0 0 0 {name=xerr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=up}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=err}
T {up or dn} 50 -70 0 0 0.2 0.2 {}
T {ref path: the reset path's own cells, then about 1 ns of RC} 0 200 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 300 0 0 {name=xra VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 260 0 0 {name=l4 lab=ref}
C {lab_pin.sym} -80 300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -80 340 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l7 lab=ra}
T {copy of the reset gate} 50 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 300 0 0 {name=xrb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l8 lab=ra}
C {lab_pin.sym} 340 300 0 0 {name=l9 lab=rb}
T {copy of the reset delay} 350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rdr w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 600 330 0 0 {name=l11 lab=rc}
T {RC of about 1 ns: rppd and MIM track far less over corners than gate delay} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=Cdr model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l12 lab=rc}
C {lab_pin.sym} 900 330 0 0 {name=l13 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 300 0 0 {name=xrc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 300 0 0 {name=l14 lab=rc}
C {lab_pin.sym} 1240 300 0 0 {name=l15 lab=rd}
T {squares the RC edge} 1250 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 300 0 0 {name=xrd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 300 0 0 {name=l16 lab=rd}
C {lab_pin.sym} 1540 300 0 0 {name=l17 lab=clkr}
T {clock drive} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 300 0 0 {name=xqr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1710 280 0 0 {name=l18 lab=clkr}
C {lab_pin.sym} 1710 300 0 0 {name=l19 lab=err}
C {lab_pin.sym} 1710 320 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1890 280 0 0 {name=l21 lab=qr}
C {lab_pin.sym} 1890 300 0 0 {name=l22 lab=qrn}
T {set when the error outlasts D after ref} 1850 230 0 0 0.2 0.2 {}
T {div path, the same} 0 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 600 0 0 {name=xda VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -80 560 0 0 {name=l23 lab=div}
C {lab_pin.sym} -80 600 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -80 640 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 80 600 0 0 {name=l26 lab=da}
T {copy of the reset gate} 50 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 600 0 0 {name=xdb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 600 0 0 {name=l27 lab=da}
C {lab_pin.sym} 340 600 0 0 {name=l28 lab=db}
T {copy of the reset delay} 350 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rdd w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l29 lab=db}
C {lab_pin.sym} 600 630 0 0 {name=l30 lab=dc}
T {as Rdr} 650 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=Cdd model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l31 lab=dc}
C {lab_pin.sym} 900 630 0 0 {name=l32 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=xdc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l33 lab=dc}
C {lab_pin.sym} 1240 600 0 0 {name=l34 lab=dd}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 600 0 0 {name=xdd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=l35 lab=dd}
C {lab_pin.sym} 1540 600 0 0 {name=l36 lab=clkd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 600 0 0 {name=xqd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1710 580 0 0 {name=l37 lab=clkd}
C {lab_pin.sym} 1710 600 0 0 {name=l38 lab=err}
C {lab_pin.sym} 1710 620 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1890 580 0 0 {name=l40 lab=qd}
C {lab_pin.sym} 1890 600 0 0 {name=l41 lab=qdn}
T {set when the error outlasts D after div} 1850 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 900 0 0 {name=xs VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 880 0 0 {name=l42 lab=qr}
C {lab_pin.sym} -60 920 0 0 {name=l43 lab=qd}
C {lab_pin.sym} 60 900 0 0 {name=l44 lab=sample}
T {either sign} 50 830 0 0 0.2 0.2 {}
T {estimated wire loads, removed once drawn} 0 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l45 lab=err}
C {lab_pin.sym} 0 1230 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l47 lab=ra}
C {lab_pin.sym} 300 1230 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l49 lab=rb}
C {lab_pin.sym} 600 1230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l51 lab=rc}
C {lab_pin.sym} 900 1230 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l53 lab=rd}
C {lab_pin.sym} 1200 1230 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l55 lab=clkr}
C {lab_pin.sym} 1500 1230 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l57 lab=qr}
C {lab_pin.sym} 1800 1230 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l59 lab=qrn}
C {lab_pin.sym} 2100 1230 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1450 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1420 0 0 {name=l61 lab=da}
C {lab_pin.sym} 0 1480 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1450 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1420 0 0 {name=l63 lab=db}
C {lab_pin.sym} 300 1480 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1450 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1420 0 0 {name=l65 lab=dc}
C {lab_pin.sym} 600 1480 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1450 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1420 0 0 {name=l67 lab=dd}
C {lab_pin.sym} 900 1480 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1450 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1420 0 0 {name=l69 lab=clkd}
C {lab_pin.sym} 1200 1480 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1450 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1420 0 0 {name=l71 lab=qd}
C {lab_pin.sym} 1500 1480 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1450 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 0 {name=l73 lab=qdn}
C {lab_pin.sym} 1800 1480 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1450 0 0 {name=Cw16 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1420 0 0 {name=l75 lab=ref}
C {lab_pin.sym} 2100 1480 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=Cw17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l77 lab=div}
C {lab_pin.sym} 0 1730 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=Cw18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l79 lab=up}
C {lab_pin.sym} 300 1730 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=Cw19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 600 1730 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=Cw20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l83 lab=sample}
C {lab_pin.sym} 900 1730 0 0 {name=l84 lab=vss}
