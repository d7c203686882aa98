# lf drawing

RPPD = 'sg13g2_pr/rppd.sym'
MIM = 'sg13g2_pr/cap_cmim.sym'
NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
INV1 = 'sg13g2_stdcells/sg13g2_inv_1.sym'
WIRE_LOAD = 'sg13g2_pr/cap_cpara.sym'

# Declare the ports and net styles
sheet.port('in', 'inout', at=(-300, 0))
sheet.port('vctrl', 'out', at=(1000, 0))
sheet.port('mid', 'out', at=(520, 380))
sheet.port('preset', 'in', at=(-300, 700))
sheet.port('vpre', 'in', at=(-300, 560))
sheet.port('vdd', 'inout', at=(-300, -400))
sheet.port('vss', 'inout', at=(-300, -360))
sheet.supply('vdd', 'vss')
sheet.wire('in', 'vctrl', 'mid', 'vpre', 'preset', 'presetb')

# Place the filter: R1 and C1 down from in, C2 across, R3 on to vctrl
sheet.device('C2', MIM, (0, 140), 'c0=in c1=vss', 'model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X',
             note='0.1 pF: the varactors (1.2 to 2.1 pF) already load the pump node')
sheet.device('R1', RPPD, (240, 120), 'P=in M=mid', 'w=2e-6 l=52.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1',
             note='6.86 k: 2.0 MHz crossover at 800 uA and 75 MHz/V, rppd of the pump reference width')
for index, name in enumerate(['C1a', 'C1b', 'C1c', 'C1d']):
    sheet.device(name, MIM, (240 + 120 * index, 300), 'c0=mid c1=vss',
                 'model=cap_cmim w=107.6e-6 l=107.6e-6 m=1 spiceprefix=X',
                 note='C1 69.6 pF in four plates: zero at fc/6' if index == 0 else None)
sheet.device('R3', RPPD, (720, 0), 'P=in M=vctrl', 'w=2e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1',
             rot=3, note='500 ohm: more costs margin against 2.1 pF of varactors')

# Place the preset gates below, in and vctrl each tied to vpre
sheet.device('xinv', INV1, (-80, 700), 'A=preset Y=presetb', 'VDD=vdd VSS=vss prefix=sg13g2_',
             note='PMOS gate drive')
sheet.device('M1', NMOS, (160, 640), 'D=in G=preset S=vpre B=vss', 'l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='passes 0.3 V, holds C1 within 5 mV in 2.6 us at slow')
sheet.device('M3', PMOS, (160, 480), 'D=in G=presetb S=vpre B=vdd', 'l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='passes vdd - 0.3 V, where the NMOS alone is too weak')
sheet.device('M2', NMOS, (760, 640), 'D=vctrl G=preset S=vpre B=vss', 'l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X',
             note='as M1; 0.26 um keeps the off leakage low at 125 C')
sheet.device('M4', PMOS, (760, 480), 'D=vctrl G=presetb S=vpre B=vdd', 'l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X',
             note='as M3')

# Place the wire loads in a block of their own
sheet.note('estimated wire loads, removed once drawn', (0, 900), width=50)
loads = [('CW1', 'in', '20f'), ('CW2', 'vctrl', '20f'), ('CW3', 'preset', '20f'), ('CW4', 'vpre', '20f'),
         ('CW5', 'mid', '20f'), ('CW6', 'presetb', '1f')]
for index, (name, net, value) in enumerate(loads):
    sheet.device(name, WIRE_LOAD, (index * 130, 1040), f'c0={net} c1=vss', f'model=cparasitic C={value} spiceprefix=X',
                 labelled=True)
