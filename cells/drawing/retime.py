# retime drawing

from analog import capacitor, nmos, pmos, resistor, wire_loads

PITCH = 190
STEP = 110
ROW = 900


def inverter(suffix, x, output, gate, widths, note):
    pmos(sheet, f"MP{suffix}", (x, STEP), output, gate, "vdd", widths[0], 0.13, 1)
    nmos(sheet, f"MN{suffix}", (x, 2 * STEP + 30), output, gate, "vss", widths[1], 0.13, 1)
    sheet.note(note, (x - 20, 3 * STEP + 60), width=24)


def latch(prefix, x, clock, first, output, sizes, notes):
    """Stages 2 and 3 of a TSPC flip-flop, from stage 1's output to the inverted output."""
    precharge, evaluate, pull_up, pull_down = sizes
    node, inner, last = f"{prefix}_y", f"{prefix}_b", f"{prefix}_c"
    if prefix == "f":
        node = "f_n2"
    pmos(sheet, f"MP{prefix}2", (x, STEP), node, clock, "vdd", precharge, 0.13, 1)
    nmos(sheet, f"MN{prefix}2a", (x, 2 * STEP + 30), node, first, inner, evaluate, 0.13, 1)
    nmos(sheet, f"MN{prefix}2b", (x, 3 * STEP + 30), inner, clock, "vss", evaluate, 0.13, 1)
    sheet.note(notes[0], (x - 20, 4 * STEP + 40), width=24)

    x += PITCH
    pmos(sheet, f"MP{prefix}3", (x, STEP), output, node, "vdd", pull_up, 0.13, 1)
    nmos(sheet, f"MN{prefix}3a", (x, 2 * STEP + 30), output, clock, last, pull_down, 0.13, 1)
    nmos(sheet, f"MN{prefix}3b", (x, 3 * STEP + 30), last, node, "vss", pull_down, 0.13, 1)
    sheet.note(notes[1], (x - 20, 4 * STEP + 40), width=24)


def cml_latch(prefix, x, track, hold, inputs, outputs):
    """CML latch: loads, track pair, hold pair, clock pair and tail on nbias."""
    positive, negative = outputs
    resistor(sheet, f"R{prefix}1", (x + 20, 0), "vdd", negative, 1, 10)
    resistor(sheet, f"R{prefix}2", (x + 180, 0), "vdd", positive, 1, 10)
    nmos(sheet, f"M{prefix}1", (x, 240), negative, inputs[0], f"{prefix}a", 2, 0.13, 1)
    nmos(sheet, f"M{prefix}2", (x + 160, 240), positive, inputs[1], f"{prefix}a", 2, 0.13, 1)
    nmos(sheet, f"M{prefix}3", (x + 320, 240), negative, positive, f"{prefix}b", 2, 0.13, 1)
    nmos(sheet, f"M{prefix}4", (x + 480, 240), positive, negative, f"{prefix}b", 2, 0.13, 1)
    nmos(sheet, f"M{prefix}c1", (x + 80, 420), f"{prefix}a", track, f"{prefix}t", 4, 0.13, 1)
    nmos(sheet, f"M{prefix}c2", (x + 400, 420), f"{prefix}b", hold, f"{prefix}t", 4, 0.13, 1)
    nmos(sheet, f"M{prefix}t", (x + 240, 600), f"{prefix}t", "nbf", "vss", 6, 0.5, 1)


# Declare the ports and net styles
sheet.port("d", "in", at=(-200, 2 * STEP + 30))
sheet.port("pre", "in", at=(-200, 60))
sheet.port("clk", "in", at=(-200, ROW + 170))
sheet.port("ckp", "in", at=(-200, 2 * ROW + 100))
sheet.port("ckn", "in", at=(-200, 2 * ROW + 140))
sheet.port("nbias", "in", at=(-200, 2 * ROW + 700))
sheet.port("q", "out", at=(3300, 2 * ROW + 200))
sheet.port("copy", "out", at=(3300, 2 * ROW + 500))
sheet.port("vdd", "inout", at=(-200, -120))
sheet.port("vss", "inout", at=(-200, -80))
sheet.supply("vdd", "vss")
sheet.label("prei", "ck", "pre", "frame", "ckp", "ckn", "nbias", "nbf", "r_q", "r_qb", "m_p", "m_n", "s_p", "s_n")

# Place the frame flip-flop, which marks the first prescaler cycle of each frame
sheet.note("frame flip-flop: TSPC on the falling edge of pre, takes pcounter's out", (0, -100), size=0.2, width=60)
inverter("fck", 0, "prei", "pre", (1, 0.5), "clock inverter 1u/0.5u: five small clock gates at 600 MHz")
pmos(sheet, "MPf1a", (PITCH, 0), "f_a", "d", "vdd", 1, 0.13, 1)
pmos(sheet, "MPf1b", (PITCH, STEP), "f_n1", "prei", "f_a", 1, 0.13, 1)
nmos(sheet, "MNf1", (PITCH, 2 * STEP + 30), "f_n1", "d", "vss", 0.5, 0.13, 1)
sheet.note("stage 1: 1u PMOS, two in series; 0.5u NMOS alone", (PITCH - 20, 3 * STEP + 60), width=24)
latch("f", 2 * PITCH, "prei", "f_n1", "f_qb", (0.8, 1, 1.2, 0.6),
      ("precharge 0.8u: high well within half a prescaler cycle; evaluate 1u",
       "stage 3 1.2u pull-up against the 0.6u stack, weaker than stage 2"))
inverter("fq", 4 * PITCH, "frame", "f_qb", (1, 0.5), "frame inverter 1u/0.5u: two gates of the gating stage")

# Place the first retiming flip-flop on divbuf's CMOS clock
with sheet.shift(0, ROW):
    sheet.note("first retiming flip-flop: TSPC on the prescaler's clock, stage 1 gated by frame and pre; "
               "its clock tracks the prescaler over the corners", (0, -100), size=0.2, width=70)
    inverter("c1", 0, "ckb", "clk", (1.5, 0.75), "first clock inverter 1.5u/0.75u: small load on divbuf's output")
    inverter("c2", PITCH, "ck", "ckb", (3, 1.5),
             "second clock inverter 3u/1.5u: six clock gates; the pair puts the sampling edge past the slow corner's pre edge")
    x = 2 * PITCH
    pmos(sheet, "MPr1c", (x, 0), "r_a", "ck", "vdd", 3, 0.13, 1)
    pmos(sheet, "MPr1a", (x, STEP), "r_x", "frame", "r_a", 1.5, 0.13, 1)
    pmos(sheet, "MPr1b", (x + 160, STEP), "r_x", "pre", "r_a", 1.5, 0.13, 1)
    nmos(sheet, "MNr1a", (x, 2 * STEP + 30), "r_x", "pre", "r_m", 2, 0.13, 1)
    nmos(sheet, "MNr1b", (x, 3 * STEP + 30), "r_m", "frame", "vss", 2, 0.13, 1)
    sheet.note("stage 1 NAND: 3u clock PMOS at the top, so a data edge does not swing its channel and "
               "kick ck; 1.5u PMOS pair; 2u NMOS stack with pre, the late input, at the output",
               (x - 20, 4 * STEP + 40), width=30)
    latch("r", x + 350, "ck", "r_x", "r_qb", (1.5, 2.5, 3, 1.8),
          ("precharge 1.5u; evaluate 2.5u, so r_y falls before stage 3 pulls r_qb",
           "stage 3 3u pull-up against the 1.8u stack, weaker than stage 2 so r_q stays low at the clock edge"))
    inverter("rq", x + 350 + 2 * PITCH, "r_q", "r_qb", (2, 1),
             "inverter 2u/1u: r_q and r_qb are the CML master's data pair")

# Place the CML master-slave pair on divbuf's CML clock
with sheet.shift(0, 2 * ROW + 300):
    sheet.note("CML master-slave pair on ckp and ckn: the master samples r_q at the rising crossing of ckp, so "
               "the div edge is set by ckp alone. Latches 6u by 0.5u tails on nbias through Rnb and Cnb (3 x divbuf's reference, "
               "160 uA), 2.6 k loads, 0.4 V swing; 4u clock pairs, 2u track and hold pairs",
               (0, -160), size=0.2, width=90)
    resistor(sheet, "Rnb", (-140, 560), "nbias", "nbf", 0.5, 20)
    capacitor(sheet, "Cnb", (-160, 760), "nbf", "vss", 10,
              note="10 k and 150 fF: the tails' switching does not kick divbuf's own tails through nbias; "
                   "without it the prescaler swallowed a cycle per frame at slow and 2.4 GHz")
    cml_latch("m", 0, "ckn", "ckp", ("r_q", "r_qb"), ("m_p", "m_n"))
    cml_latch("s", 700, "ckp", "ckn", ("m_p", "m_n"), ("s_p", "s_n"))

    # Place the CML-to-CMOS stage and the two output inverters
    x = 1500
    sheet.note("CML to CMOS: 6u pair, 12u PMOS mirror, 16u by 0.5u tail (425 uA at tt); c_o falls on the tail "
               "current, which does not follow the supply", (x - 20, -160), size=0.15, width=40)
    pmos(sheet, "Mcp1", (x, 0), "c_d", "c_d", "vdd", 12, 0.13, 1)
    pmos(sheet, "Mcp2", (x + 160, 0), "c_o", "c_d", "vdd", 12, 0.13, 1)
    nmos(sheet, "Mc1", (x, 240), "c_d", "s_n", "ct", 6, 0.13, 1)
    nmos(sheet, "Mc2", (x + 160, 240), "c_o", "s_p", "ct", 6, 0.13, 1)
    nmos(sheet, "Mct", (x + 80, 420), "ct", "nbf", "vss", 16, 0.5, 1)
    x += 400
    pmos(sheet, "MPq", (x, 0), "q", "c_o", "vdd", 6, 0.13, 1,
         note="div inverter 6u/0.5u: the PFD pin and 20 fF alone; the wide PMOS turns on while c_o still falls fast")
    nmos(sheet, "MNq", (x, 240), "q", "c_o", "vss", 0.5, 0.13, 1)
    pmos(sheet, "MPcp", (x + 400, 0), "copy", "c_o", "vdd", 2, 0.13, 1,
         note="copy inverter 2u/1u: lockdet and the logic, off the PFD's path")
    nmos(sheet, "MNcp", (x + 400, 240), "copy", "c_o", "vss", 1, 0.13, 1)

# List the wire loads
ports = "d pre clk ckp ckn nbias q copy".split()
inner = ("prei f_a f_n1 f_n2 f_b f_qb f_c frame ckb ck r_a r_x r_m r_y r_b r_qb r_c r_q "
         "nbf ma mb mt m_p m_n sa sb st s_p s_n ct c_d c_o").split()
loads = [(f"CW{index + 1}", net, "20f") for index, net in enumerate(ports)]
loads += [(f"CW{len(ports) + index + 1}", net, "1f") for index, net in enumerate(inner)]
wire_loads(sheet, loads, (0, 3 * ROW + 700), columns=12,
           note="wire loads until drawn: 20 fF on each net that leaves the cell, 1 fF on each inner node")
