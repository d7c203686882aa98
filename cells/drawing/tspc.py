# TSPC flip-flop drawing blocks

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
CAP = "sg13g2_pr/cap_cpara.sym"
PITCH = 160
STEP = 110


def pmos(sheet, name, at, drain, gate, source, width):
    sheet.device(name, PMOS, at, f"D={drain} G={gate} S={source} B=vdd",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X")


def nmos(sheet, name, at, drain, gate, source, width):
    sheet.device(name, NMOS, at, f"D={drain} G={gate} S={source} B=vss",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")


def inverter(sheet, suffix, at, output, gate, widths, note):
    """PMOS over NMOS, input on the left and output on the right."""
    x, y = at
    pmos(sheet, f"MP{suffix}", (x, y), output, gate, "vdd", widths[0])
    nmos(sheet, f"MN{suffix}", (x, y + 140), output, gate, "vss", widths[1])
    sheet.note(note, (x - 20, y + 230), width=24)


def stage_one(sheet, flop, groups, widths, notes, clock="clki"):
    """Clocked AOI of stage 1: NMOS stacks in parallel, the matching PMOS groups in series, then the clock PMOS.

    Each group is one NMOS stack, listed from n1 down to vss. The notes are the PMOS logic, the clock PMOS and
    then either one note for every stack or one for each. Returns the y of the first NMOS row.
    """
    depth = len(groups)
    for group, gates in enumerate(groups):
        top = "vdd" if group == 0 else f"{flop}_p{group - 1}"
        for index, gate in enumerate(gates):
            pmos(sheet, f"MP{flop}_{group}{index}", (PITCH * index, STEP * group), f"{flop}_p{group}", gate, top,
                 widths[0])
    pmos(sheet, f"MP{flop}_ck", (0, STEP * depth), f"{flop}_n1", clock, f"{flop}_p{depth - 1}", widths[0])
    first = STEP * (depth + 1)
    for group, gates in enumerate(groups):
        for index, gate in enumerate(gates):
            drain = f"{flop}_n1" if index == 0 else f"{flop}_n{group}{index - 1}"
            source = "vss" if index == len(gates) - 1 else f"{flop}_n{group}{index}"
            nmos(sheet, f"MN{flop}_{group}{index}", (PITCH * group, first + STEP * index), drain, gate, source,
                 widths[1])
    bottom = first + STEP * max(len(gates) for gates in groups)
    sheet.note(notes[0], (-20, -130), width=34)
    sheet.note(notes[1], (90, STEP * depth - 15), width=16)
    stacks = notes[2:]
    for index, note in enumerate(stacks):
        sheet.note(note, (PITCH * index - 20, bottom + 20), width=34 if len(stacks) == 1 else 18)
    return first


def latch(sheet, flop, x, first, output, clock="clki"):
    """Stages 2 and 3, from stage 1's n1 to the flip-flop's inverted output."""
    pmos(sheet, f"MP{flop}_3", (x, first - 230), f"{flop}_n2", clock, "vdd", "0.8u")
    nmos(sheet, f"MN{flop}_2", (x, first), f"{flop}_n2", f"{flop}_n1", f"{flop}_b", "1u")
    nmos(sheet, f"MN{flop}_3", (x, first + STEP), f"{flop}_b", clock, "vss", "1u")
    sheet.note("precharge 0.8u: n2 is high well within half a clock", (x - 20, first - 380), width=24)
    sheet.note("evaluate 1u: n2 falls before stage 3 samples it", (x - 20, first + 220), width=24)

    x += 190
    pmos(sheet, f"MP{flop}_4", (x, first - 230), output, f"{flop}_n2", "vdd", "1.2u")
    nmos(sheet, f"MN{flop}_4", (x, first), output, clock, f"{flop}_c", "0.6u")
    nmos(sheet, f"MN{flop}_5", (x, first + STEP), f"{flop}_c", f"{flop}_n2", "vss", "0.6u")
    sheet.note("stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack", (x - 20, first - 380), width=24)
    sheet.note("stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge", (x - 20, first + 220),
               width=24)


def flip_flop(sheet, flop, groups, widths, notes, output, clock="clki"):
    """Stage 1 at the block's origin, then stages 2 and 3; returns the x and y where the output inverter goes."""
    first = stage_one(sheet, flop, groups, widths, notes, clock)
    columns = max(len(groups), max(len(gates) for gates in groups))
    x = PITCH * columns + 130
    latch(sheet, flop, x, first, output, clock)
    return x + 380, first - 140


def wire_loads(sheet, loads, at, columns=16):
    """One parasitic capacitor per net, in rows under a heading."""
    x, y = at
    sheet.note("Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node", (x, y - 80), size=0.2,
               width=100)
    for index, (net, value) in enumerate(loads):
        row, column = divmod(index, columns)
        sheet.device(f"C{index + 1}", CAP, (x + column * 120, y + row * 200), f"c0={net} c1=vss",
                     f"model=cparasitic C={value} spiceprefix=X", labelled=True)
