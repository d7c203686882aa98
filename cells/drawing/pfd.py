# pfd drawing

INV1 = 'sg13g2_stdcells/sg13g2_inv_1.sym'
INV4 = 'sg13g2_stdcells/sg13g2_inv_4.sym'
FLOP = 'sg13g2_stdcells/sg13g2_dfrbp_1.sym'
AOI = 'sg13g2_stdcells/sg13g2_a21oi_1.sym'
BUF = 'sg13g2_stdcells/sg13g2_buf_1.sym'
WIRE_LOAD = 'sg13g2_pr/cap_cpara.sym'
CELL = 'VDD=vdd VSS=vss prefix=sg13g2_'

# Declare the ports and net styles
sheet.port('ref', 'in', at=(-260, -220))
sheet.port('div', 'in', at=(-260, 320))
sheet.port('en', 'in', at=(-260, 560))
sheet.port('up', 'out', at=(1360, -300))
sheet.port('upb', 'out', at=(1360, -140))
sheet.port('dn', 'out', at=(1360, 420))
sheet.port('dnb', 'out', at=(1360, 260))
sheet.port('vdd', 'inout', at=(-260, -480))
sheet.port('vss', 'inout', at=(-260, -440))
sheet.supply('vdd', 'vss')
sheet.wire('en', 'enb', 'qu', 'qun', 'qd', 'qdn', 'rawb', 'resetb')

# Place the flip-flops, ref above div
sheet.device('x2', FLOP, (200, -200), 'CLK=ref D=en RESET_B=resetb Q=qu Q_N=qun', CELL,
             note='ref edge sets up')
sheet.device('x3', FLOP, (200, 340), 'CLK=div D=en RESET_B=resetb Q=qd Q_N=qdn', CELL,
             note='div edge sets dn')

# Place the reset path between them
sheet.device('x4', AOI, (560, 70), 'A1=qu A2=qd B1=enb Y=rawb', CELL,
             note='both set, or disabled: reset')
sheet.device('x5', BUF, (800, 70), 'A=rawb X=resetb', CELL,
             note='least kit delay: RESET_B low 2.6x the slow Liberty pulse width, sharp edge')
sheet.device('x1', INV1, (300, 560), 'A=en Y=enb', CELL,
             note='en low holds the flip-flops in reset')

# Place the output stages
sheet.device('xup1', INV1, (900, -300), 'A=qu Y=upi', CELL, note='one load on Q')
sheet.device('xup2', INV4, (1160, -300), 'A=upi Y=up', CELL, note='drives the 100 um dummy-side switch')
sheet.device('xup3', INV1, (900, -140), 'A=qun Y=upbi', CELL, note='matches the up path')
sheet.device('xup4', INV4, (1160, -140), 'A=upbi Y=upb', CELL, note='drives the 100 um output-side switch')
sheet.device('xdn4', INV4, (1160, 260), 'A=qd Y=dnb', CELL, note='one stage from Q')
sheet.device('xdn2', INV4, (1160, 420), 'A=qdn Y=dn', CELL,
             note='one stage from Q_N, so the output-side sink switch closes first')

# Place the wire loads in a block of their own
sheet.note('estimated wire loads, removed once drawn', (0, 760), width=50)
loads = [('Cw1', 'enb', '1f'), ('Cw2', 'qu', '1f'), ('Cw3', 'qun', '1f'), ('Cw4', 'qd', '1f'),
         ('Cw5', 'qdn', '1f'), ('Cw6', 'rawb', '1f'), ('Cw7', 'resetb', '1f'), ('Cw8', 'upi', '1f'),
         ('Cw9', 'upbi', '1f'), ('Cw11', 'up', '20f'), ('Cw12', 'upb', '20f'), ('Cw13', 'dn', '20f'),
         ('Cw14', 'dnb', '20f')]
for index, (name, net, value) in enumerate(loads):
    sheet.device(name, WIRE_LOAD, (index * 130, 900), f'c0={net} c1=vss', f'model=cparasitic C={value} spiceprefix=X',
                 labelled=True)
