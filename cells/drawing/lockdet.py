# lockdet drawing

OR2 = 'sg13g2_stdcells/sg13g2_or2_1.sym'
AOI = 'sg13g2_stdcells/sg13g2_a21oi_1.sym'
BUF = 'sg13g2_stdcells/sg13g2_buf_1.sym'
INV1 = 'sg13g2_stdcells/sg13g2_inv_1.sym'
FLOP = 'sg13g2_stdcells/sg13g2_dfrbp_1.sym'
RPPD = 'sg13g2_pr/rppd.sym'
MIM = 'sg13g2_pr/cap_cmim.sym'
WIRE_LOAD = 'sg13g2_pr/cap_cpara.sym'
CELL = 'VDD=vdd VSS=vss prefix=sg13g2_'
DELAY_R = 'w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1'
DELAY_C = 'model=cap_cmim w=12u l=12u m=1 spiceprefix=X'


def delay_line(tag, clock, out):
    """The reset path's own gate and delay cell, then an RC of about 1 ns, squared again."""
    sheet.device(f'x{tag}a', AOI, (0, 0), f'A1={clock} A2=vdd B1=vss Y={tag}a', CELL,
                 note='copy of the reset gate')
    sheet.device(f'x{tag}b', BUF, (240, 0), f'A={tag}a X={tag}b', CELL,
                 note='copy of the reset delay')
    sheet.device(f'Rd{tag}', RPPD, (400, 0), f'P={tag}b M={tag}c', DELAY_R, rot=3,
                 note='RC of about 1 ns: rppd and MIM track far less over corners than gate delay' if tag == 'r' else 'as Rdr')
    sheet.device(f'Cd{tag}', MIM, (520, 60), f'c0={tag}c c1=vss', DELAY_C)
    sheet.device(f'x{tag}c', INV1, (680, 0), f'A={tag}c Y={tag}d', CELL,
                 note='squares the RC edge' if tag == 'r' else None)
    sheet.device(f'x{tag}d', BUF, (880, 0), f'A={tag}d X={out}', CELL,
                 note='clock drive' if tag == 'r' else None)


# Declare the ports and net styles
sheet.port('ref', 'in', at=(-200, 0))
sheet.port('div', 'in', at=(-200, 400))
sheet.port('up', 'in', at=(-200, -260))
sheet.port('dn', 'in', at=(-200, -220))
sheet.port('sample', 'out', at=(1700, 200))
sheet.port('vdd', 'inout', at=(-200, -480))
sheet.port('vss', 'inout', at=(-200, -440))
sheet.supply('vdd', 'vss')
sheet.wire('err')

# Place the error gate
sheet.device('xerr', OR2, (100, -240), 'A=up B=dn X=err', CELL, note='up or dn')

# Place the two delay lines and their flip-flops
with sheet.shift(0, 0):
    delay_line('r', 'ref', 'clkr')
sheet.device('xqr', FLOP, (1200, 20), 'CLK=clkr D=err RESET_B=vdd Q=qr Q_N=qrn', CELL,
             note='set when the error outlasts D after ref')
with sheet.shift(0, 400):
    delay_line('d', 'div', 'clkd')
sheet.device('xqd', FLOP, (1200, 420), 'CLK=clkd D=err RESET_B=vdd Q=qd Q_N=qdn', CELL,
             note='set when the error outlasts D after div')

# Place the output gate
sheet.device('xs', OR2, (1520, 200), 'A=qr B=qd X=sample', CELL, note='either sign')

# Place the wire loads in a block of their own
sheet.note('estimated wire loads, removed once drawn', (0, 640), width=50)
loads = [('Cw1', 'err', '1f'), ('Cw2', 'ra', '1f'), ('Cw3', 'rb', '1f'), ('Cw4', 'rc', '1f'), ('Cw5', 'rd', '1f'),
         ('Cw6', 'clkr', '1f'), ('Cw7', 'qr', '1f'), ('Cw8', 'qrn', '1f'), ('Cw9', 'da', '1f'), ('Cw10', 'db', '1f'),
         ('Cw11', 'dc', '1f'), ('Cw12', 'dd', '1f'), ('Cw13', 'clkd', '1f'), ('Cw14', 'qd', '1f'),
         ('Cw15', 'qdn', '1f'), ('Cw16', 'ref', '20f'), ('Cw17', 'div', '20f'), ('Cw18', 'up', '20f'),
         ('Cw19', 'dn', '20f'), ('Cw20', 'sample', '20f')]
for index, (name, net, value) in enumerate(loads):
    sheet.device(name, WIRE_LOAD, (index * 130, 780), f'c0={net} c1=vss', f'model=cparasitic C={value} spiceprefix=X',
                 labelled=True)
