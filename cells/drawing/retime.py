# retime drawing

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
CAP = "sg13g2_pr/cap_cpara.sym"
PITCH = 190
STEP = 110
ROW = 900


def pmos(name, at, drain, gate, source, width):
    sheet.device(name, PMOS, at, f"D={drain} G={gate} S={source} B=vdd",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X")


def nmos(name, at, drain, gate, source, width):
    sheet.device(name, NMOS, at, f"D={drain} G={gate} S={source} B=vss",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")


def inverter(suffix, x, output, gate, widths, note):
    pmos(f"MP{suffix}", (x, STEP), output, gate, "vdd", widths[0])
    nmos(f"MN{suffix}", (x, 2 * STEP + 30), output, gate, "vss", widths[1])
    sheet.note(note, (x - 20, 3 * STEP + 60), width=24)


def latch(prefix, x, clock, first, output, sizes, notes):
    """Stages 2 and 3 of a TSPC flip-flop, from stage 1's output to the inverted output."""
    precharge, evaluate, pull_up, pull_down = sizes
    pmos(f"MP{prefix}2", (x, STEP), f"{prefix}_n2" if prefix == "f" else "r_y", clock, "vdd", precharge)
    node = "f_n2" if prefix == "f" else "r_y"
    inner = "f_b" if prefix == "f" else "r_b"
    names = ("MNf2a", "MNf2b") if prefix == "f" else ("MNr2a", "MNr2b")
    nmos(names[0], (x, 2 * STEP + 30), node, first, inner, evaluate)
    nmos(names[1], (x, 3 * STEP + 30), inner, clock, "vss", evaluate)
    sheet.note(notes[0], (x - 20, 4 * STEP + 40), width=24)

    x += PITCH
    last = "f_c" if prefix == "f" else "r_c"
    pmos(f"MP{prefix}3", (x, STEP), output, node, "vdd", pull_up)
    nmos(f"MN{prefix}3a", (x, 2 * STEP + 30), output, clock, last, pull_down)
    nmos(f"MN{prefix}3b", (x, 3 * STEP + 30), last, node, "vss", pull_down)
    sheet.note(notes[1], (x - 20, 4 * STEP + 40), width=24)


# Declare the ports and net styles
sheet.port("d", "in", at=(-200, 2 * STEP + 30))
sheet.port("pre", "in", at=(-200, 60))
sheet.port("clk", "in", at=(-200, ROW + 170))
sheet.port("q", "out", at=(6 * PITCH + 120, ROW + 170))
sheet.port("vdd", "inout", at=(-200, -120))
sheet.port("vss", "inout", at=(-200, -80))
sheet.supply("vdd", "vss")
sheet.label("prei", "ck", "pre", "frame")

# Place the frame flip-flop, which marks the first prescaler cycle of each frame
sheet.note("frame flip-flop: TSPC on the falling edge of pre, takes pcounter's out", (0, -100), size=0.2, width=60)
inverter("fck", 0, "prei", "pre", ("1u", "0.5u"), "clock inverter 1u/0.5u: five small clock gates at 600 MHz")
pmos("MPf1a", (PITCH, 0), "f_a", "d", "vdd", "1u")
pmos("MPf1b", (PITCH, STEP), "f_n1", "prei", "f_a", "1u")
nmos("MNf1", (PITCH, 2 * STEP + 30), "f_n1", "d", "vss", "0.5u")
sheet.note("stage 1: 1u PMOS, two in series; 0.5u NMOS alone", (PITCH - 20, 3 * STEP + 60), width=24)
latch("f", 2 * PITCH, "prei", "f_n1", "f_qb", ("0.8u", "1u", "1.2u", "0.6u"),
      ("precharge 0.8u: high well within half a prescaler cycle; evaluate 1u",
       "stage 3 1.2u pull-up against the 0.6u stack, weaker than stage 2"))
inverter("fq", 4 * PITCH, "frame", "f_qb", ("1u", "0.5u"), "frame inverter 1u/0.5u: two gates of the gating stage")

# Place the retiming flip-flop on the oscillator clock
with sheet.shift(0, ROW):
    sheet.note("retiming flip-flop: TSPC on the oscillator clock, stage 1 gated by frame and pre", (0, -100),
               size=0.2, width=60)
    inverter("c1", 0, "ckb", "clk", ("1.5u", "0.75u"), "first clock inverter 1.5u/0.75u: small load on divbuf's output")
    inverter("c2", PITCH, "ck", "ckb", ("3u", "1.5u"),
             "second clock inverter 3u/1.5u: six clock gates; the pair puts the sampling edge past the slow corner's pre edge")
    x = 2 * PITCH
    pmos("MPr1c", (x, 0), "r_a", "ck", "vdd", "3u")
    pmos("MPr1a", (x, STEP), "r_x", "frame", "r_a", "1.5u")
    pmos("MPr1b", (x + 160, STEP), "r_x", "pre", "r_a", "1.5u")
    nmos("MNr1a", (x, 2 * STEP + 30), "r_x", "pre", "r_m", "2u")
    nmos("MNr1b", (x, 3 * STEP + 30), "r_m", "frame", "vss", "2u")
    sheet.note("stage 1 NAND: 3u clock PMOS at the top, so a data edge does not swing its channel and "
               "kick ck; 1.5u PMOS pair; 2u NMOS stack with pre, the late input, at the output",
               (x - 20, 4 * STEP + 40), width=30)
    latch("r", x + 350, "ck", "r_x", "r_qb", ("1.5u", "2.5u", "3u", "1.8u"),
          ("precharge 1.5u; evaluate 2.5u, so r_y falls before stage 3 pulls r_qb",
           "stage 3 3u pull-up against the 1.8u stack, weaker than stage 2 so div stays low at the clock edge"))
    inverter("q", x + 350 + 2 * PITCH, "q", "r_qb", ("4u", "2u"),
             "output inverter 4u/2u: PFD input and 20 fF of wire in one short stage")

# List the wire loads
loads = [("d", "20f"), ("pre", "20f"), ("clk", "20f"), ("q", "20f")]
loads += [(net, "1f") for net in "prei f_a f_n1 f_n2 f_b f_qb f_c frame ckb ck r_a r_x r_m r_y r_b r_qb r_c".split()]
sheet.note("Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node", (0, 2 * ROW - 80),
           size=0.2, width=100)
sheet.note("Junction areas: the kit's defaults from w and ng (as = ad = 0)", (0, 2 * ROW - 40), size=0.2, width=100)
for index, (net, value) in enumerate(loads):
    row, column = divmod(index, 11)
    sheet.device(f"CW{index + 1}", CAP, (column * 120, 2 * ROW + 60 + row * 200), f"c0={net} c1=vss",
                 f"model=cparasitic C={value} spiceprefix=X", labelled=True)
