# Analog drawing blocks

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
RFNMOS = "sg13g2_pr/sg13_lv_rf_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"
PNP = "sg13g2_pr/pnpMPA.sym"


def size(width, length, fingers):
    return f"l={length}u w={width}u ng={fingers} m=1"


def pmos(sheet, name, at, drain, gate, source, width, length, fingers, body="vdd", note=None, rot=0, flip=0,
         note_at=None):
    sheet.device(name, PMOS, at, f"D={drain} G={gate} S={source} B={body}",
                 f"{size(width, length, fingers)} model=sg13_lv_pmos spiceprefix=X", note=note, rot=rot, flip=flip,
                 note_at=note_at)


def nmos(sheet, name, at, drain, gate, source, width, length, fingers, body="vss", note=None, rot=0, flip=0,
         note_at=None):
    sheet.device(name, NMOS, at, f"D={drain} G={gate} S={source} B={body}",
                 f"{size(width, length, fingers)} model=sg13_lv_nmos spiceprefix=X", note=note, rot=rot, flip=flip,
                 note_at=note_at)


def varactor(sheet, name, at, channel, gate, width, length, fingers, note=None, rot=0, flip=0):
    """MOS varactor: source and drain joined, body on vss."""
    sheet.device(name, RFNMOS, at, f"D={channel} G={gate} S={channel} B=vss",
                 f"{size(width, length, fingers)} model=sg13_lv_nmos spiceprefix=X rfmode=1", note=note, rot=rot,
                 flip=flip)


def resistor(sheet, name, at, top, bottom, width, length, note=None, rot=0, note_at=None):
    sheet.device(name, RPPD, at, f"P={top} M={bottom}",
                 f"w={width}e-6 l={length}e-6 model=rppd body=vss spiceprefix=X b=0 m=1", note=note, rot=rot,
                 note_at=note_at)


def capacitor(sheet, name, at, top, bottom, side, note=None, rot=0, note_at=None):
    sheet.device(name, CMIM, at, f"c0={top} c1={bottom}",
                 f"w={side}e-6 l={side}e-6 model=cap_cmim spiceprefix=X m=1", note=note, rot=rot, note_at=note_at)


def pnp(sheet, name, at, emitter, note=None):
    sheet.device(name, PNP, at, f"collector=vss base=vss emitter={emitter}",
                 "w=1.0e-6 l=2.0e-6 model=pnpMPA spiceprefix=X m=1", note=note)


def wire_loads(sheet, loads, at, columns=8, note="wire loads until the cell is drawn in layout"):
    """Estimated wire capacitance to vss, joined by labels in a block of their own."""
    x0, y0 = at
    for index, (name, net, value) in enumerate(loads):
        x = x0 + (index % columns) * 120
        y = y0 + (index // columns) * 130
        sheet.device(name, CPARA, (x, y), f"c0={net} c1=vss", f"C={value} model=cparasitic spiceprefix=X",
                     labelled=True)
    sheet.note(note, (x0 - 20, y0 - 90), width=60)
