v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/fcount.py. Edit the description and draw again, not this file.} -290 -620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 -280 0 0 {name=xsync1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -280 0 0 {name=xsync2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 400 -290 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP0_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 110 0 0 {name=MP0_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MN0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 0 0 0 {name=MP0_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 110 0 0 {name=MP0_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 250 0 0 {name=MN0_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 360 0 0 {name=MN0_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 250 0 0 {name=MN0_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 110 0 0 {name=MP0_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 250 0 0 {name=MN0_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 360 0 0 {name=MN0_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 110 0 0 {name=MP0_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 250 0 0 {name=MN0_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 110 0 0 {name=MP0_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 250 0 0 {name=MN0_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MP1_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 110 0 0 {name=MP1_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 0 0 0 {name=MP1_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 110 0 0 {name=MP1_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 250 0 0 {name=MN1_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 360 0 0 {name=MN1_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 250 0 0 {name=MN1_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 110 0 0 {name=MP1_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 250 0 0 {name=MN1_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 360 0 0 {name=MN1_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 110 0 0 {name=MP1_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 250 0 0 {name=MN1_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 110 0 0 {name=MP1_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 250 0 0 {name=MN1_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MP2_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 110 0 0 {name=MP2_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 250 0 0 {name=MN2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3290 0 0 0 {name=MP2_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3290 110 0 0 {name=MP2_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3290 250 0 0 {name=MN2_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3290 360 0 0 {name=MN2_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 250 0 0 {name=MN2_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 110 0 0 {name=MP2_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 250 0 0 {name=MN2_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 360 0 0 {name=MN2_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3830 110 0 0 {name=MP2_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3830 250 0 0 {name=MN2_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 110 0 0 {name=MP2_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 250 0 0 {name=MN2_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MP3_1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 110 0 0 {name=MP3_1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 250 0 0 {name=MN3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4490 0 0 0 {name=MP3_2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4490 110 0 0 {name=MP3_2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 250 0 0 {name=MN3_2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 360 0 0 {name=MN3_2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 250 0 0 {name=MN3_2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 110 0 0 {name=MP3_3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 250 0 0 {name=MN3_3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 360 0 0 {name=MN3_3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5030 110 0 0 {name=MP3_q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5030 250 0 0 {name=MN3_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 110 0 0 {name=MP3_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 250 0 0 {name=MN3_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 1200 0 0 {name=xclear VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 1200 0 0 {name=xbit4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1200 0 0 {name=xbit5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 1200 0 0 {name=xbit6 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 1200 0 0 {name=xbit7 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 1200 0 0 {name=xbit8 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2200 1200 0 0 {name=xbit9 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2600 1200 0 0 {name=xbit10 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 0 2060 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2060 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2060 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2060 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2060 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2060 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2060 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2060 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2060 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2060 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 2060 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 2060 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 2060 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 2060 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 2060 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 2060 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2260 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2260 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2260 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2260 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2260 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2260 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2260 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2260 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2260 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2260 0 0 {name=CW26 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 2260 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 2260 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 2260 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 2260 0 0 {name=CW30 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 2260 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 2260 0 0 {name=CW32 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2460 0 0 {name=CW33 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2460 0 0 {name=CW34 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2460 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2460 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2460 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2460 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2460 0 0 {name=CW39 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2460 0 0 {name=CW40 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2460 0 0 {name=CW41 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2460 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 2460 0 0 {name=CW43 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 2460 0 0 {name=CW44 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 2460 0 0 {name=CW45 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 2460 0 0 {name=CW46 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 2460 0 0 {name=CW47 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 2460 0 0 {name=CW48 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2660 0 0 {name=CW49 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2660 0 0 {name=CW50 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2660 0 0 {name=CW51 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2660 0 0 {name=CW52 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2660 0 0 {name=CW53 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2660 0 0 {name=CW54 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2660 0 0 {name=CW55 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2660 0 0 {name=CW56 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2660 0 0 {name=CW57 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2660 0 0 {name=CW58 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 2660 0 0 {name=CW59 model=cparasitic C=1f spiceprefix=X}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=gate}
C {ipin.sym} -400 1200 0 0 {name=p3 lab=clear}
C {opin.sym} 2750 1090 0 0 {name=p4 lab=q10}
C {opin.sym} 2350 1090 0 0 {name=p5 lab=q9}
C {opin.sym} 1950 1090 0 0 {name=p6 lab=q8}
C {opin.sym} 1550 1090 0 0 {name=p7 lab=q7}
C {opin.sym} 1150 1090 0 0 {name=p8 lab=q6}
C {opin.sym} 750 1090 0 0 {name=p9 lab=q5}
C {opin.sym} 350 1090 0 0 {name=p10 lab=q4}
C {opin.sym} 5120 -100 0 0 {name=p11 lab=q3}
C {opin.sym} 3920 -100 0 0 {name=p12 lab=q2}
C {opin.sym} 2720 -100 0 0 {name=p13 lab=q1}
C {opin.sym} 1520 -100 0 0 {name=p14 lab=q0}
C {iopin.sym} -400 -500 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p16 lab=vss}
N -400 -300 -290 -300 {lab=clk}
N -400 -260 -390 -260 {lab=gate}
N -400 1200 -240 1200 {lab=clear}
N -390 -280 -290 -280 {lab=gate}
N -390 -280 -390 -260 {lab=gate}
N -110 -300 -80 -300 {lab=gate1}
N -80 -300 -40 -300 {lab=gate1}
N -40 -300 -40 -290 {lab=gate1}
N -40 -290 -20 -290 {lab=gate1}
N -20 -290 -20 -280 {lab=gate1}
N -20 -280 10 -280 {lab=gate1}
N 0 2090 0 2100 {lab=vss}
N 0 2100 120 2100 {lab=vss}
N 0 2290 0 2300 {lab=vss}
N 0 2300 120 2300 {lab=vss}
N 0 2490 0 2500 {lab=vss}
N 0 2500 120 2500 {lab=vss}
N 0 2690 0 2700 {lab=vss}
N 0 2700 120 2700 {lab=vss}
N 20 1200 110 1200 {lab=q4_n}
N 20 1200 20 1240 {lab=q4_n}
N 20 1240 300 1240 {lab=q4_n}
N 120 2090 120 2100 {lab=vss}
N 120 2100 240 2100 {lab=vss}
N 120 2290 120 2300 {lab=vss}
N 120 2300 240 2300 {lab=vss}
N 120 2490 120 2500 {lab=vss}
N 120 2500 240 2500 {lab=vss}
N 120 2690 120 2700 {lab=vss}
N 120 2700 240 2700 {lab=vss}
N 190 -300 220 -300 {lab=gate2}
N 220 -300 260 -300 {lab=gate2}
N 240 2020 240 2030 {lab=clear}
N 240 2090 240 2100 {lab=vss}
N 240 2100 360 2100 {lab=vss}
N 240 2290 240 2300 {lab=vss}
N 240 2300 360 2300 {lab=vss}
N 240 2490 240 2500 {lab=vss}
N 240 2500 360 2500 {lab=vss}
N 240 2690 240 2700 {lab=vss}
N 240 2700 360 2700 {lab=vss}
N 260 -300 260 -290 {lab=gate2}
N 260 -290 280 -290 {lab=gate2}
N 280 -290 280 -280 {lab=gate2}
N 280 -280 310 -280 {lab=gate2}
N 290 1180 310 1180 {lab=q4}
N 290 1200 300 1200 {lab=q4_n}
N 300 1200 320 1200 {lab=q4_n}
N 300 1200 300 1240 {lab=q4_n}
N 310 1140 340 1140 {lab=q4}
N 310 1140 310 1180 {lab=q4}
N 320 1180 510 1180 {lab=q4_n}
N 320 1180 320 1200 {lab=q4_n}
N 340 1090 350 1090 {lab=q4}
N 340 1090 340 1140 {lab=q4}
N 360 2090 360 2100 {lab=vss}
N 360 2100 480 2100 {lab=vss}
N 360 2290 360 2300 {lab=vss}
N 360 2300 480 2300 {lab=vss}
N 360 2490 360 2500 {lab=vss}
N 360 2500 480 2500 {lab=vss}
N 360 2690 360 2700 {lab=vss}
N 360 2700 480 2700 {lab=vss}
N 420 1200 510 1200 {lab=q5_n}
N 420 1200 420 1240 {lab=q5_n}
N 420 1240 700 1240 {lab=q5_n}
N 480 2090 480 2100 {lab=vss}
N 480 2100 600 2100 {lab=vss}
N 480 2290 480 2300 {lab=vss}
N 480 2300 600 2300 {lab=vss}
N 480 2490 480 2500 {lab=vss}
N 480 2500 600 2500 {lab=vss}
N 480 2690 480 2700 {lab=vss}
N 480 2700 600 2700 {lab=vss}
N 600 2090 600 2100 {lab=vss}
N 600 2100 720 2100 {lab=vss}
N 600 2290 600 2300 {lab=vss}
N 600 2300 720 2300 {lab=vss}
N 600 2490 600 2500 {lab=vss}
N 600 2500 720 2500 {lab=vss}
N 600 2690 600 2700 {lab=vss}
N 600 2700 720 2700 {lab=vss}
N 640 70 780 70 {lab=gclk}
N 640 70 640 110 {lab=gclk}
N 640 110 680 110 {lab=gclk}
N 660 0 680 0 {lab=b0_z}
N 660 0 660 250 {lab=b0_z}
N 660 250 680 250 {lab=b0_z}
N 690 1180 710 1180 {lab=q5}
N 690 1200 700 1200 {lab=q5_n}
N 700 1200 720 1200 {lab=q5_n}
N 700 1200 700 1240 {lab=q5_n}
N 710 1090 750 1090 {lab=q5}
N 710 1090 710 1180 {lab=q5}
N 720 -40 730 -40 {lab=vdd}
N 720 -40 720 -30 {lab=vdd}
N 720 0 730 0 {lab=vdd}
N 720 30 720 40 {lab=b0_a}
N 720 40 720 80 {lab=b0_a}
N 720 110 730 110 {lab=vdd}
N 720 140 720 150 {lab=b0_x}
N 720 150 720 210 {lab=b0_x}
N 720 210 780 210 {lab=b0_x}
N 720 210 720 220 {lab=b0_x}
N 720 250 730 250 {lab=vss}
N 720 280 720 290 {lab=vss}
N 720 290 730 290 {lab=vss}
N 720 1180 910 1180 {lab=q5_n}
N 720 1180 720 1200 {lab=q5_n}
N 720 2090 720 2100 {lab=vss}
N 720 2100 840 2100 {lab=vss}
N 720 2290 720 2300 {lab=vss}
N 720 2300 840 2300 {lab=vss}
N 720 2490 720 2500 {lab=vss}
N 720 2500 840 2500 {lab=vss}
N 720 2690 720 2700 {lab=vss}
N 720 2700 840 2700 {lab=vss}
N 730 -40 730 0 {lab=vdd}
N 730 0 730 110 {lab=vdd}
N 730 250 730 290 {lab=vss}
N 780 70 780 110 {lab=gclk}
N 780 110 850 110 {lab=gclk}
N 780 210 780 250 {lab=b0_x}
N 780 250 870 250 {lab=b0_x}
N 820 1200 910 1200 {lab=q6_n}
N 820 1200 820 1240 {lab=q6_n}
N 820 1240 1100 1240 {lab=q6_n}
N 840 2090 840 2100 {lab=vss}
N 840 2100 960 2100 {lab=vss}
N 840 2290 840 2300 {lab=vss}
N 840 2300 960 2300 {lab=vss}
N 840 2490 840 2500 {lab=vss}
N 840 2500 960 2500 {lab=vss}
N 840 2690 840 2700 {lab=vss}
N 840 2700 960 2700 {lab=vss}
N 850 110 870 110 {lab=gclk}
N 850 110 850 190 {lab=gclk}
N 850 190 1130 190 {lab=gclk}
N 850 190 850 360 {lab=gclk}
N 850 360 870 360 {lab=gclk}
N 910 -40 920 -40 {lab=vdd}
N 910 -40 910 -30 {lab=vdd}
N 910 0 920 0 {lab=vdd}
N 910 30 910 40 {lab=b0_p}
N 910 40 910 80 {lab=b0_p}
N 910 110 920 110 {lab=vdd}
N 910 140 910 150 {lab=b0_y}
N 910 150 910 210 {lab=b0_y}
N 910 210 1070 210 {lab=b0_y}
N 910 210 910 220 {lab=b0_y}
N 910 250 920 250 {lab=vss}
N 910 280 910 290 {lab=b0_e}
N 910 290 910 330 {lab=b0_e}
N 910 360 920 360 {lab=vss}
N 910 390 910 400 {lab=vss}
N 910 400 920 400 {lab=vss}
N 920 -40 920 0 {lab=vdd}
N 920 0 920 110 {lab=vdd}
N 920 250 920 360 {lab=vss}
N 920 360 920 400 {lab=vss}
N 960 2090 960 2100 {lab=vss}
N 960 2100 1080 2100 {lab=vss}
N 960 2290 960 2300 {lab=vss}
N 960 2300 1080 2300 {lab=vss}
N 960 2490 960 2500 {lab=vss}
N 960 2500 1080 2500 {lab=vss}
N 960 2690 960 2700 {lab=vss}
N 960 2700 1080 2700 {lab=vss}
N 1070 110 1200 110 {lab=b0_y}
N 1070 110 1070 210 {lab=b0_y}
N 1070 210 1070 220 {lab=b0_y}
N 1070 250 1080 250 {lab=vss}
N 1070 280 1070 290 {lab=vss}
N 1070 290 1080 290 {lab=vss}
N 1080 250 1080 290 {lab=vss}
N 1080 2090 1080 2100 {lab=vss}
N 1080 2100 1200 2100 {lab=vss}
N 1080 2290 1080 2300 {lab=vss}
N 1080 2300 1200 2300 {lab=vss}
N 1080 2490 1080 2500 {lab=vss}
N 1080 2500 1200 2500 {lab=vss}
N 1080 2690 1080 2700 {lab=vss}
N 1080 2700 1200 2700 {lab=vss}
N 1090 1180 1110 1180 {lab=q6}
N 1090 1200 1100 1200 {lab=q6_n}
N 1100 1200 1120 1200 {lab=q6_n}
N 1100 1200 1100 1240 {lab=q6_n}
N 1110 1090 1150 1090 {lab=q6}
N 1110 1090 1110 1180 {lab=q6}
N 1120 1180 1310 1180 {lab=q6_n}
N 1120 1180 1120 1200 {lab=q6_n}
N 1130 190 1130 250 {lab=gclk}
N 1130 250 1220 250 {lab=gclk}
N 1200 110 1220 110 {lab=b0_y}
N 1200 110 1200 360 {lab=b0_y}
N 1200 360 1220 360 {lab=b0_y}
N 1200 2090 1200 2100 {lab=vss}
N 1200 2100 1320 2100 {lab=vss}
N 1200 2290 1200 2300 {lab=vss}
N 1200 2300 1320 2300 {lab=vss}
N 1200 2490 1200 2500 {lab=vss}
N 1200 2500 1320 2500 {lab=vss}
N 1200 2690 1200 2700 {lab=vss}
N 1220 1200 1310 1200 {lab=q7_n}
N 1220 1200 1220 1240 {lab=q7_n}
N 1220 1240 1500 1240 {lab=q7_n}
N 1260 70 1270 70 {lab=vdd}
N 1260 70 1260 80 {lab=vdd}
N 1260 110 1270 110 {lab=vdd}
N 1260 140 1260 150 {lab=b0_z}
N 1260 150 1350 150 {lab=b0_z}
N 1260 150 1260 220 {lab=b0_z}
N 1260 250 1270 250 {lab=vss}
N 1260 280 1260 290 {lab=b0_s}
N 1260 290 1260 330 {lab=b0_s}
N 1260 360 1270 360 {lab=vss}
N 1260 390 1260 400 {lab=vss}
N 1260 400 1270 400 {lab=vss}
N 1270 70 1270 110 {lab=vdd}
N 1270 250 1270 360 {lab=vss}
N 1270 360 1270 400 {lab=vss}
N 1320 2090 1320 2100 {lab=vss}
N 1320 2100 1440 2100 {lab=vss}
N 1320 2290 1320 2300 {lab=vss}
N 1320 2300 1440 2300 {lab=vss}
N 1320 2490 1320 2500 {lab=vss}
N 1320 2500 1440 2500 {lab=vss}
N 1350 110 1400 110 {lab=b0_z}
N 1350 110 1350 150 {lab=b0_z}
N 1400 110 1410 110 {lab=b0_z}
N 1400 110 1400 250 {lab=b0_z}
N 1400 250 1410 250 {lab=b0_z}
N 1440 2090 1440 2100 {lab=vss}
N 1440 2100 1560 2100 {lab=vss}
N 1440 2290 1440 2300 {lab=vss}
N 1440 2300 1560 2300 {lab=vss}
N 1440 2490 1440 2500 {lab=vss}
N 1440 2500 1560 2500 {lab=vss}
N 1450 70 1460 70 {lab=vdd}
N 1450 70 1450 80 {lab=vdd}
N 1450 110 1460 110 {lab=vdd}
N 1450 140 1450 150 {lab=q0}
N 1450 150 1540 150 {lab=q0}
N 1450 150 1450 220 {lab=q0}
N 1450 250 1460 250 {lab=vss}
N 1450 280 1450 290 {lab=vss}
N 1450 290 1460 290 {lab=vss}
N 1460 70 1460 110 {lab=vdd}
N 1460 250 1460 290 {lab=vss}
N 1490 1180 1510 1180 {lab=q7}
N 1490 1200 1500 1200 {lab=q7_n}
N 1500 1200 1520 1200 {lab=q7_n}
N 1500 1200 1500 1240 {lab=q7_n}
N 1510 -100 1520 -100 {lab=q0}
N 1510 -100 1510 110 {lab=q0}
N 1510 110 1540 110 {lab=q0}
N 1510 1090 1550 1090 {lab=q7}
N 1510 1090 1510 1180 {lab=q7}
N 1520 1180 1710 1180 {lab=q7_n}
N 1520 1180 1520 1200 {lab=q7_n}
N 1540 110 1590 110 {lab=q0}
N 1540 110 1540 150 {lab=q0}
N 1560 2090 1560 2100 {lab=vss}
N 1560 2100 1680 2100 {lab=vss}
N 1560 2290 1560 2300 {lab=vss}
N 1560 2300 1680 2300 {lab=vss}
N 1560 2490 1560 2500 {lab=vss}
N 1560 2500 1680 2500 {lab=vss}
N 1590 110 1600 110 {lab=q0}
N 1590 110 1590 250 {lab=q0}
N 1590 250 1600 250 {lab=q0}
N 1620 1200 1710 1200 {lab=q8_n}
N 1620 1200 1620 1240 {lab=q8_n}
N 1620 1240 1900 1240 {lab=q8_n}
N 1640 70 1650 70 {lab=vdd}
N 1640 70 1640 80 {lab=vdd}
N 1640 110 1650 110 {lab=vdd}
N 1640 140 1640 150 {lab=c1}
N 1640 150 1730 150 {lab=c1}
N 1640 150 1640 220 {lab=c1}
N 1640 250 1650 250 {lab=vss}
N 1640 280 1640 290 {lab=vss}
N 1640 290 1650 290 {lab=vss}
N 1650 70 1650 110 {lab=vdd}
N 1650 250 1650 290 {lab=vss}
N 1680 2090 1680 2100 {lab=vss}
N 1680 2100 1800 2100 {lab=vss}
N 1680 2290 1680 2300 {lab=vss}
N 1680 2300 1800 2300 {lab=vss}
N 1680 2490 1680 2500 {lab=vss}
N 1680 2500 1800 2500 {lab=vss}
N 1730 110 1840 110 {lab=c1}
N 1730 110 1730 150 {lab=c1}
N 1800 2090 1800 2100 {lab=vss}
N 1800 2290 1800 2300 {lab=vss}
N 1800 2490 1800 2500 {lab=vss}
N 1840 70 1980 70 {lab=c1}
N 1840 70 1840 110 {lab=c1}
N 1840 110 1880 110 {lab=c1}
N 1860 0 1880 0 {lab=b1_z}
N 1860 0 1860 250 {lab=b1_z}
N 1860 250 1880 250 {lab=b1_z}
N 1890 1180 1910 1180 {lab=q8}
N 1890 1200 1900 1200 {lab=q8_n}
N 1900 1200 1920 1200 {lab=q8_n}
N 1900 1200 1900 1240 {lab=q8_n}
N 1910 1090 1950 1090 {lab=q8}
N 1910 1090 1910 1180 {lab=q8}
N 1920 -40 1930 -40 {lab=vdd}
N 1920 -40 1920 -30 {lab=vdd}
N 1920 0 1930 0 {lab=vdd}
N 1920 30 1920 40 {lab=b1_a}
N 1920 40 1920 80 {lab=b1_a}
N 1920 110 1930 110 {lab=vdd}
N 1920 140 1920 150 {lab=b1_x}
N 1920 150 1920 210 {lab=b1_x}
N 1920 210 1980 210 {lab=b1_x}
N 1920 210 1920 220 {lab=b1_x}
N 1920 250 1930 250 {lab=vss}
N 1920 280 1920 290 {lab=vss}
N 1920 290 1930 290 {lab=vss}
N 1920 1180 2110 1180 {lab=q8_n}
N 1920 1180 1920 1200 {lab=q8_n}
N 1930 -40 1930 0 {lab=vdd}
N 1930 0 1930 110 {lab=vdd}
N 1930 250 1930 290 {lab=vss}
N 1980 70 1980 110 {lab=c1}
N 1980 110 2050 110 {lab=c1}
N 1980 210 1980 250 {lab=b1_x}
N 1980 250 2070 250 {lab=b1_x}
N 2020 1200 2110 1200 {lab=q9_n}
N 2020 1200 2020 1240 {lab=q9_n}
N 2020 1240 2300 1240 {lab=q9_n}
N 2050 110 2070 110 {lab=c1}
N 2050 110 2050 190 {lab=c1}
N 2050 190 2330 190 {lab=c1}
N 2050 190 2050 360 {lab=c1}
N 2050 360 2070 360 {lab=c1}
N 2110 -40 2120 -40 {lab=vdd}
N 2110 -40 2110 -30 {lab=vdd}
N 2110 0 2120 0 {lab=vdd}
N 2110 30 2110 40 {lab=b1_p}
N 2110 40 2110 80 {lab=b1_p}
N 2110 110 2120 110 {lab=vdd}
N 2110 140 2110 150 {lab=b1_y}
N 2110 150 2110 210 {lab=b1_y}
N 2110 210 2270 210 {lab=b1_y}
N 2110 210 2110 220 {lab=b1_y}
N 2110 250 2120 250 {lab=vss}
N 2110 280 2110 290 {lab=b1_e}
N 2110 290 2110 330 {lab=b1_e}
N 2110 360 2120 360 {lab=vss}
N 2110 390 2110 400 {lab=vss}
N 2110 400 2120 400 {lab=vss}
N 2120 -40 2120 0 {lab=vdd}
N 2120 0 2120 110 {lab=vdd}
N 2120 250 2120 360 {lab=vss}
N 2120 360 2120 400 {lab=vss}
N 2270 110 2400 110 {lab=b1_y}
N 2270 110 2270 210 {lab=b1_y}
N 2270 210 2270 220 {lab=b1_y}
N 2270 250 2280 250 {lab=vss}
N 2270 280 2270 290 {lab=vss}
N 2270 290 2280 290 {lab=vss}
N 2280 250 2280 290 {lab=vss}
N 2290 1180 2310 1180 {lab=q9}
N 2290 1200 2300 1200 {lab=q9_n}
N 2300 1200 2320 1200 {lab=q9_n}
N 2300 1200 2300 1240 {lab=q9_n}
N 2310 1090 2350 1090 {lab=q9}
N 2310 1090 2310 1180 {lab=q9}
N 2320 1180 2510 1180 {lab=q9_n}
N 2320 1180 2320 1200 {lab=q9_n}
N 2330 190 2330 250 {lab=c1}
N 2330 250 2420 250 {lab=c1}
N 2400 110 2420 110 {lab=b1_y}
N 2400 110 2400 360 {lab=b1_y}
N 2400 360 2420 360 {lab=b1_y}
N 2460 70 2470 70 {lab=vdd}
N 2460 70 2460 80 {lab=vdd}
N 2460 110 2470 110 {lab=vdd}
N 2460 140 2460 150 {lab=b1_z}
N 2460 150 2550 150 {lab=b1_z}
N 2460 150 2460 220 {lab=b1_z}
N 2460 250 2470 250 {lab=vss}
N 2460 280 2460 290 {lab=b1_s}
N 2460 290 2460 330 {lab=b1_s}
N 2460 360 2470 360 {lab=vss}
N 2460 390 2460 400 {lab=vss}
N 2460 400 2470 400 {lab=vss}
N 2470 70 2470 110 {lab=vdd}
N 2470 250 2470 360 {lab=vss}
N 2470 360 2470 400 {lab=vss}
N 2500 1150 2700 1150 {lab=q10_n}
N 2500 1150 2500 1200 {lab=q10_n}
N 2500 1200 2510 1200 {lab=q10_n}
N 2550 110 2600 110 {lab=b1_z}
N 2550 110 2550 150 {lab=b1_z}
N 2600 110 2610 110 {lab=b1_z}
N 2600 110 2600 250 {lab=b1_z}
N 2600 250 2610 250 {lab=b1_z}
N 2650 70 2660 70 {lab=vdd}
N 2650 70 2650 80 {lab=vdd}
N 2650 110 2660 110 {lab=vdd}
N 2650 140 2650 150 {lab=q1}
N 2650 150 2740 150 {lab=q1}
N 2650 150 2650 220 {lab=q1}
N 2650 250 2660 250 {lab=vss}
N 2650 280 2650 290 {lab=vss}
N 2650 290 2660 290 {lab=vss}
N 2660 70 2660 110 {lab=vdd}
N 2660 250 2660 290 {lab=vss}
N 2690 1180 2720 1180 {lab=q10}
N 2690 1200 2700 1200 {lab=q10_n}
N 2700 1150 2700 1200 {lab=q10_n}
N 2710 -100 2720 -100 {lab=q1}
N 2710 -100 2710 110 {lab=q1}
N 2710 110 2740 110 {lab=q1}
N 2720 1090 2750 1090 {lab=q10}
N 2720 1090 2720 1180 {lab=q10}
N 2740 110 2790 110 {lab=q1}
N 2740 110 2740 150 {lab=q1}
N 2790 110 2800 110 {lab=q1}
N 2790 110 2790 250 {lab=q1}
N 2790 250 2800 250 {lab=q1}
N 2840 70 2850 70 {lab=vdd}
N 2840 70 2840 80 {lab=vdd}
N 2840 110 2850 110 {lab=vdd}
N 2840 140 2840 150 {lab=c2}
N 2840 150 2930 150 {lab=c2}
N 2840 150 2840 220 {lab=c2}
N 2840 250 2850 250 {lab=vss}
N 2840 280 2840 290 {lab=vss}
N 2840 290 2850 290 {lab=vss}
N 2850 70 2850 110 {lab=vdd}
N 2850 250 2850 290 {lab=vss}
N 2930 110 3040 110 {lab=c2}
N 2930 110 2930 150 {lab=c2}
N 3040 70 3180 70 {lab=c2}
N 3040 70 3040 110 {lab=c2}
N 3040 110 3080 110 {lab=c2}
N 3060 0 3080 0 {lab=b2_z}
N 3060 0 3060 250 {lab=b2_z}
N 3060 250 3080 250 {lab=b2_z}
N 3120 -40 3130 -40 {lab=vdd}
N 3120 -40 3120 -30 {lab=vdd}
N 3120 0 3130 0 {lab=vdd}
N 3120 30 3120 40 {lab=b2_a}
N 3120 40 3120 80 {lab=b2_a}
N 3120 110 3130 110 {lab=vdd}
N 3120 140 3120 150 {lab=b2_x}
N 3120 150 3120 210 {lab=b2_x}
N 3120 210 3180 210 {lab=b2_x}
N 3120 210 3120 220 {lab=b2_x}
N 3120 250 3130 250 {lab=vss}
N 3120 280 3120 290 {lab=vss}
N 3120 290 3130 290 {lab=vss}
N 3130 -40 3130 0 {lab=vdd}
N 3130 0 3130 110 {lab=vdd}
N 3130 250 3130 290 {lab=vss}
N 3180 70 3180 110 {lab=c2}
N 3180 110 3250 110 {lab=c2}
N 3180 210 3180 250 {lab=b2_x}
N 3180 250 3270 250 {lab=b2_x}
N 3250 110 3270 110 {lab=c2}
N 3250 110 3250 190 {lab=c2}
N 3250 190 3530 190 {lab=c2}
N 3250 190 3250 360 {lab=c2}
N 3250 360 3270 360 {lab=c2}
N 3310 -40 3320 -40 {lab=vdd}
N 3310 -40 3310 -30 {lab=vdd}
N 3310 0 3320 0 {lab=vdd}
N 3310 30 3310 40 {lab=b2_p}
N 3310 40 3310 80 {lab=b2_p}
N 3310 110 3320 110 {lab=vdd}
N 3310 140 3310 150 {lab=b2_y}
N 3310 150 3310 210 {lab=b2_y}
N 3310 210 3470 210 {lab=b2_y}
N 3310 210 3310 220 {lab=b2_y}
N 3310 250 3320 250 {lab=vss}
N 3310 280 3310 290 {lab=b2_e}
N 3310 290 3310 330 {lab=b2_e}
N 3310 360 3320 360 {lab=vss}
N 3310 390 3310 400 {lab=vss}
N 3310 400 3320 400 {lab=vss}
N 3320 -40 3320 0 {lab=vdd}
N 3320 0 3320 110 {lab=vdd}
N 3320 250 3320 360 {lab=vss}
N 3320 360 3320 400 {lab=vss}
N 3470 110 3600 110 {lab=b2_y}
N 3470 110 3470 210 {lab=b2_y}
N 3470 210 3470 220 {lab=b2_y}
N 3470 250 3480 250 {lab=vss}
N 3470 280 3470 290 {lab=vss}
N 3470 290 3480 290 {lab=vss}
N 3480 250 3480 290 {lab=vss}
N 3530 190 3530 250 {lab=c2}
N 3530 250 3620 250 {lab=c2}
N 3600 110 3620 110 {lab=b2_y}
N 3600 110 3600 360 {lab=b2_y}
N 3600 360 3620 360 {lab=b2_y}
N 3660 70 3670 70 {lab=vdd}
N 3660 70 3660 80 {lab=vdd}
N 3660 110 3670 110 {lab=vdd}
N 3660 140 3660 150 {lab=b2_z}
N 3660 150 3750 150 {lab=b2_z}
N 3660 150 3660 220 {lab=b2_z}
N 3660 250 3670 250 {lab=vss}
N 3660 280 3660 290 {lab=b2_s}
N 3660 290 3660 330 {lab=b2_s}
N 3660 360 3670 360 {lab=vss}
N 3660 390 3660 400 {lab=vss}
N 3660 400 3670 400 {lab=vss}
N 3670 70 3670 110 {lab=vdd}
N 3670 250 3670 360 {lab=vss}
N 3670 360 3670 400 {lab=vss}
N 3750 110 3800 110 {lab=b2_z}
N 3750 110 3750 150 {lab=b2_z}
N 3800 110 3810 110 {lab=b2_z}
N 3800 110 3800 250 {lab=b2_z}
N 3800 250 3810 250 {lab=b2_z}
N 3850 70 3860 70 {lab=vdd}
N 3850 70 3850 80 {lab=vdd}
N 3850 110 3860 110 {lab=vdd}
N 3850 140 3850 150 {lab=q2}
N 3850 150 3940 150 {lab=q2}
N 3850 150 3850 220 {lab=q2}
N 3850 250 3860 250 {lab=vss}
N 3850 280 3850 290 {lab=vss}
N 3850 290 3860 290 {lab=vss}
N 3860 70 3860 110 {lab=vdd}
N 3860 250 3860 290 {lab=vss}
N 3910 -100 3920 -100 {lab=q2}
N 3910 -100 3910 110 {lab=q2}
N 3910 110 3940 110 {lab=q2}
N 3940 110 3990 110 {lab=q2}
N 3940 110 3940 150 {lab=q2}
N 3990 110 4000 110 {lab=q2}
N 3990 110 3990 250 {lab=q2}
N 3990 250 4000 250 {lab=q2}
N 4040 70 4050 70 {lab=vdd}
N 4040 70 4040 80 {lab=vdd}
N 4040 110 4050 110 {lab=vdd}
N 4040 140 4040 150 {lab=c3}
N 4040 150 4130 150 {lab=c3}
N 4040 150 4040 220 {lab=c3}
N 4040 250 4050 250 {lab=vss}
N 4040 280 4040 290 {lab=vss}
N 4040 290 4050 290 {lab=vss}
N 4050 70 4050 110 {lab=vdd}
N 4050 250 4050 290 {lab=vss}
N 4130 110 4240 110 {lab=c3}
N 4130 110 4130 150 {lab=c3}
N 4240 70 4380 70 {lab=c3}
N 4240 70 4240 110 {lab=c3}
N 4240 110 4280 110 {lab=c3}
N 4260 0 4280 0 {lab=b3_z}
N 4260 0 4260 250 {lab=b3_z}
N 4260 250 4280 250 {lab=b3_z}
N 4320 -40 4330 -40 {lab=vdd}
N 4320 -40 4320 -30 {lab=vdd}
N 4320 0 4330 0 {lab=vdd}
N 4320 30 4320 40 {lab=b3_a}
N 4320 40 4320 80 {lab=b3_a}
N 4320 110 4330 110 {lab=vdd}
N 4320 140 4320 150 {lab=b3_x}
N 4320 150 4320 210 {lab=b3_x}
N 4320 210 4380 210 {lab=b3_x}
N 4320 210 4320 220 {lab=b3_x}
N 4320 250 4330 250 {lab=vss}
N 4320 280 4320 290 {lab=vss}
N 4320 290 4330 290 {lab=vss}
N 4330 -40 4330 0 {lab=vdd}
N 4330 0 4330 110 {lab=vdd}
N 4330 250 4330 290 {lab=vss}
N 4380 70 4380 110 {lab=c3}
N 4380 110 4450 110 {lab=c3}
N 4380 210 4380 250 {lab=b3_x}
N 4380 250 4470 250 {lab=b3_x}
N 4450 110 4470 110 {lab=c3}
N 4450 110 4450 190 {lab=c3}
N 4450 190 4730 190 {lab=c3}
N 4450 190 4450 360 {lab=c3}
N 4450 360 4470 360 {lab=c3}
N 4510 -40 4520 -40 {lab=vdd}
N 4510 -40 4510 -30 {lab=vdd}
N 4510 0 4520 0 {lab=vdd}
N 4510 30 4510 40 {lab=b3_p}
N 4510 40 4510 80 {lab=b3_p}
N 4510 110 4520 110 {lab=vdd}
N 4510 140 4510 150 {lab=b3_y}
N 4510 150 4510 210 {lab=b3_y}
N 4510 210 4670 210 {lab=b3_y}
N 4510 210 4510 220 {lab=b3_y}
N 4510 250 4520 250 {lab=vss}
N 4510 280 4510 290 {lab=b3_e}
N 4510 290 4510 330 {lab=b3_e}
N 4510 360 4520 360 {lab=vss}
N 4510 390 4510 400 {lab=vss}
N 4510 400 4520 400 {lab=vss}
N 4520 -40 4520 0 {lab=vdd}
N 4520 0 4520 110 {lab=vdd}
N 4520 250 4520 360 {lab=vss}
N 4520 360 4520 400 {lab=vss}
N 4670 110 4800 110 {lab=b3_y}
N 4670 110 4670 210 {lab=b3_y}
N 4670 210 4670 220 {lab=b3_y}
N 4670 250 4680 250 {lab=vss}
N 4670 280 4670 290 {lab=vss}
N 4670 290 4680 290 {lab=vss}
N 4680 250 4680 290 {lab=vss}
N 4730 190 4730 250 {lab=c3}
N 4730 250 4820 250 {lab=c3}
N 4800 110 4820 110 {lab=b3_y}
N 4800 110 4800 360 {lab=b3_y}
N 4800 360 4820 360 {lab=b3_y}
N 4860 70 4870 70 {lab=vdd}
N 4860 70 4860 80 {lab=vdd}
N 4860 110 4870 110 {lab=vdd}
N 4860 140 4860 150 {lab=b3_z}
N 4860 150 4950 150 {lab=b3_z}
N 4860 150 4860 220 {lab=b3_z}
N 4860 250 4870 250 {lab=vss}
N 4860 280 4860 290 {lab=b3_s}
N 4860 290 4860 330 {lab=b3_s}
N 4860 360 4870 360 {lab=vss}
N 4860 390 4860 400 {lab=vss}
N 4860 400 4870 400 {lab=vss}
N 4870 70 4870 110 {lab=vdd}
N 4870 250 4870 360 {lab=vss}
N 4870 360 4870 400 {lab=vss}
N 4950 110 5000 110 {lab=b3_z}
N 4950 110 4950 150 {lab=b3_z}
N 5000 110 5010 110 {lab=b3_z}
N 5000 110 5000 250 {lab=b3_z}
N 5000 250 5010 250 {lab=b3_z}
N 5050 70 5060 70 {lab=vdd}
N 5050 70 5050 80 {lab=vdd}
N 5050 110 5060 110 {lab=vdd}
N 5050 140 5050 150 {lab=q3}
N 5050 150 5140 150 {lab=q3}
N 5050 150 5050 220 {lab=q3}
N 5050 250 5060 250 {lab=vss}
N 5050 280 5050 290 {lab=vss}
N 5050 290 5060 290 {lab=vss}
N 5060 70 5060 110 {lab=vdd}
N 5060 250 5060 290 {lab=vss}
N 5110 -100 5120 -100 {lab=q3}
N 5110 -100 5110 110 {lab=q3}
N 5110 110 5140 110 {lab=q3}
N 5140 110 5190 110 {lab=q3}
N 5140 110 5140 150 {lab=q3}
N 5190 110 5200 110 {lab=q3}
N 5190 110 5190 250 {lab=q3}
N 5190 250 5200 250 {lab=q3}
N 5240 70 5250 70 {lab=vdd}
N 5240 70 5240 80 {lab=vdd}
N 5240 110 5250 110 {lab=vdd}
N 5240 140 5240 150 {lab=c4}
N 5240 150 5240 220 {lab=c4}
N 5240 250 5250 250 {lab=vss}
N 5240 280 5240 290 {lab=vss}
N 5240 290 5250 290 {lab=vss}
N 5250 70 5250 110 {lab=vdd}
N 5250 250 5250 290 {lab=vss}
C {lab_pin.sym} -290 -260 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 10 -260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 720 -40 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 910 -40 1 0 {name=l4 lab=vdd}
C {lab_pin.sym} 1260 70 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1450 70 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1640 70 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1920 -40 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 2110 -40 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 2460 70 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 2650 70 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2840 70 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 3120 -40 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 3310 -40 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 3660 70 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 3850 70 1 0 {name=l16 lab=vdd}
C {lab_pin.sym} 4040 70 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 4320 -40 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 4510 -40 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 4860 70 1 0 {name=l20 lab=vdd}
C {lab_pin.sym} 5050 70 1 0 {name=l21 lab=vdd}
C {lab_pin.sym} 5240 70 1 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 2100 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 0 2300 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 0 2500 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 0 2700 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 720 290 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 910 400 3 0 {name=l28 lab=vss}
C {lab_pin.sym} 1070 290 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 1260 400 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 1450 290 3 0 {name=l31 lab=vss}
C {lab_pin.sym} 1640 290 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 1920 290 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 2110 400 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 2270 290 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 2460 400 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 2650 290 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 2840 290 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 3120 290 3 0 {name=l39 lab=vss}
C {lab_pin.sym} 3310 400 3 0 {name=l40 lab=vss}
C {lab_pin.sym} 3470 290 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 3660 400 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 3850 290 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 4040 290 3 0 {name=l44 lab=vss}
C {lab_pin.sym} 4320 290 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 4510 400 3 0 {name=l46 lab=vss}
C {lab_pin.sym} 4670 290 3 0 {name=l47 lab=vss}
C {lab_pin.sym} 4860 400 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 5050 290 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 5240 290 3 0 {name=l50 lab=vss}
C {lab_pin.sym} 0 2030 1 0 {name=l51 lab=clk}
C {lab_pin.sym} 10 -300 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 310 -300 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 240 2020 0 1 {name=l54 lab=clear}
C {lab_pin.sym} 870 0 0 0 {name=l55 lab=clear}
C {lab_pin.sym} 1030 250 0 0 {name=l56 lab=clear}
C {lab_pin.sym} 2070 0 0 0 {name=l57 lab=clear}
C {lab_pin.sym} 2230 250 0 0 {name=l58 lab=clear}
C {lab_pin.sym} 3270 0 0 0 {name=l59 lab=clear}
C {lab_pin.sym} 3430 250 0 0 {name=l60 lab=clear}
C {lab_pin.sym} 4470 0 0 0 {name=l61 lab=clear}
C {lab_pin.sym} 4630 250 0 0 {name=l62 lab=clear}
C {lab_pin.sym} 360 2630 1 0 {name=l63 lab=clear_n}
C {lab_pin.sym} -160 1200 0 1 {name=l64 lab=clear_n}
C {lab_pin.sym} 110 1220 0 0 {name=l65 lab=clear_n}
C {lab_pin.sym} 510 1220 0 0 {name=l66 lab=clear_n}
C {lab_pin.sym} 910 1220 0 0 {name=l67 lab=clear_n}
C {lab_pin.sym} 1310 1220 0 0 {name=l68 lab=clear_n}
C {lab_pin.sym} 1710 1220 0 0 {name=l69 lab=clear_n}
C {lab_pin.sym} 2110 1220 0 0 {name=l70 lab=clear_n}
C {lab_pin.sym} 2510 1220 0 0 {name=l71 lab=clear_n}
C {lab_pin.sym} 1800 2430 1 0 {name=l72 lab=gate1_n}
C {lab_pin.sym} -110 -280 0 1 {name=l73 lab=gate1_n}
C {lab_pin.sym} 120 2630 1 0 {name=l74 lab=gate2_n}
C {lab_pin.sym} 190 -280 0 1 {name=l75 lab=gate2_n}
C {lab_pin.sym} 1680 2030 1 0 {name=l76 lab=b0_a}
C {lab_pin.sym} 720 40 0 0 {name=l77 lab=b0_a}
C {lab_pin.sym} 240 2230 1 0 {name=l78 lab=b0_e}
C {lab_pin.sym} 910 290 0 0 {name=l79 lab=b0_e}
C {lab_pin.sym} 0 2230 1 0 {name=l80 lab=b0_p}
C {lab_pin.sym} 910 40 0 0 {name=l81 lab=b0_p}
C {lab_pin.sym} 480 2230 1 0 {name=l82 lab=b0_s}
C {lab_pin.sym} 1260 290 0 0 {name=l83 lab=b0_s}
C {lab_pin.sym} 720 2230 1 0 {name=l84 lab=b1_a}
C {lab_pin.sym} 1920 40 0 0 {name=l85 lab=b1_a}
C {lab_pin.sym} 1200 2230 1 0 {name=l86 lab=b1_e}
C {lab_pin.sym} 2110 290 0 0 {name=l87 lab=b1_e}
C {lab_pin.sym} 960 2230 1 0 {name=l88 lab=b1_p}
C {lab_pin.sym} 2110 40 0 0 {name=l89 lab=b1_p}
C {lab_pin.sym} 1440 2230 1 0 {name=l90 lab=b1_s}
C {lab_pin.sym} 2460 290 0 0 {name=l91 lab=b1_s}
C {lab_pin.sym} 1680 2230 1 0 {name=l92 lab=b2_a}
C {lab_pin.sym} 3120 40 0 0 {name=l93 lab=b2_a}
C {lab_pin.sym} 240 2430 1 0 {name=l94 lab=b2_e}
C {lab_pin.sym} 3310 290 0 0 {name=l95 lab=b2_e}
C {lab_pin.sym} 0 2430 1 0 {name=l96 lab=b2_p}
C {lab_pin.sym} 3310 40 0 0 {name=l97 lab=b2_p}
C {lab_pin.sym} 480 2430 1 0 {name=l98 lab=b2_s}
C {lab_pin.sym} 3660 290 0 0 {name=l99 lab=b2_s}
C {lab_pin.sym} 720 2430 1 0 {name=l100 lab=b3_a}
C {lab_pin.sym} 4320 40 0 0 {name=l101 lab=b3_a}
C {lab_pin.sym} 1200 2430 1 0 {name=l102 lab=b3_e}
C {lab_pin.sym} 4510 290 0 0 {name=l103 lab=b3_e}
C {lab_pin.sym} 960 2430 1 0 {name=l104 lab=b3_p}
C {lab_pin.sym} 4510 40 0 0 {name=l105 lab=b3_p}
C {lab_pin.sym} 1440 2430 1 0 {name=l106 lab=b3_s}
C {lab_pin.sym} 4860 290 0 0 {name=l107 lab=b3_s}
C {lab_pin.sym} 120 2030 1 0 {name=l108 lab=gate}
C {lab_pin.sym} 1680 2430 1 0 {name=l109 lab=gate1}
C {lab_pin.sym} -80 -300 1 0 {name=l110 lab=gate1}
C {lab_pin.sym} 0 2630 1 0 {name=l111 lab=gate2}
C {lab_pin.sym} 220 -300 1 0 {name=l112 lab=gate2}
C {lab_pin.sym} 360 2030 1 0 {name=l113 lab=q10}
C {lab_pin.sym} 1080 2030 1 0 {name=l114 lab=q4}
C {lab_pin.sym} 960 2030 1 0 {name=l115 lab=q5}
C {lab_pin.sym} 840 2030 1 0 {name=l116 lab=q6}
C {lab_pin.sym} 720 2030 1 0 {name=l117 lab=q7}
C {lab_pin.sym} 600 2030 1 0 {name=l118 lab=q8}
C {lab_pin.sym} 480 2030 1 0 {name=l119 lab=q9}
C {lab_pin.sym} 1200 2630 1 0 {name=l120 lab=q10_n}
C {lab_pin.sym} 2500 1150 1 0 {name=l121 lab=q10_n}
C {lab_pin.sym} 1800 2030 1 0 {name=l122 lab=b0_x}
C {lab_pin.sym} 720 150 0 0 {name=l123 lab=b0_x}
C {lab_pin.sym} 840 2230 1 0 {name=l124 lab=b1_x}
C {lab_pin.sym} 1920 150 0 0 {name=l125 lab=b1_x}
C {lab_pin.sym} 1800 2230 1 0 {name=l126 lab=b2_x}
C {lab_pin.sym} 3120 150 0 0 {name=l127 lab=b2_x}
C {lab_pin.sym} 840 2430 1 0 {name=l128 lab=b3_x}
C {lab_pin.sym} 4320 150 0 0 {name=l129 lab=b3_x}
C {lab_pin.sym} 480 2630 1 0 {name=l130 lab=q4_n}
C {lab_pin.sym} 20 1200 1 0 {name=l131 lab=q4_n}
C {lab_pin.sym} 600 2630 1 0 {name=l132 lab=q5_n}
C {lab_pin.sym} 420 1200 0 0 {name=l133 lab=q5_n}
C {lab_pin.sym} 720 2630 1 0 {name=l134 lab=q6_n}
C {lab_pin.sym} 820 1200 0 0 {name=l135 lab=q6_n}
C {lab_pin.sym} 840 2630 1 0 {name=l136 lab=q7_n}
C {lab_pin.sym} 1220 1200 0 0 {name=l137 lab=q7_n}
C {lab_pin.sym} 960 2630 1 0 {name=l138 lab=q8_n}
C {lab_pin.sym} 1620 1200 0 0 {name=l139 lab=q8_n}
C {lab_pin.sym} 1080 2630 1 0 {name=l140 lab=q9_n}
C {lab_pin.sym} 2020 1200 0 0 {name=l141 lab=q9_n}
C {lab_pin.sym} 1560 2030 1 0 {name=l142 lab=q0}
C {lab_pin.sym} 1440 2030 1 0 {name=l143 lab=q1}
C {lab_pin.sym} 1320 2030 1 0 {name=l144 lab=q2}
C {lab_pin.sym} 1200 2030 1 0 {name=l145 lab=q3}
C {lab_pin.sym} 120 2230 1 0 {name=l146 lab=b0_y}
C {lab_pin.sym} 910 150 0 0 {name=l147 lab=b0_y}
C {lab_pin.sym} 1080 2230 1 0 {name=l148 lab=b1_y}
C {lab_pin.sym} 2110 150 0 0 {name=l149 lab=b1_y}
C {lab_pin.sym} 120 2430 1 0 {name=l150 lab=b2_y}
C {lab_pin.sym} 3310 150 0 0 {name=l151 lab=b2_y}
C {lab_pin.sym} 1080 2430 1 0 {name=l152 lab=b3_y}
C {lab_pin.sym} 4510 150 0 0 {name=l153 lab=b3_y}
C {lab_pin.sym} 360 2230 1 0 {name=l154 lab=b0_z}
C {lab_pin.sym} 660 0 1 0 {name=l155 lab=b0_z}
C {lab_pin.sym} 1260 150 0 0 {name=l156 lab=b0_z}
C {lab_pin.sym} 1320 2230 1 0 {name=l157 lab=b1_z}
C {lab_pin.sym} 1860 0 1 0 {name=l158 lab=b1_z}
C {lab_pin.sym} 2460 150 0 0 {name=l159 lab=b1_z}
C {lab_pin.sym} 360 2430 1 0 {name=l160 lab=b2_z}
C {lab_pin.sym} 3060 0 1 0 {name=l161 lab=b2_z}
C {lab_pin.sym} 3660 150 0 0 {name=l162 lab=b2_z}
C {lab_pin.sym} 1320 2430 1 0 {name=l163 lab=b3_z}
C {lab_pin.sym} 4260 0 1 0 {name=l164 lab=b3_z}
C {lab_pin.sym} 4860 150 0 0 {name=l165 lab=b3_z}
C {lab_pin.sym} 600 2230 1 0 {name=l166 lab=c1}
C {lab_pin.sym} 1640 150 0 0 {name=l167 lab=c1}
C {lab_pin.sym} 1560 2230 1 0 {name=l168 lab=c2}
C {lab_pin.sym} 2840 150 0 0 {name=l169 lab=c2}
C {lab_pin.sym} 600 2430 1 0 {name=l170 lab=c3}
C {lab_pin.sym} 4040 150 0 0 {name=l171 lab=c3}
C {lab_pin.sym} 240 2630 1 0 {name=l172 lab=gclk}
C {lab_pin.sym} 490 -300 0 1 {name=l173 lab=gclk}
C {lab_pin.sym} 640 70 1 0 {name=l174 lab=gclk}
C {lab_pin.sym} 1560 2430 1 0 {name=l175 lab=c4}
C {lab_pin.sym} 110 1180 0 0 {name=l176 lab=c4}
C {lab_pin.sym} 5240 150 0 0 {name=l177 lab=c4}
T {first synchroniser stage} -70 -330 0 0 0.15 0.15 {}
T {second stage: a whole clock
cycle to resolve} 230 -330 0 0 0.15 0.15 {}
T {gate2 passes only while clk
is low, so no runt pulse} 520 -330 0 0 0.15 0.15 {}
T {inv_2: seven reset pins} -150 1180 0 0 0.15 0.15 {}
T {bit 4: toggles on the fall
of bit 3} 320 1150 0 0 0.15 0.15 {}
T {bit 5: toggles on the fall
of bit 4} 720 1150 0 0 0.15 0.15 {}
T {bit 6: toggles on the fall
of bit 5} 1120 1150 0 0 0.15 0.15 {}
T {bit 7: toggles on the fall
of bit 6} 1520 1150 0 0 0.15 0.15 {}
T {bit 8: toggles on the fall
of bit 7} 1920 1150 0 0 0.15 0.15 {}
T {bit 9: toggles on the fall
of bit 8} 2320 1150 0 0 0.15 0.15 {}
T {bit 10: toggles on the fall
of bit 9} 2730 1150 0 0 0.15 0.15 {}
T {gate comes from the reference domain: two flip-flops on clk,
then a latch-based clock gate} -200 -420 0 0 0.2 0.2 {}
T {bits 0 to 3: TSPC toggles on the rise of their clock; each carry inverter clocks
the next bit} 0 -100 0 0 0.2 0.2 {}
T {stage 1: 1u PMOS, two
in series; 0.5u NMOS
alone; D is the bit's
own stage 3, so it
toggles} 680 480 0 0 0.15 0.15 {}
T {precharge 1.6u with the 1.6u
clear cut-off in series, twice
the usual width; evaluate 1u;
clear pull-down 0.5u holds y
low, so stage 3 sets z and q
reads 0} 870 480 0 0 0.15 0.15 {}
T {stage 3 1.2u pull-up
against the 0.6u
stack, weaker than
stage 2} 1220 480 0 0 0.15 0.15 {}
T {output inverter 1u/0.5u for 20
fF of wire; carry inverter
1u/0.5u rises as q falls} 1410 480 0 0 0.15 0.15 {}
T {stage 1: 1u PMOS, two
in series; 0.5u NMOS
alone; D is the bit's
own stage 3, so it
toggles} 1880 480 0 0 0.15 0.15 {}
T {precharge 1.6u with the 1.6u
clear cut-off in series, twice
the usual width; evaluate 1u;
clear pull-down 0.5u holds y
low, so stage 3 sets z and q
reads 0} 2070 480 0 0 0.15 0.15 {}
T {stage 3 1.2u pull-up
against the 0.6u
stack, weaker than
stage 2} 2420 480 0 0 0.15 0.15 {}
T {output inverter 1u/0.5u for 20
fF of wire; carry inverter
1u/0.5u rises as q falls} 2610 480 0 0 0.15 0.15 {}
T {stage 1: 1u PMOS, two
in series; 0.5u NMOS
alone; D is the bit's
own stage 3, so it
toggles} 3080 480 0 0 0.15 0.15 {}
T {precharge 1.6u with the 1.6u
clear cut-off in series, twice
the usual width; evaluate 1u;
clear pull-down 0.5u holds y
low, so stage 3 sets z and q
reads 0} 3270 480 0 0 0.15 0.15 {}
T {stage 3 1.2u pull-up
against the 0.6u
stack, weaker than
stage 2} 3620 480 0 0 0.15 0.15 {}
T {output inverter 1u/0.5u for 20
fF of wire; carry inverter
1u/0.5u rises as q falls} 3810 480 0 0 0.15 0.15 {}
T {stage 1: 1u PMOS, two
in series; 0.5u NMOS
alone; D is the bit's
own stage 3, so it
toggles} 4280 480 0 0 0.15 0.15 {}
T {precharge 1.6u with the 1.6u
clear cut-off in series, twice
the usual width; evaluate 1u;
clear pull-down 0.5u holds y
low, so stage 3 sets z and q
reads 0} 4470 480 0 0 0.15 0.15 {}
T {stage 3 1.2u pull-up
against the 0.6u
stack, weaker than
stage 2} 4820 480 0 0 0.15 0.15 {}
T {output inverter 1u/0.5u for 20
fF of wire; carry inverter
1u/0.5u rises as q falls} 5010 480 0 0 0.15 0.15 {}
T {bits 4 to 10: kit flip-flops, static while the window is
shut} 0 1080 0 0 0.2 0.2 {}
T {Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node} 0 1920 0 0 0.2 0.2 {}
T {Junction areas: the kit's defaults from w and ng (as = ad = 0)} 0 1960 0 0 0.2 0.2 {}
