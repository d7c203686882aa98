# cp drawing

PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
MIM = 'sg13g2_pr/cap_cmim.sym'
RPPD = 'sg13g2_pr/rppd.sym'
WIRE_LOAD = 'sg13g2_pr/cap_cpara.sym'

# Declare the ports and net styles
sheet.port('up', 'in', at=(1180, 240))
sheet.port('upb', 'in', at=(1180, 200))
sheet.port('dn', 'in', at=(1180, 540))
sheet.port('dnb', 'in', at=(1180, 580))
sheet.port('code2', 'in', at=(-300, 1520))
sheet.port('code1', 'in', at=(-300, 1480))
sheet.port('code0', 'in', at=(-300, 1440))
sheet.port('iref', 'inout', at=(-300, 200))
sheet.port('out', 'inout', at=(1180, 380))
sheet.port('mid', 'in', at=(3560, 400))
sheet.port('vdd', 'inout', at=(-300, -300))
sheet.port('vss', 'inout', at=(-300, -260))
sheet.supply('vdd', 'vss')
sheet.label('iref', 'nref', 'vcasp', 'vcasn', 'code0', 'code1', 'code2', 'codeb0', 'codeb1', 'codeb2',
            'gp0', 'gp1', 'gp2', 'gn0', 'gn1', 'gn2', 'mid', 'rep', 'out', 'dummy', 'up', 'upb', 'dn', 'dnb')

# Place the reference, the NMOS reference copy and the cascode bias
sheet.device('Mpr', PMOS, (0, 0), 'D=prm G=iref S=vdd B=vdd',
             'l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='reference and cascode bias')
sheet.device('Mprc', PMOS, (0, 110), 'D=iref G=vcasp S=prm B=vdd',
             'l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='cascode at the unit density')
sheet.device('Mpx', PMOS, (160, 0), 'D=pxm G=iref S=vdd B=vdd',
             'l=0.52u w=28.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='4 % short of Mpr: the untrimmed sink balances near the window top')
sheet.device('Mpxc', PMOS, (160, 110), 'D=nref G=vcasp S=pxm B=vdd',
             'l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='as Mprc')
sheet.device('Mnrc', NMOS, (160, 330), 'D=nref G=vcasn S=nrm B=vss',
             'l=0.26u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='cascode at the unit density')
sheet.device('Mnr', NMOS, (160, 440), 'D=nrm G=nref S=vss B=vss',
             'l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='NMOS reference, a quarter unit')
sheet.device('Mvn', PMOS, (320, 0), 'D=vcasn G=iref S=vdd B=vdd',
             'l=0.52u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='25 uA')
sheet.device('Mvnd', NMOS, (320, 440), 'D=vcasn G=vcasn S=vss B=vss',
             'l=0.52u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='5x unit density')
sheet.device('Mvpd', PMOS, (480, 0), 'D=vcasp G=vcasp S=vdd B=vdd',
             'l=0.52u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='5x unit density, source Vds near its overdrive')
sheet.device('Mvp', NMOS, (480, 440), 'D=vcasp G=nref S=vss B=vss',
             'l=0.52u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='25 uA')
sheet.device('Cvb', MIM, (640, 110), 'c0=vcasp c1=vdd',
             'model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X',
             note='4 pF, as Cva')
sheet.device('Cva', MIM, (640, 470), 'c0=vcasn c1=vss',
             'model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X',
             note='4 pF: the shared cascodes kick vcasn while out is railed')

# Place the code switches, one block a bit
sheet.device('Mci0p', PMOS, (0, 1040), 'D=codeb0 G=code0 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='code switches: a unit gate goes to its reference or to the rail')
sheet.device('Mci0n', NMOS, (0, 1150), 'D=codeb0 G=code0 S=vss B=vss',
             'l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtp0n', NMOS, (160, 1040), 'D=gp0 G=code0 S=iref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='transmission gate, static')
sheet.device('Mtp0p', PMOS, (160, 1150), 'D=gp0 G=codeb0 S=iref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff0p', PMOS, (330, 1040), 'D=gp0 G=code0 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='unit off')
sheet.device('Mtn0n', NMOS, (160, 1320), 'D=gn0 G=code0 S=nref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtn0p', PMOS, (160, 1430), 'D=gn0 G=codeb0 S=nref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff0n', NMOS, (330, 1430), 'D=gn0 G=codeb0 S=vss B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='unit off')
sheet.device('Mci1p', PMOS, (540, 1040), 'D=codeb1 G=code1 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='static inverter')
sheet.device('Mci1n', NMOS, (540, 1150), 'D=codeb1 G=code1 S=vss B=vss',
             'l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtp1n', NMOS, (700, 1040), 'D=gp1 G=code1 S=iref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='transmission gate, static')
sheet.device('Mtp1p', PMOS, (700, 1150), 'D=gp1 G=codeb1 S=iref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff1p', PMOS, (870, 1040), 'D=gp1 G=code1 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='unit off')
sheet.device('Mtn1n', NMOS, (700, 1320), 'D=gn1 G=code1 S=nref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtn1p', PMOS, (700, 1430), 'D=gn1 G=codeb1 S=nref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff1n', NMOS, (870, 1430), 'D=gn1 G=codeb1 S=vss B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='unit off')
sheet.device('Mci2p', PMOS, (1080, 1040), 'D=codeb2 G=code2 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='static inverter')
sheet.device('Mci2n', NMOS, (1080, 1150), 'D=codeb2 G=code2 S=vss B=vss',
             'l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtp2n', NMOS, (1240, 1040), 'D=gp2 G=code2 S=iref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='transmission gate, static')
sheet.device('Mtp2p', PMOS, (1240, 1150), 'D=gp2 G=codeb2 S=iref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff2p', PMOS, (1410, 1040), 'D=gp2 G=code2 S=vdd B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='unit off')
sheet.device('Mtn2n', NMOS, (1240, 1320), 'D=gn2 G=code2 S=nref B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtn2p', PMOS, (1240, 1430), 'D=gn2 G=codeb2 S=nref B=vdd',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Moff2n', NMOS, (1410, 1430), 'D=gn2 G=codeb2 S=vss B=vss',
             'l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='unit off')

# Place the units, their cascodes and the steering switches
sheet.device('Mpu0', PMOS, (900, 0), 'D=psum G=iref S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='eight 200 uA units a side, unit 0 always on')
sheet.device('Mpu1', PMOS, (1060, 0), 'D=psum G=gp0 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu2', PMOS, (1220, 0), 'D=psum G=gp1 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu3', PMOS, (1380, 0), 'D=psum G=gp1 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu4', PMOS, (1540, 0), 'D=psum G=gp2 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu5', PMOS, (1700, 0), 'D=psum G=gp2 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu6', PMOS, (1860, 0), 'D=psum G=gp2 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpu7', PMOS, (2020, 0), 'D=psum G=gp2 S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpc0', PMOS, (980, 130), 'D=pcas G=vcasp S=psum B=vdd',
             'l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='four shared cascodes: 200 uA each at code 3')
sheet.device('Mpc1', PMOS, (1300, 130), 'D=pcas G=vcasp S=psum B=vdd',
             'l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpc2', PMOS, (1620, 130), 'D=pcas G=vcasp S=psum B=vdd',
             'l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mpc3', PMOS, (1940, 130), 'D=pcas G=vcasp S=psum B=vdd',
             'l=0.26u w=120u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mso', PMOS, (1300, 300), 'D=out G=upb S=pcas B=vdd',
             'l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='steering switches')
sheet.device('Msd', PMOS, (1620, 300), 'D=dummy G=up S=pcas B=vdd',
             'l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='as Mso')
sheet.device('Mno', NMOS, (1300, 470), 'D=out G=dn S=ncas B=vss',
             'l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='as the source side')
sheet.device('Mnd', NMOS, (1620, 470), 'D=dummy G=dnb S=ncas B=vss',
             'l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='as Mno')
sheet.device('Mnc0', NMOS, (980, 650), 'D=ncas G=vcasn S=nsum B=vss',
             'l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='as the source side')
sheet.device('Mnc1', NMOS, (1300, 650), 'D=ncas G=vcasn S=nsum B=vss',
             'l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnc2', NMOS, (1620, 650), 'D=ncas G=vcasn S=nsum B=vss',
             'l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnc3', NMOS, (1940, 650), 'D=ncas G=vcasn S=nsum B=vss',
             'l=0.26u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu0', NMOS, (900, 780), 'D=nsum G=nref S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='200 uA at the reference density')
sheet.device('Mnu1', NMOS, (1060, 780), 'D=nsum G=gn0 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu2', NMOS, (1220, 780), 'D=nsum G=gn1 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu3', NMOS, (1380, 780), 'D=nsum G=gn1 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu4', NMOS, (1540, 780), 'D=nsum G=gn2 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu5', NMOS, (1700, 780), 'D=nsum G=gn2 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu6', NMOS, (1860, 780), 'D=nsum G=gn2 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mnu7', NMOS, (2020, 780), 'D=nsum G=gn2 S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X')

# Place the dummy follower, NMOS-input half then PMOS-input half
sheet.device('Ma3', PMOS, (2400, 300), 'D=ana G=ana S=vdd B=vdd',
             'l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Ma4', PMOS, (2560, 300), 'D=dummy G=ana S=vdd B=vdd',
             'l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Ma1', NMOS, (2400, 470), 'D=ana G=out S=atn B=vss',
             'l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Ma2', NMOS, (2560, 470), 'D=dummy G=dummy S=atn B=vss',
             'l=0.26u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mat', NMOS, (2480, 610), 'D=atn G=natg S=vss B=vss',
             'l=0.52u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='dummy follower: NMOS-input and PMOS-input halves')
sheet.device('Rfa', RPPD, (2300, 690), 'P=natg M=nref',
             'w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1',
             note='49 k with Cfa: a railed out must not kick nref through Mat')
sheet.device('Cfa', MIM, (2380, 800), 'c0=natg c1=vss',
             'model=cap_cmim w=26u l=26u m=1 spiceprefix=X',
             note='1 pF')
sheet.device('Mbt', PMOS, (2840, 140), 'D=atp G=patg S=vdd B=vdd',
             'l=0.52u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='200 uA, as Mat')
sheet.device('Mb1', PMOS, (2760, 300), 'D=anb G=out S=atp B=vdd',
             'l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mb2', PMOS, (2920, 300), 'D=dummy G=dummy S=atp B=vdd',
             'l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mb3', NMOS, (2760, 470), 'D=anb G=anb S=vss B=vss',
             'l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mb4', NMOS, (2920, 470), 'D=dummy G=anb S=vss B=vss',
             'l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Rfb', RPPD, (3040, 60), 'P=patg M=iref',
             'w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1',
             note='as Rfa, for iref')
sheet.device('Cfb', MIM, (3040, -90), 'c0=patg c1=vdd',
             'model=cap_cmim w=26u l=26u m=1 spiceprefix=X',
             note='1 pF')
sheet.device('Cd', MIM, (3080, 490), 'c0=dummy c1=vss',
             'model=cap_cmim w=26u l=26u m=1 spiceprefix=X',
             note='1 pF holds dummy through the switch edges')

# Place the replica
sheet.device('Mrs', PMOS, (3300, 0), 'D=rps G=iref S=vdd B=vdd',
             'l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='replica: a quarter unit a side with its switches on')
sheet.device('Mro', PMOS, (3460, 0), 'D=rps G=vdd S=vdd B=vdd',
             'l=0.52u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='the four units off at code 3, scaled: their leakage at 125 C is part of the main current')
sheet.device('Mrsc', PMOS, (3300, 110), 'D=rpc G=vcasp S=rps B=vdd',
             'l=0.26u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='quarter cascode')
sheet.device('Mrss', PMOS, (3300, 220), 'D=rep G=vss S=rpc B=vdd',
             'l=0.13u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='Mso at the same density')
sheet.device('Mrks', NMOS, (3300, 440), 'D=rep G=vdd S=rnc B=vss',
             'l=0.13u w=3.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='Mno at the same density')
sheet.device('Mrkc', NMOS, (3300, 550), 'D=rnc G=vcasn S=rns B=vss',
             'l=0.26u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='quarter cascode')
sheet.device('Mrk', NMOS, (3300, 660), 'D=rns G=nref S=vss B=vss',
             'l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='quarter sink unit')
sheet.device('Mrko', NMOS, (3460, 660), 'D=rns G=vss S=vss B=vss',
             'l=0.52u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='as Mro')
sheet.device('Crep', MIM, (3440, 360), 'c0=rep c1=vss',
             'model=cap_cmim w=16u l=16u m=1 spiceprefix=X',
             note='0.38 pF: the trim follows mid during acquisition yet rides out the bias kicks')

# Place the trim amplifier and its output mirrors
sheet.device('Mtp', PMOS, (3760, 0), 'D=tpt G=iref S=vdd B=vdd',
             'l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='trim amplifier: rep against mid, output clamped by the tails')
sheet.device('Mpa', PMOS, (3680, 130), 'D=nref G=mid S=tpt B=vdd',
             'l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='weak inversion, most gm for the tail')
sheet.device('Mpb', PMOS, (3840, 130), 'D=tdn G=rep S=tpt B=vdd',
             'l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mnc', NMOS, (3680, 500), 'D=tup G=rep S=tnt B=vss',
             'l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='weak inversion')
sheet.device('Mnd2', NMOS, (3840, 500), 'D=tdp G=mid S=tnt B=vss',
             'l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mtn', NMOS, (3760, 630), 'D=tnt G=nref S=vss B=vss',
             'l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='NMOS tail, about 2 uA')
sheet.device('Mup1', PMOS, (4000, 300), 'D=tup G=tup S=vdd B=vdd',
             'l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='long: Vds differs across the mirror. Wide: Mnd2 must stay saturated at the window top when hot')
sheet.device('Mup2', PMOS, (4160, 300), 'D=nref G=tup S=vdd B=vdd',
             'l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='adds to the sink reference')
sheet.device('Mdp1', PMOS, (4320, 300), 'D=tdp G=tdp S=vdd B=vdd',
             'l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mdp2', PMOS, (4480, 300), 'D=tdn G=tdp S=vdd B=vdd',
             'l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X')
sheet.device('Mdn1', NMOS, (4320, 630), 'D=tdn G=tdn S=vss B=vss',
             'l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X')
sheet.device('Mdn2', NMOS, (4480, 630), 'D=nref G=tdn S=vss B=vss',
             'l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='takes from the sink reference')

# Place the wire loads in a block of their own
sheet.note('estimated wire loads, removed once drawn', (0, 1700), width=50)
loads = [
    ('Cw1', 'natg', '1f'),
    ('Cw2', 'patg', '1f'),
    ('Cw3', 'prm', '1f'),
    ('Cw4', 'pxm', '1f'),
    ('Cw5', 'nrm', '1f'),
    ('Cw6', 'nref', '1f'),
    ('Cw7', 'vcasp', '1f'),
    ('Cw8', 'vcasn', '1f'),
    ('Cw9', 'codeb0', '1f'),
    ('Cw10', 'codeb1', '1f'),
    ('Cw11', 'codeb2', '1f'),
    ('Cw12', 'gp0', '1f'),
    ('Cw13', 'gp1', '1f'),
    ('Cw14', 'gp2', '1f'),
    ('Cw15', 'gn0', '1f'),
    ('Cw16', 'gn1', '1f'),
    ('Cw17', 'gn2', '1f'),
    ('Cw18', 'psum', '1f'),
    ('Cw19', 'nsum', '1f'),
    ('Cw20', 'pcas', '1f'),
    ('Cw21', 'ncas', '1f'),
    ('Cw22', 'atn', '1f'),
    ('Cw23', 'ana', '1f'),
    ('Cw24', 'atp', '1f'),
    ('Cw25', 'anb', '1f'),
    ('Cw26', 'dummy', '1f'),
    ('Cw27', 'rps', '1f'),
    ('Cw28', 'rpc', '1f'),
    ('Cw29', 'rep', '1f'),
    ('Cw30', 'rnc', '1f'),
    ('Cw31', 'rns', '1f'),
    ('Cw32', 'tpt', '1f'),
    ('Cw33', 'tnt', '1f'),
    ('Cw34', 'tup', '1f'),
    ('Cw35', 'tdp', '1f'),
    ('Cw36', 'tdn', '1f'),
    ('Cw37', 'up', '20f'),
    ('Cw38', 'upb', '20f'),
    ('Cw39', 'dn', '20f'),
    ('Cw40', 'dnb', '20f'),
    ('Cw41', 'code2', '20f'),
    ('Cw42', 'code1', '20f'),
    ('Cw43', 'code0', '20f'),
    ('Cw44', 'iref', '20f'),
    ('Cw45', 'out', '20f'),
    ('Cw46', 'mid', '20f'),
]
for index, (name, net, value) in enumerate(loads):
    sheet.device(name, WIRE_LOAD, ((index % 22) * 130, 1840 + (index // 22) * 260), f'c0={net} c1=vss',
                 f'model=cparasitic C={value} spiceprefix=X', labelled=True)
