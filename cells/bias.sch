v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematic/draw.py from cells/drawing/bias.py. Edit the description and draw again, not this file.} -320 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=Mei l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=Men l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3c l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=R3 w=1e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M2c l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 750 0 0 {name=Rs w=2e-6 l=34.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=M4c l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 290 0 0 {name=Rn w=1e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=M1c l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Ms1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=Ms2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=Md1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=Md2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=Md3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mtp l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=Mtpc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 420 0 0 {name=Rtp w=1e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 300 1 0 {name=Rtf w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 420 0 0 {name=Ctf w=36.5e-6 l=36.5e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=Mo_ibuf l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1550 0 0 {name=Mo_idiv l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mgd l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=Mg l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 300 0 0 {name=Co1 w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=Mba l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mbb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mbc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 1700 200 0 0 {name=Q0 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=Raa0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 330 0 0 {name=Raa1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 460 0 0 {name=Raa2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 590 0 0 {name=Raa3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 720 0 0 {name=Raa4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 850 0 0 {name=Raa5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 980 0 0 {name=Raa6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1110 0 0 {name=Raa7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1240 0 0 {name=Raa8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1370 0 0 {name=Raa9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1500 0 0 {name=Raa10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1630 0 0 {name=Raa11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2020 140 0 0 {name=Rb0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/pnpMPA.sym} 1980 420 0 0 {name=Q1 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {sg13g2_pr/pnpMPA.sym} 2080 420 0 0 {name=Q2 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {sg13g2_pr/pnpMPA.sym} 2180 420 0 0 {name=Q3 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {sg13g2_pr/pnpMPA.sym} 2280 420 0 0 {name=Q4 w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=Rac0 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 330 0 0 {name=Rac1 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 460 0 0 {name=Rac2 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 590 0 0 {name=Rac3 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 720 0 0 {name=Rac4 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 850 0 0 {name=Rac5 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 980 0 0 {name=Rac6 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1110 0 0 {name=Rac7 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1240 0 0 {name=Rac8 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1370 0 0 {name=Rac9 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=Rac10 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 1630 0 0 {name=Rac11 w=2e-6 l=65.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 0 0 0 {name=Mat l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=Ma1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 160 0 1 {name=Ma2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 340 0 0 {name=Ma3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 340 0 1 {name=Ma4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=Mt1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 160 0 0 {name=Mt2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 320 0 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=Md4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=Md5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 360 0 0 {name=Md6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 520 0 0 {name=Md7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2620 900 0 0 {name=Rr w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1060 0 0 {name=Mrc l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=Mr l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1350 0 0 {name=Mo_iref_cpc l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1490 0 0 {name=Mo_iref_cp l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1550 0 0 {name=Mo_vtailc l=0.5u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1690 0 0 {name=Mo_vtail l=1u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3720 900 0 0 {name=Rp3 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3720 1050 0 0 {name=Rp2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3720 1200 0 0 {name=Rp1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3720 1350 0 0 {name=Rp0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1520 0 0 {name=Mqb l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1700 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1840 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2000 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2140 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 1 0 {name=Msa1n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1120 1 0 {name=Msa1p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1300 1 0 {name=Msa2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1420 1 0 {name=Msa2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 1 0 {name=Msb2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1720 1 0 {name=Msb2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1900 1 0 {name=Msb3n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2020 1 0 {name=Msb3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1150 1 0 {name=Msoan l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1270 1 0 {name=Msoap l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1750 1 0 {name=Msobn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1870 1 0 {name=Msobp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=Cw1 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2200 0 0 {name=Cw2 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2200 0 0 {name=Cw3 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2200 0 0 {name=Cw4 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2200 0 0 {name=Cw5 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=Cw7 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2200 0 0 {name=Cw8 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2200 0 0 {name=Cw9 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2200 0 0 {name=Cw10 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2200 0 0 {name=Cw11 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2330 0 0 {name=Cw12 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2330 0 0 {name=Cw13 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2330 0 0 {name=Cw14 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2330 0 0 {name=Cw15 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2330 0 0 {name=Cw16 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2330 0 0 {name=Cw17 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2330 0 0 {name=Cw18 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2330 0 0 {name=Cw19 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2330 0 0 {name=Cw20 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2330 0 0 {name=Cw30 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2460 0 0 {name=Cw31 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2460 0 0 {name=Cw32 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2460 0 0 {name=Cw33 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2460 0 0 {name=Cw34 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2460 0 0 {name=Cw35 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2460 0 0 {name=Cw36 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2460 0 0 {name=Cw37 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2460 0 0 {name=Cw38 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2460 0 0 {name=Cw39 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2460 0 0 {name=Cw40 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2590 0 0 {name=Cw41 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2590 0 0 {name=Cw42 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2590 0 0 {name=Cw43 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 2590 0 0 {name=Cw44 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 2590 0 0 {name=Cw45 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 2590 0 0 {name=Cw46 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 2590 0 0 {name=Cw47 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 2590 0 0 {name=Cw48 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2590 0 0 {name=Cw49 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 2590 0 0 {name=Cw50 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 2720 0 0 {name=Cw51 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 2720 0 0 {name=Cw52 C=1f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 2720 0 0 {name=Cw53 C=1f model=cparasitic spiceprefix=X}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {ipin.sym} 3200 1900 0 0 {name=p2 lab=presel1}
C {ipin.sym} 3200 2100 0 0 {name=p3 lab=presel0}
C {iopin.sym} 3100 1200 0 0 {name=p4 lab=iref_cp}
C {iopin.sym} 3400 1450 0 0 {name=p5 lab=vtail}
C {iopin.sym} 1100 1350 0 0 {name=p6 lab=ibuf}
C {iopin.sym} 1100 1550 0 0 {name=p7 lab=idiv}
C {opin.sym} 1100 300 0 0 {name=p8 lab=vtemp}
C {opin.sym} 4600 1500 0 0 {name=p9 lab=vpre}
C {iopin.sym} -500 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -380 0 0 {name=p11 lab=vss}
N -330 0 -320 0 {lab=en}
N -330 0 -330 140 {lab=en}
N -330 140 -320 140 {lab=en}
N -330 140 -330 320 {lab=en}
N -330 320 -320 320 {lab=en}
N -280 -40 -270 -40 {lab=vdd}
N -280 -40 -280 -30 {lab=vdd}
N -280 0 -270 0 {lab=vdd}
N -280 30 -280 40 {lab=enb}
N -280 40 -280 110 {lab=enb}
N -280 140 -270 140 {lab=vss}
N -280 170 -280 180 {lab=vss}
N -280 180 -270 180 {lab=vss}
N -280 280 -270 280 {lab=vdd}
N -280 280 -280 290 {lab=vdd}
N -280 320 -270 320 {lab=vdd}
N -280 600 -270 600 {lab=vss}
N -280 630 -280 640 {lab=vss}
N -280 640 -270 640 {lab=vss}
N -270 -40 -270 0 {lab=vdd}
N -270 140 -270 180 {lab=vss}
N -270 280 -270 320 {lab=vdd}
N -270 600 -270 640 {lab=vss}
N -50 140 -20 140 {lab=pbc}
N -50 140 -50 330 {lab=pbc}
N -50 330 20 330 {lab=pbc}
N -30 0 -20 0 {lab=pb}
N -30 0 -30 180 {lab=pb}
N -30 180 20 180 {lab=pb}
N -20 2240 0 2240 {lab=vss}
N -20 2240 -20 2370 {lab=vss}
N -20 2370 0 2370 {lab=vss}
N -20 2370 -20 2500 {lab=vss}
N -20 2500 0 2500 {lab=vss}
N -20 2500 -20 2630 {lab=vss}
N -20 2630 0 2630 {lab=vss}
N -20 2630 -20 2760 {lab=vss}
N -20 2760 0 2760 {lab=vss}
N 0 2230 0 2240 {lab=vss}
N 0 2240 120 2240 {lab=vss}
N 0 2360 0 2370 {lab=vss}
N 0 2370 120 2370 {lab=vss}
N 0 2420 0 2430 {lab=presel0}
N 0 2490 0 2500 {lab=vss}
N 0 2500 120 2500 {lab=vss}
N 0 2620 0 2630 {lab=vss}
N 0 2630 120 2630 {lab=vss}
N 0 2750 0 2760 {lab=vss}
N 0 2760 120 2760 {lab=vss}
N 20 -40 30 -40 {lab=vdd}
N 20 -40 20 -30 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 20 30 20 40 {lab=x3}
N 20 40 20 110 {lab=x3}
N 20 140 50 140 {lab=vdd}
N 20 170 20 180 {lab=pb}
N 20 180 20 260 {lab=pb}
N 20 320 20 330 {lab=pbc}
N 20 330 20 430 {lab=pbc}
N 20 460 50 460 {lab=vss}
N 20 490 20 500 {lab=x2}
N 20 500 20 570 {lab=x2}
N 20 600 50 600 {lab=vss}
N 20 630 20 640 {lab=ns}
N 20 640 20 720 {lab=ns}
N 30 -40 30 0 {lab=vdd}
N 120 2230 120 2240 {lab=vss}
N 120 2240 240 2240 {lab=vss}
N 120 2360 120 2370 {lab=vss}
N 120 2370 240 2370 {lab=vss}
N 120 2420 120 2430 {lab=vtemp}
N 120 2490 120 2500 {lab=vss}
N 120 2500 240 2500 {lab=vss}
N 120 2620 120 2630 {lab=vss}
N 120 2630 240 2630 {lab=vss}
N 120 2750 120 2760 {lab=vss}
N 120 2760 240 2760 {lab=vss}
N 240 2230 240 2240 {lab=vss}
N 240 2240 360 2240 {lab=vss}
N 240 2360 240 2370 {lab=vss}
N 240 2370 360 2370 {lab=vss}
N 240 2490 240 2500 {lab=vss}
N 240 2500 360 2500 {lab=vss}
N 240 2620 240 2630 {lab=vss}
N 240 2630 360 2630 {lab=vss}
N 240 2750 240 2760 {lab=vss}
N 250 370 320 370 {lab=nb}
N 250 370 250 600 {lab=nb}
N 250 600 280 600 {lab=nb}
N 270 420 290 420 {lab=nbc}
N 270 420 270 460 {lab=nbc}
N 270 460 280 460 {lab=nbc}
N 290 250 320 250 {lab=nbc}
N 290 250 290 420 {lab=nbc}
N 320 -40 330 -40 {lab=vdd}
N 320 -40 320 -30 {lab=vdd}
N 320 0 330 0 {lab=vdd}
N 320 30 320 40 {lab=x4}
N 320 40 320 110 {lab=x4}
N 320 140 350 140 {lab=vdd}
N 320 170 320 250 {lab=nbc}
N 320 250 320 260 {lab=nbc}
N 320 320 320 370 {lab=nb}
N 320 370 320 430 {lab=nb}
N 320 460 350 460 {lab=vss}
N 320 490 320 500 {lab=x1}
N 320 500 320 570 {lab=x1}
N 320 600 330 600 {lab=vss}
N 320 630 320 640 {lab=vss}
N 320 640 330 640 {lab=vss}
N 330 -40 330 0 {lab=vdd}
N 330 600 330 640 {lab=vss}
N 360 2230 360 2240 {lab=vss}
N 360 2240 480 2240 {lab=vss}
N 360 2360 360 2370 {lab=vss}
N 360 2370 480 2370 {lab=vss}
N 360 2490 360 2500 {lab=vss}
N 360 2500 480 2500 {lab=vss}
N 360 2620 360 2630 {lab=vss}
N 360 2630 480 2630 {lab=vss}
N 450 120 620 120 {lab=st}
N 450 120 450 320 {lab=st}
N 450 320 570 320 {lab=st}
N 480 2230 480 2240 {lab=vss}
N 480 2240 600 2240 {lab=vss}
N 480 2360 480 2370 {lab=vss}
N 480 2370 600 2370 {lab=vss}
N 480 2490 480 2500 {lab=vss}
N 480 2500 600 2500 {lab=vss}
N 480 2620 480 2630 {lab=vss}
N 480 2630 600 2630 {lab=vss}
N 570 320 580 320 {lab=st}
N 570 320 570 420 {lab=st}
N 570 420 620 420 {lab=st}
N 600 2230 600 2240 {lab=vss}
N 600 2240 720 2240 {lab=vss}
N 600 2290 600 2300 {lab=iref_cp}
N 600 2360 600 2370 {lab=vss}
N 600 2370 720 2370 {lab=vss}
N 600 2490 600 2500 {lab=vss}
N 600 2500 720 2500 {lab=vss}
N 600 2620 600 2630 {lab=vss}
N 600 2630 720 2630 {lab=vss}
N 620 -40 630 -40 {lab=vdd}
N 620 -40 620 -30 {lab=vdd}
N 620 0 630 0 {lab=vdd}
N 620 30 620 120 {lab=st}
N 620 120 620 130 {lab=st}
N 620 160 630 160 {lab=vss}
N 620 190 620 200 {lab=vss}
N 620 200 630 200 {lab=vss}
N 620 280 620 290 {lab=pb}
N 620 320 630 320 {lab=vss}
N 620 350 620 360 {lab=vss}
N 620 360 630 360 {lab=vss}
N 620 420 620 450 {lab=st}
N 620 480 630 480 {lab=vss}
N 620 510 620 520 {lab=vss}
N 620 520 630 520 {lab=vss}
N 630 -40 630 0 {lab=vdd}
N 630 160 630 200 {lab=vss}
N 630 200 630 320 {lab=vss}
N 630 320 630 360 {lab=vss}
N 630 360 630 480 {lab=vss}
N 630 480 630 520 {lab=vss}
N 720 2230 720 2240 {lab=vss}
N 720 2240 840 2240 {lab=vss}
N 720 2290 720 2300 {lab=vtail}
N 720 2360 720 2370 {lab=vss}
N 720 2370 840 2370 {lab=vss}
N 720 2490 720 2500 {lab=vss}
N 720 2500 840 2500 {lab=vss}
N 720 2620 720 2630 {lab=vss}
N 720 2630 840 2630 {lab=vss}
N 840 2230 840 2240 {lab=vss}
N 840 2240 960 2240 {lab=vss}
N 840 2360 840 2370 {lab=vss}
N 840 2370 960 2370 {lab=vss}
N 840 2490 840 2500 {lab=vss}
N 840 2500 960 2500 {lab=vss}
N 840 2620 840 2630 {lab=vss}
N 840 2630 960 2630 {lab=vss}
N 850 1350 880 1350 {lab=nb}
N 850 1350 850 1550 {lab=nb}
N 850 1550 880 1550 {lab=nb}
N 920 -40 930 -40 {lab=vdd}
N 920 -40 920 -30 {lab=vdd}
N 920 0 930 0 {lab=vdd}
N 920 30 920 40 {lab=xt}
N 920 40 920 110 {lab=xt}
N 920 140 950 140 {lab=vdd}
N 920 170 920 180 {lab=vtr}
N 920 180 920 390 {lab=vtr}
N 920 1310 960 1310 {lab=ibuf}
N 920 1310 920 1320 {lab=ibuf}
N 920 1350 930 1350 {lab=vss}
N 920 1380 920 1390 {lab=vss}
N 920 1390 930 1390 {lab=vss}
N 920 1510 960 1510 {lab=idiv}
N 920 1510 920 1520 {lab=idiv}
N 920 1550 930 1550 {lab=vss}
N 920 1580 920 1590 {lab=vss}
N 920 1590 930 1590 {lab=vss}
N 930 -40 930 0 {lab=vdd}
N 930 1350 930 1390 {lab=vss}
N 930 1550 930 1590 {lab=vss}
N 960 290 1040 290 {lab=vtemp}
N 960 290 960 300 {lab=vtemp}
N 960 300 970 300 {lab=vtemp}
N 960 1310 960 1350 {lab=ibuf}
N 960 1350 1100 1350 {lab=ibuf}
N 960 1510 960 1550 {lab=idiv}
N 960 1550 1100 1550 {lab=idiv}
N 960 2230 960 2240 {lab=vss}
N 960 2240 1080 2240 {lab=vss}
N 960 2360 960 2370 {lab=vss}
N 960 2370 1080 2370 {lab=vss}
N 960 2490 960 2500 {lab=vss}
N 960 2500 1080 2500 {lab=vss}
N 960 2620 960 2630 {lab=vss}
N 960 2630 1080 2630 {lab=vss}
N 1040 290 1040 300 {lab=vtemp}
N 1040 300 1090 300 {lab=vtemp}
N 1080 2230 1080 2240 {lab=vss}
N 1080 2290 1080 2300 {lab=presel1}
N 1080 2360 1080 2370 {lab=vss}
N 1080 2490 1080 2500 {lab=vss}
N 1080 2620 1080 2630 {lab=vss}
N 1090 300 1100 300 {lab=vtemp}
N 1090 300 1090 330 {lab=vtemp}
N 1090 330 1100 330 {lab=vtemp}
N 1100 330 1100 390 {lab=vtemp}
N 1380 160 1480 160 {lab=o1}
N 1380 160 1380 270 {lab=o1}
N 1470 0 1480 0 {lab=bg}
N 1470 0 1470 40 {lab=bg}
N 1470 40 1520 40 {lab=bg}
N 1520 -40 1530 -40 {lab=vdd}
N 1520 -40 1520 -30 {lab=vdd}
N 1520 0 1530 0 {lab=vdd}
N 1520 30 1520 40 {lab=bg}
N 1520 40 1610 40 {lab=bg}
N 1520 40 1520 130 {lab=bg}
N 1520 160 1530 160 {lab=vss}
N 1520 190 1520 200 {lab=vss}
N 1520 200 1530 200 {lab=vss}
N 1530 -40 1530 0 {lab=vdd}
N 1530 160 1530 200 {lab=vss}
N 1610 0 1680 0 {lab=bg}
N 1610 0 1610 40 {lab=bg}
N 1670 200 1680 200 {lab=vss}
N 1670 200 1670 240 {lab=vss}
N 1670 240 1720 240 {lab=vss}
N 1720 -40 1730 -40 {lab=vdd}
N 1720 -40 1720 -30 {lab=vdd}
N 1720 0 1730 0 {lab=vdd}
N 1720 30 1720 40 {lab=qa}
N 1720 40 1720 150 {lab=qa}
N 1720 150 1820 150 {lab=qa}
N 1720 150 1720 170 {lab=qa}
N 1720 230 1720 240 {lab=vss}
N 1730 -40 1730 0 {lab=vdd}
N 1820 150 1820 170 {lab=qa}
N 1820 230 1820 240 {lab=raa1}
N 1820 240 1820 300 {lab=raa1}
N 1820 360 1820 370 {lab=raa2}
N 1820 370 1820 430 {lab=raa2}
N 1820 490 1820 500 {lab=raa3}
N 1820 500 1820 560 {lab=raa3}
N 1820 620 1820 630 {lab=raa4}
N 1820 630 1820 690 {lab=raa4}
N 1820 750 1820 760 {lab=raa5}
N 1820 760 1820 820 {lab=raa5}
N 1820 880 1820 890 {lab=raa6}
N 1820 890 1820 950 {lab=raa6}
N 1820 1010 1820 1020 {lab=raa7}
N 1820 1020 1820 1080 {lab=raa7}
N 1820 1140 1820 1150 {lab=raa8}
N 1820 1150 1820 1210 {lab=raa8}
N 1820 1270 1820 1280 {lab=raa9}
N 1820 1280 1820 1340 {lab=raa9}
N 1820 1400 1820 1410 {lab=raa10}
N 1820 1410 1820 1470 {lab=raa10}
N 1820 1530 1820 1540 {lab=raa11}
N 1820 1540 1820 1600 {lab=raa11}
N 1950 420 1960 420 {lab=vss}
N 1950 420 1950 460 {lab=vss}
N 1950 460 2000 460 {lab=vss}
N 2000 370 2020 370 {lab=qb}
N 2000 370 2000 390 {lab=qb}
N 2000 450 2000 460 {lab=vss}
N 2000 460 2050 460 {lab=vss}
N 2020 -40 2030 -40 {lab=vdd}
N 2020 -40 2020 -30 {lab=vdd}
N 2020 0 2030 0 {lab=vdd}
N 2020 30 2020 40 {lab=rb0}
N 2020 40 2020 100 {lab=rb0}
N 2020 100 2400 100 {lab=rb0}
N 2020 100 2020 110 {lab=rb0}
N 2020 170 2020 370 {lab=qb}
N 2020 370 2100 370 {lab=qb}
N 2030 -40 2030 0 {lab=vdd}
N 2050 420 2060 420 {lab=vss}
N 2050 420 2050 460 {lab=vss}
N 2050 460 2100 460 {lab=vss}
N 2100 370 2200 370 {lab=qb}
N 2100 370 2100 390 {lab=qb}
N 2100 450 2100 460 {lab=vss}
N 2100 460 2150 460 {lab=vss}
N 2150 420 2160 420 {lab=vss}
N 2150 420 2150 460 {lab=vss}
N 2150 460 2200 460 {lab=vss}
N 2200 370 2200 380 {lab=qb}
N 2200 380 2300 380 {lab=qb}
N 2200 380 2200 390 {lab=qb}
N 2200 450 2200 460 {lab=vss}
N 2200 460 2250 460 {lab=vss}
N 2250 420 2260 420 {lab=vss}
N 2250 420 2250 460 {lab=vss}
N 2250 460 2300 460 {lab=vss}
N 2300 380 2300 390 {lab=qb}
N 2300 450 2300 460 {lab=vss}
N 2400 100 2400 170 {lab=rb0}
N 2400 230 2400 240 {lab=rac1}
N 2400 240 2400 300 {lab=rac1}
N 2400 360 2400 370 {lab=rac2}
N 2400 370 2400 430 {lab=rac2}
N 2400 490 2400 500 {lab=rac3}
N 2400 500 2400 560 {lab=rac3}
N 2400 620 2400 630 {lab=rac4}
N 2400 630 2400 690 {lab=rac4}
N 2400 750 2400 760 {lab=rac5}
N 2400 760 2400 820 {lab=rac5}
N 2400 880 2400 890 {lab=rac6}
N 2400 890 2400 950 {lab=rac6}
N 2400 1010 2400 1020 {lab=rac7}
N 2400 1020 2400 1080 {lab=rac7}
N 2400 1140 2400 1150 {lab=rac8}
N 2400 1150 2400 1210 {lab=rac8}
N 2400 1270 2400 1280 {lab=rac9}
N 2400 1280 2400 1340 {lab=rac9}
N 2400 1400 2400 1410 {lab=rac10}
N 2400 1410 2400 1470 {lab=rac10}
N 2400 1530 2400 1540 {lab=rac11}
N 2400 1540 2400 1600 {lab=rac11}
N 2550 1020 2620 1020 {lab=nr}
N 2550 1020 2550 1200 {lab=nr}
N 2550 1200 2580 1200 {lab=nr}
N 2570 860 2620 860 {lab=nrc}
N 2570 860 2570 1060 {lab=nrc}
N 2570 1060 2580 1060 {lab=nrc}
N 2620 -40 2630 -40 {lab=vdd}
N 2620 -40 2620 -30 {lab=vdd}
N 2620 0 2630 0 {lab=vdd}
N 2620 860 2620 870 {lab=nrc}
N 2620 930 2620 1020 {lab=nr}
N 2620 1020 2620 1030 {lab=nr}
N 2620 1060 2650 1060 {lab=vss}
N 2620 1090 2620 1100 {lab=xr}
N 2620 1100 2620 1170 {lab=xr}
N 2620 1200 2630 1200 {lab=vss}
N 2620 1230 2620 1240 {lab=vss}
N 2620 1240 2630 1240 {lab=vss}
N 2630 -40 2630 0 {lab=vdd}
N 2630 1200 2630 1240 {lab=vss}
N 2770 300 2820 300 {lab=aa}
N 2770 300 2770 340 {lab=aa}
N 2770 340 2780 340 {lab=aa}
N 2820 120 2970 120 {lab=at}
N 2820 120 2820 130 {lab=at}
N 2820 160 2850 160 {lab=vdd}
N 2820 190 2820 300 {lab=aa}
N 2820 300 3130 300 {lab=aa}
N 2820 300 2820 310 {lab=aa}
N 2820 340 2830 340 {lab=vss}
N 2820 370 2820 380 {lab=vss}
N 2820 380 2830 380 {lab=vss}
N 2830 340 2830 380 {lab=vss}
N 2920 1200 3100 1200 {lab=iref_cp}
N 2920 1200 2920 1320 {lab=iref_cp}
N 2920 1350 2950 1350 {lab=vss}
N 2920 1380 2920 1390 {lab=xc}
N 2920 1390 2920 1460 {lab=xc}
N 2920 1490 2930 1490 {lab=vss}
N 2920 1520 2920 1530 {lab=vss}
N 2920 1530 2930 1530 {lab=vss}
N 2930 1490 2930 1530 {lab=vss}
N 2970 -40 2980 -40 {lab=vdd}
N 2970 -40 2970 -30 {lab=vdd}
N 2970 0 2980 0 {lab=vdd}
N 2970 30 2970 120 {lab=at}
N 2970 120 3080 120 {lab=at}
N 2980 -40 2980 0 {lab=vdd}
N 3050 160 3080 160 {lab=vdd}
N 3070 340 3080 340 {lab=vss}
N 3070 340 3070 380 {lab=vss}
N 3070 380 3080 380 {lab=vss}
N 3080 120 3080 130 {lab=at}
N 3080 190 3080 200 {lab=o1}
N 3080 200 3080 310 {lab=o1}
N 3080 370 3080 380 {lab=vss}
N 3120 340 3130 340 {lab=aa}
N 3130 300 3130 340 {lab=aa}
N 3200 1900 3210 1900 {lab=presel1}
N 3200 2100 3210 2100 {lab=presel0}
N 3210 1840 3370 1840 {lab=presel1}
N 3210 1840 3210 1900 {lab=presel1}
N 3210 2100 3210 2140 {lab=presel0}
N 3210 2140 3370 2140 {lab=presel0}
N 3220 1450 3400 1450 {lab=vtail}
N 3220 1450 3220 1520 {lab=vtail}
N 3220 1550 3260 1550 {lab=vss}
N 3220 1580 3220 1590 {lab=xv}
N 3220 1590 3220 1660 {lab=xv}
N 3220 1690 3230 1690 {lab=vss}
N 3220 1720 3220 1730 {lab=vss}
N 3220 1730 3230 1730 {lab=vss}
N 3230 1690 3230 1730 {lab=vss}
N 3360 160 3380 160 {lab=nr}
N 3370 120 3420 120 {lab=st2}
N 3370 120 3370 320 {lab=st2}
N 3370 320 3380 320 {lab=st2}
N 3370 1700 3380 1700 {lab=presel1}
N 3370 1700 3370 1840 {lab=presel1}
N 3370 1840 3380 1840 {lab=presel1}
N 3370 2000 3380 2000 {lab=presel0}
N 3370 2000 3370 2140 {lab=presel0}
N 3370 2140 3380 2140 {lab=presel0}
N 3420 -40 3430 -40 {lab=vdd}
N 3420 -40 3420 -30 {lab=vdd}
N 3420 0 3430 0 {lab=vdd}
N 3420 30 3420 120 {lab=st2}
N 3420 120 3420 130 {lab=st2}
N 3420 160 3430 160 {lab=vss}
N 3420 190 3420 200 {lab=vss}
N 3420 200 3430 200 {lab=vss}
N 3420 280 3420 290 {lab=bg}
N 3420 320 3430 320 {lab=vss}
N 3420 350 3420 360 {lab=vss}
N 3420 360 3430 360 {lab=vss}
N 3420 1650 3460 1650 {lab=vdd}
N 3420 1650 3420 1670 {lab=vdd}
N 3420 1700 3460 1700 {lab=vdd}
N 3420 1730 3420 1740 {lab=p1b}
N 3420 1740 3420 1810 {lab=p1b}
N 3420 1840 3430 1840 {lab=vss}
N 3420 1870 3420 1880 {lab=vss}
N 3420 1880 3430 1880 {lab=vss}
N 3420 1960 3430 1960 {lab=vdd}
N 3420 1960 3420 1970 {lab=vdd}
N 3420 2000 3430 2000 {lab=vdd}
N 3420 2030 3420 2040 {lab=p0b}
N 3420 2040 3420 2110 {lab=p0b}
N 3420 2140 3430 2140 {lab=vss}
N 3420 2170 3420 2180 {lab=vss}
N 3420 2180 3430 2180 {lab=vss}
N 3430 -40 3430 0 {lab=vdd}
N 3430 160 3430 200 {lab=vss}
N 3430 200 3430 320 {lab=vss}
N 3430 320 3430 360 {lab=vss}
N 3430 1840 3430 1880 {lab=vss}
N 3430 1960 3430 2000 {lab=vdd}
N 3430 2140 3430 2180 {lab=vss}
N 3460 1650 3460 1700 {lab=vdd}
N 3670 200 3680 200 {lab=enb}
N 3670 200 3670 360 {lab=enb}
N 3670 360 3680 360 {lab=enb}
N 3670 360 3670 520 {lab=enb}
N 3670 520 3680 520 {lab=enb}
N 3720 -40 3730 -40 {lab=vdd}
N 3720 -40 3720 -30 {lab=vdd}
N 3720 0 3730 0 {lab=vdd}
N 3720 200 3730 200 {lab=vss}
N 3720 230 3720 240 {lab=vss}
N 3720 240 3730 240 {lab=vss}
N 3720 320 3720 330 {lab=st2}
N 3720 360 3730 360 {lab=vss}
N 3720 390 3720 400 {lab=vss}
N 3720 400 3730 400 {lab=vss}
N 3720 480 3720 490 {lab=o1}
N 3720 520 3730 520 {lab=vss}
N 3720 550 3720 560 {lab=vss}
N 3720 560 3730 560 {lab=vss}
N 3720 930 3720 940 {lab=pr3}
N 3720 940 3720 1020 {lab=pr3}
N 3720 1080 3720 1090 {lab=pr2}
N 3720 1090 3720 1160 {lab=pr2}
N 3720 1160 3850 1160 {lab=pr2}
N 3720 1160 3720 1170 {lab=pr2}
N 3720 1230 3720 1240 {lab=pr1}
N 3720 1240 3730 1240 {lab=pr1}
N 3720 1240 3720 1320 {lab=pr1}
N 3720 1380 3720 1390 {lab=prb}
N 3720 1390 3720 1490 {lab=prb}
N 3720 1520 3730 1520 {lab=vss}
N 3720 1550 3720 1560 {lab=vss}
N 3720 1560 3730 1560 {lab=vss}
N 3730 -40 3730 0 {lab=vdd}
N 3730 200 3730 240 {lab=vss}
N 3730 240 3730 360 {lab=vss}
N 3730 360 3730 400 {lab=vss}
N 3730 400 3730 520 {lab=vss}
N 3730 520 3730 560 {lab=vss}
N 3730 1140 3960 1140 {lab=pr1}
N 3730 1140 3730 1240 {lab=pr1}
N 3730 1520 3730 1560 {lab=vss}
N 3850 1160 3850 1340 {lab=pr2}
N 3850 1340 3960 1340 {lab=pr2}
N 3940 1040 3960 1040 {lab=sa}
N 3940 1040 3940 1320 {lab=sa}
N 3940 1320 3970 1320 {lab=sa}
N 3940 1530 3960 1530 {lab=pr2}
N 3940 1530 3940 1740 {lab=pr2}
N 3940 1740 3970 1740 {lab=pr2}
N 3960 1020 3970 1020 {lab=sa}
N 3960 1020 3960 1040 {lab=sa}
N 3960 1040 4060 1040 {lab=sa}
N 3960 1140 3970 1140 {lab=pr1}
N 3960 1140 3960 1230 {lab=pr1}
N 3960 1230 4040 1230 {lab=pr1}
N 3960 1340 4040 1340 {lab=pr2}
N 3960 1340 3960 1440 {lab=pr2}
N 3960 1440 3970 1440 {lab=pr2}
N 3960 1440 3960 1530 {lab=pr2}
N 3960 1530 4090 1530 {lab=pr2}
N 3960 1620 3970 1620 {lab=sb}
N 3960 1620 3960 1830 {lab=sb}
N 3960 1830 4040 1830 {lab=sb}
N 3960 1830 3960 1920 {lab=sb}
N 3960 1920 3970 1920 {lab=sb}
N 3960 2040 3970 2040 {lab=pr3}
N 3960 2040 3960 2130 {lab=pr3}
N 3960 2130 4060 2130 {lab=pr3}
N 4000 1020 4000 1050 {lab=vss}
N 4000 1140 4000 1170 {lab=vdd}
N 4000 1320 4000 1350 {lab=vss}
N 4000 1440 4000 1470 {lab=vdd}
N 4000 1570 4000 1580 {lab=presel0}
N 4000 1620 4000 1650 {lab=vss}
N 4000 1740 4000 1770 {lab=vdd}
N 4000 1920 4000 1950 {lab=vss}
N 4000 2040 4000 2070 {lab=vdd}
N 4030 1020 4040 1020 {lab=pr1}
N 4030 1140 4060 1140 {lab=sa}
N 4030 1320 4040 1320 {lab=pr2}
N 4030 1440 4060 1440 {lab=sa}
N 4030 1620 4090 1620 {lab=pr2}
N 4030 1740 4040 1740 {lab=sb}
N 4030 1920 4060 1920 {lab=pr3}
N 4030 2040 4040 2040 {lab=sb}
N 4040 1020 4040 1230 {lab=pr1}
N 4040 1320 4040 1340 {lab=pr2}
N 4040 1740 4040 1830 {lab=sb}
N 4040 1830 4040 1890 {lab=sb}
N 4040 1890 4260 1890 {lab=sb}
N 4040 1890 4040 2040 {lab=sb}
N 4060 1040 4060 1080 {lab=sa}
N 4060 1080 4340 1080 {lab=sa}
N 4060 1080 4060 1140 {lab=sa}
N 4060 1140 4060 1290 {lab=sa}
N 4060 1290 4270 1290 {lab=sa}
N 4060 1290 4060 1440 {lab=sa}
N 4060 1920 4060 2130 {lab=pr3}
N 4090 1530 4090 1620 {lab=pr2}
N 4260 1170 4270 1170 {lab=vpre}
N 4260 1170 4260 1190 {lab=vpre}
N 4260 1190 4340 1190 {lab=vpre}
N 4260 1500 4340 1500 {lab=vpre}
N 4260 1500 4260 1640 {lab=vpre}
N 4260 1640 4360 1640 {lab=vpre}
N 4260 1640 4260 1770 {lab=vpre}
N 4260 1770 4270 1770 {lab=vpre}
N 4260 1890 4270 1890 {lab=sb}
N 4260 1890 4260 1980 {lab=sb}
N 4260 1980 4340 1980 {lab=sb}
N 4300 1170 4300 1200 {lab=vss}
N 4300 1290 4300 1320 {lab=vdd}
N 4300 1770 4300 1800 {lab=vss}
N 4300 1890 4300 1920 {lab=vdd}
N 4330 1170 4340 1170 {lab=sa}
N 4330 1290 4340 1290 {lab=vpre}
N 4330 1770 4340 1770 {lab=sb}
N 4330 1890 4360 1890 {lab=vpre}
N 4340 1080 4340 1170 {lab=sa}
N 4340 1190 4340 1290 {lab=vpre}
N 4340 1290 4340 1500 {lab=vpre}
N 4340 1500 4600 1500 {lab=vpre}
N 4340 1770 4340 1980 {lab=sb}
N 4360 1640 4360 1890 {lab=vpre}
C {lab_pin.sym} -280 -40 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 280 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -40 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 50 140 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 -40 1 0 {name=l5 lab=vdd}
C {lab_pin.sym} 350 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 620 -40 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 920 -40 1 0 {name=l8 lab=vdd}
C {lab_pin.sym} 950 140 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1520 -40 1 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1720 -40 1 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2020 -40 1 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2620 -40 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2850 160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2970 -40 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} 3050 160 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 3420 -40 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 3420 1650 1 0 {name=l18 lab=vdd}
C {lab_pin.sym} 3420 1960 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3720 -40 1 0 {name=l20 lab=vdd}
C {lab_pin.sym} 3720 870 1 0 {name=l21 lab=vdd}
C {lab_pin.sym} 4000 1170 3 0 {name=l22 lab=vdd}
C {lab_pin.sym} 4000 1470 3 0 {name=l23 lab=vdd}
C {lab_pin.sym} 4000 1770 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} 4000 2070 3 0 {name=l25 lab=vdd}
C {lab_pin.sym} 4300 1320 3 0 {name=l26 lab=vdd}
C {lab_pin.sym} 4300 1920 3 0 {name=l27 lab=vdd}
C {lab_pin.sym} -280 180 3 0 {name=l28 lab=vss}
C {lab_pin.sym} -280 640 3 0 {name=l29 lab=vss}
C {lab_pin.sym} -20 2240 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 50 460 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 50 600 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 780 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 350 460 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 640 3 0 {name=l35 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 450 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 1390 3 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 1590 3 0 {name=l40 lab=vss}
C {lab_pin.sym} 1100 450 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 1380 330 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 1520 200 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 1670 200 1 0 {name=l44 lab=vss}
C {lab_pin.sym} 1820 1660 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 1950 420 1 0 {name=l46 lab=vss}
C {lab_pin.sym} 2400 1660 3 0 {name=l47 lab=vss}
C {lab_pin.sym} 2650 1060 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2620 1240 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 2820 380 3 0 {name=l50 lab=vss}
C {lab_pin.sym} 2950 1350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2920 1530 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 3070 380 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 3260 1550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3220 1730 3 0 {name=l55 lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 3420 1880 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 3420 2180 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 3720 240 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 3720 1560 3 0 {name=l61 lab=vss}
C {lab_pin.sym} 4000 1050 3 0 {name=l62 lab=vss}
C {lab_pin.sym} 4000 1350 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 4000 1650 3 0 {name=l64 lab=vss}
C {lab_pin.sym} 4000 1950 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 4300 1200 3 0 {name=l66 lab=vss}
C {lab_pin.sym} 4300 1800 3 0 {name=l67 lab=vss}
C {lab_pin.sym} 0 2170 1 0 {name=l68 lab=enb}
C {lab_pin.sym} -320 600 0 0 {name=l69 lab=enb}
C {lab_pin.sym} -280 40 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 580 480 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 3670 200 1 0 {name=l72 lab=enb}
C {lab_pin.sym} 480 2300 1 0 {name=l73 lab=en}
C {lab_pin.sym} -330 0 1 0 {name=l74 lab=en}
C {lab_pin.sym} 3680 0 0 0 {name=l75 lab=en}
C {lab_pin.sym} 3680 1520 0 0 {name=l76 lab=en}
C {lab_pin.sym} 240 2170 1 0 {name=l77 lab=pb}
C {lab_pin.sym} -280 350 3 0 {name=l78 lab=pb}
C {lab_pin.sym} -30 0 1 0 {name=l79 lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 620 280 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 480 2560 1 0 {name=l83 lab=pbc}
C {lab_pin.sym} -50 140 1 0 {name=l84 lab=pbc}
C {lab_pin.sym} 280 140 0 0 {name=l85 lab=pbc}
C {lab_pin.sym} 880 140 0 0 {name=l86 lab=pbc}
C {lab_pin.sym} 120 2690 1 0 {name=l87 lab=nbc}
C {lab_pin.sym} -20 460 0 0 {name=l88 lab=nbc}
C {lab_pin.sym} 270 420 1 0 {name=l89 lab=nbc}
C {lab_pin.sym} 120 2170 1 0 {name=l90 lab=nb}
C {lab_pin.sym} -280 570 1 0 {name=l91 lab=nb}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 250 370 1 0 {name=l93 lab=nb}
C {lab_pin.sym} 580 160 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 850 1350 1 0 {name=l95 lab=nb}
C {lab_pin.sym} 480 2170 1 0 {name=l96 lab=st}
C {lab_pin.sym} 450 120 1 0 {name=l97 lab=st}
C {lab_pin.sym} 600 2170 1 0 {name=l98 lab=bg}
C {lab_pin.sym} 1470 0 1 0 {name=l99 lab=bg}
C {lab_pin.sym} 1980 0 0 0 {name=l100 lab=bg}
C {lab_pin.sym} 2580 0 0 0 {name=l101 lab=bg}
C {lab_pin.sym} 2930 0 0 0 {name=l102 lab=bg}
C {lab_pin.sym} 3420 280 0 0 {name=l103 lab=bg}
C {lab_pin.sym} 3720 30 3 0 {name=l104 lab=bg}
C {lab_pin.sym} 360 2300 1 0 {name=l105 lab=o1}
C {lab_pin.sym} 1380 160 1 0 {name=l106 lab=o1}
C {lab_pin.sym} 3080 200 0 0 {name=l107 lab=o1}
C {lab_pin.sym} 3720 480 0 0 {name=l108 lab=o1}
C {lab_pin.sym} 720 2560 1 0 {name=l109 lab=nrc}
C {lab_pin.sym} 2570 860 1 0 {name=l110 lab=nrc}
C {lab_pin.sym} 2620 30 3 0 {name=l111 lab=nrc}
C {lab_pin.sym} 2880 1350 0 0 {name=l112 lab=nrc}
C {lab_pin.sym} 3180 1550 0 0 {name=l113 lab=nrc}
C {lab_pin.sym} 1820 1150 0 0 {name=l114 lab=raa8}
C {lab_pin.sym} 2780 160 0 0 {name=l115 lab=raa8}
C {lab_pin.sym} 2400 1150 0 0 {name=l116 lab=rac8}
C {lab_pin.sym} 3120 160 0 1 {name=l117 lab=rac8}
C {lab_pin.sym} 240 2300 1 0 {name=l118 lab=st2}
C {lab_pin.sym} 3370 120 1 0 {name=l119 lab=st2}
C {lab_pin.sym} 3720 320 0 0 {name=l120 lab=st2}
C {lab_pin.sym} 1080 2170 1 0 {name=l121 lab=nr}
C {lab_pin.sym} 2550 1020 1 0 {name=l122 lab=nr}
C {lab_pin.sym} 2880 1490 0 0 {name=l123 lab=nr}
C {lab_pin.sym} 3180 1690 0 0 {name=l124 lab=nr}
C {lab_pin.sym} 3360 160 0 0 {name=l125 lab=nr}
C {lab_pin.sym} 3720 170 1 0 {name=l126 lab=nr}
C {lab_pin.sym} 1080 2430 1 0 {name=l127 lab=p1b}
C {lab_pin.sym} 3420 1740 0 0 {name=l128 lab=p1b}
C {lab_pin.sym} 4300 1130 1 0 {name=l129 lab=p1b}
C {lab_pin.sym} 4300 1850 1 0 {name=l130 lab=p1b}
C {lab_pin.sym} 1080 2290 0 1 {name=l131 lab=presel1}
C {lab_pin.sym} 4300 1250 1 0 {name=l132 lab=presel1}
C {lab_pin.sym} 4300 1730 1 0 {name=l133 lab=presel1}
C {lab_pin.sym} 960 2430 1 0 {name=l134 lab=p0b}
C {lab_pin.sym} 3420 2040 0 0 {name=l135 lab=p0b}
C {lab_pin.sym} 4000 1100 1 0 {name=l136 lab=p0b}
C {lab_pin.sym} 4000 1280 1 0 {name=l137 lab=p0b}
C {lab_pin.sym} 4000 1700 1 0 {name=l138 lab=p0b}
C {lab_pin.sym} 4000 1880 1 0 {name=l139 lab=p0b}
C {lab_pin.sym} 0 2420 0 1 {name=l140 lab=presel0}
C {lab_pin.sym} 4000 980 1 0 {name=l141 lab=presel0}
C {lab_pin.sym} 4000 1400 1 0 {name=l142 lab=presel0}
C {lab_pin.sym} 4000 1570 0 1 {name=l143 lab=presel0}
C {lab_pin.sym} 4000 2000 1 0 {name=l144 lab=presel0}
C {lab_pin.sym} 1820 240 0 0 {name=l145 lab=raa1}
C {lab_pin.sym} 1820 1410 0 0 {name=l146 lab=raa10}
C {lab_pin.sym} 1820 1540 0 0 {name=l147 lab=raa11}
C {lab_pin.sym} 1820 370 0 0 {name=l148 lab=raa2}
C {lab_pin.sym} 1820 500 0 0 {name=l149 lab=raa3}
C {lab_pin.sym} 1820 630 0 0 {name=l150 lab=raa4}
C {lab_pin.sym} 1820 760 0 0 {name=l151 lab=raa5}
C {lab_pin.sym} 1820 890 0 0 {name=l152 lab=raa6}
C {lab_pin.sym} 1820 1020 0 0 {name=l153 lab=raa7}
C {lab_pin.sym} 1820 1280 0 0 {name=l154 lab=raa9}
C {lab_pin.sym} 2400 240 0 0 {name=l155 lab=rac1}
C {lab_pin.sym} 2400 1410 0 0 {name=l156 lab=rac10}
C {lab_pin.sym} 2400 1540 0 0 {name=l157 lab=rac11}
C {lab_pin.sym} 2400 370 0 0 {name=l158 lab=rac2}
C {lab_pin.sym} 2400 500 0 0 {name=l159 lab=rac3}
C {lab_pin.sym} 2400 630 0 0 {name=l160 lab=rac4}
C {lab_pin.sym} 2400 760 0 0 {name=l161 lab=rac5}
C {lab_pin.sym} 2400 890 0 0 {name=l162 lab=rac6}
C {lab_pin.sym} 2400 1020 0 0 {name=l163 lab=rac7}
C {lab_pin.sym} 2400 1280 0 0 {name=l164 lab=rac9}
C {lab_pin.sym} 1080 2560 1 0 {name=l165 lab=x1}
C {lab_pin.sym} 320 500 0 0 {name=l166 lab=x1}
C {lab_pin.sym} 0 2690 1 0 {name=l167 lab=x2}
C {lab_pin.sym} 20 500 0 0 {name=l168 lab=x2}
C {lab_pin.sym} 240 2560 1 0 {name=l169 lab=x3}
C {lab_pin.sym} 20 40 0 0 {name=l170 lab=x3}
C {lab_pin.sym} 360 2560 1 0 {name=l171 lab=x4}
C {lab_pin.sym} 320 40 0 0 {name=l172 lab=x4}
C {lab_pin.sym} 240 2690 1 0 {name=l173 lab=xc}
C {lab_pin.sym} 2920 1390 0 0 {name=l174 lab=xc}
C {lab_pin.sym} 600 2560 1 0 {name=l175 lab=xr}
C {lab_pin.sym} 2620 1100 0 0 {name=l176 lab=xr}
C {lab_pin.sym} 960 2560 1 0 {name=l177 lab=xt}
C {lab_pin.sym} 920 40 0 0 {name=l178 lab=xt}
C {lab_pin.sym} 840 2560 1 0 {name=l179 lab=xv}
C {lab_pin.sym} 3220 1590 0 0 {name=l180 lab=xv}
C {lab_pin.sym} 360 2170 1 0 {name=l181 lab=ns}
C {lab_pin.sym} 20 640 0 0 {name=l182 lab=ns}
C {lab_pin.sym} 840 2430 1 0 {name=l183 lab=prb}
C {lab_pin.sym} 3720 1390 0 0 {name=l184 lab=prb}
C {lab_pin.sym} 840 2300 1 0 {name=l185 lab=ibuf}
C {lab_pin.sym} 960 2300 1 0 {name=l186 lab=idiv}
C {lab_pin.sym} 120 2420 0 1 {name=l187 lab=vtemp}
C {lab_pin.sym} 720 2170 1 0 {name=l188 lab=qa}
C {lab_pin.sym} 1720 40 0 0 {name=l189 lab=qa}
C {lab_pin.sym} 720 2290 0 1 {name=l190 lab=vtail}
C {lab_pin.sym} 600 2290 0 1 {name=l191 lab=iref_cp}
C {lab_pin.sym} 360 2430 1 0 {name=l192 lab=vtr}
C {lab_pin.sym} 920 180 0 0 {name=l193 lab=vtr}
C {lab_pin.sym} 1030 300 0 1 {name=l194 lab=vtr}
C {lab_pin.sym} 0 2300 1 0 {name=l195 lab=at}
C {lab_pin.sym} 2820 120 1 0 {name=l196 lab=at}
C {lab_pin.sym} 120 2300 1 0 {name=l197 lab=aa}
C {lab_pin.sym} 2770 300 1 0 {name=l198 lab=aa}
C {lab_pin.sym} 840 2170 1 0 {name=l199 lab=qb}
C {lab_pin.sym} 2000 370 1 0 {name=l200 lab=qb}
C {lab_pin.sym} 960 2170 1 0 {name=l201 lab=rb0}
C {lab_pin.sym} 2020 40 0 0 {name=l202 lab=rb0}
C {lab_pin.sym} 480 2430 1 0 {name=l203 lab=pr1}
C {lab_pin.sym} 3720 1240 0 0 {name=l204 lab=pr1}
C {lab_pin.sym} 0 2560 1 0 {name=l205 lab=sa}
C {lab_pin.sym} 3940 1040 1 0 {name=l206 lab=sa}
C {lab_pin.sym} 120 2560 1 0 {name=l207 lab=sb}
C {lab_pin.sym} 3960 1620 1 0 {name=l208 lab=sb}
C {lab_pin.sym} 600 2430 1 0 {name=l209 lab=pr2}
C {lab_pin.sym} 3720 1090 0 0 {name=l210 lab=pr2}
C {lab_pin.sym} 240 2430 1 0 {name=l211 lab=vpre}
C {lab_pin.sym} 720 2430 1 0 {name=l212 lab=pr3}
C {lab_pin.sym} 3720 940 0 0 {name=l213 lab=pr3}
C {lab_pin.sym} 3960 2040 1 0 {name=l214 lab=pr3}
T {enable inverter} -180 -30 0 0 0.15 0.15 {}
T {core PMOS mirror, L 1 um} 120 -30 0 0 0.15 0.15 {}
T {about 6.5 k: sets the drain
voltage of M3 and M4} 160 260 0 0 0.15 0.15 {}
T {4 x M1 sets gm = 1/Rs} 120 570 0 0 0.15 0.15 {}
T {sets the core current} 170 720 0 0 0.15 0.15 {}
T {about 12 k: lifts nbc so M1
and M2 keep their drain
voltage} 460 260 0 0 0.15 0.15 {}
T {about 21 uA diode} 420 570 0 0 0.15 0.15 {}
T {weak pull-up, about 1 uA} 720 -30 0 0 0.15 0.15 {}
T {pulls pb low until the core
runs} 720 290 0 0 0.15 0.15 {}
T {en low holds the node off} -180 290 0 0 0.15 0.15 {}
T {core current copy, L of M3} 1020 -30 0 0 0.15 0.15 {}
T {about 20 k: vtemp near 0.41
V at 27 C} 1060 390 0 0 0.15 0.15 {}
T {about 100 k filter resistor} 1040 270 0 0 0.15 0.15 {}
T {filter capacitor, 0.24 us
with Rtf and Rtp} 1230 390 0 0 0.15 0.15 {}
T {50 uA} 1020 1320 0 0 0.15 0.15 {}
T {50 uA} 1020 1520 0 0 0.15 0.15 {}
T {master of Mba, Mbb, Mbc} 1620 -30 0 0 0.15 0.15 {}
T {same density as Ma3} 1620 130 0 0 0.15 0.15 {}
T {dominant pole of the
reference loop} 1490 270 0 0 0.15 0.15 {}
T {three equal sources, about
12 uA} 1820 -30 0 0 0.15 0.15 {}
T {one emitter} 1790 160 0 0 0.15 0.15 {}
T {R1 units: the ratio to R1
holds over corners} 2170 110 0 0 0.15 0.15 {}
T {four emitters} 2070 380 0 0 0.15 0.15 {}
T {twice Mba, so Mg and Ma3 run
at one density} 3070 -30 0 0 0.15 0.15 {}
T {input pair, 16 um by 2 um
for low offset} 2920 130 0 0 0.15 0.15 {}
T {amplifier load} 2920 310 0 0 0.15 0.15 {}
T {weak pull-up of the second
start-up} 3520 -30 0 0 0.15 0.15 {}
T {senses current in Mr} 3520 130 0 0 0.15 0.15 {}
T {pulls bg low until Mr
conducts} 3520 290 0 0 0.15 0.15 {}
T {en low holds the reference
off} 3820 -30 0 0 0.15 0.15 {}
T {about 10 k: sets the drain
voltage of Mr and its copies} 2760 870 0 0 0.15 0.15 {}
T {reference diode, two
fingers, cascoded} 2720 1030 0 0 0.15 0.15 {}
T {8 fingers, 50 uA} 3020 1460 0 0 0.15 0.15 {}
T {32 fingers of the pump
reference: 200 uA, flat over
temperature} 3320 1660 0 0 0.15 0.15 {}
T {6 k each: vpre source near 7
k at mid} 3860 870 0 0 0.15 0.15 {}
T {en low opens the string} 3820 1490 0 0 0.15 0.15 {}
T {presel inverters} 3520 1670 0 0 0.15 0.15 {}
T {cascodes L 0.5 um: the core
current no longer follows vdd} -60 860 0 0 0.15 0.15 {}
T {transmission gates, a few hundred ohms
at mid-rail: presel0 picks within each
pair, presel1 picks the pair (00 and 11
mid, 01 low, 10 high)} 3960 700 0 0 0.15 0.15 {}
T {wire loads until the cell is drawn in layout} -20 2110 0 0 0.15 0.15 {}
