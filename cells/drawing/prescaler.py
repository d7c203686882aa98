# prescaler drawing

from analog import nmos, pmos

PITCH = 300
TOP = 0
UPPER = 110
LOWER = 250
FOOT = 360
BASE = 470


def heading(text, x):
    sheet.note(text, (x - 40, TOP - 150), size=0.25, width=60)


def toggle(flop, x, clock, output, sizes, notes):
    """Falling-edge TSPC toggle flip-flop: stage 1 takes the output back, stages 2 and 3 evaluate through PMOS."""
    first, second = f"x{flop}", f"y{flop}"
    pmos(sheet, f"MP{flop}X", (x, UPPER), first, output, "vdd", 1, 0.13, 1, note=notes[0])
    nmos(sheet, f"MN{flop}X1", (x, LOWER), first, output, f"n{flop}x", 1, 0.13, 1, note=notes[1])
    nmos(sheet, f"MN{flop}X2", (x, FOOT), f"n{flop}x", clock, "vss", 1, 0.13, 1, note=notes[2])

    x += PITCH
    width, fingers = sizes[0]
    pmos(sheet, f"MP{flop}Y1", (x, TOP), f"p{flop}y", clock, "vdd", width, 0.13, fingers, note=notes[3])
    pmos(sheet, f"MP{flop}Y2", (x, UPPER), second, first, f"p{flop}y", width, 0.13, fingers, note=notes[4])
    nmos(sheet, f"MN{flop}Y", (x, LOWER), second, clock, "vss", 1, 0.13, 1, note=notes[5])

    x += PITCH
    width, fingers = sizes[1]
    pmos(sheet, f"MP{flop}Z1", (x, TOP), f"p{flop}z", clock, "vdd", width, 0.13, fingers, note=notes[6])
    pmos(sheet, f"MP{flop}Z2", (x, UPPER), output, second, f"p{flop}z", width, 0.13, fingers, note=notes[7])
    width, fingers = sizes[2]
    nmos(sheet, f"MN{flop}Z", (x, LOWER), output, second, "vss", width, 0.13, fingers, note=notes[8])


# Declare the ports and net styles
sheet.port("in", "in", at=(-200, TOP))
sheet.port("mc", "in", at=(13 * PITCH - 150, UPPER))
sheet.port("out", "out", at=(13 * PITCH + 900, 180))
sheet.port("vdd", "inout", at=(-200, TOP - 240))
sheet.port("vss", "inout", at=(-200, TOP - 200))
sheet.supply("vdd", "vss")
sheet.wire("mc", "out2", "out")

# Leave in, ckx and mcx to the far rule, so that their far ends get labels. Wires back to the HT
# register and the domino gate would cross every node of the stages they pass.

# Place the HT register, N stage then P stage
heading("HT register, N stage", 0)
pmos(sheet, "MPA", (0, UPPER), "a", "ckx", "vdd", 0.6, 0.13, 1, note="restores A once CKx falls")
nmos(sheet, "MNA1", (0, LOWER), "a", "ckx", "na", 0.3, 0.26, 1,
     note="weak and long, so A stays above mid-supply while CKx falls after in rises")
nmos(sheet, "MNA2", (0, FOOT), "na", "in", "vss", 0.3, 0.26, 1, note="weak and long, as MNA1")
heading("HT register, P stage", PITCH)
pmos(sheet, "MPB1", (PITCH, TOP), "nb", "in", "vdd", 2.5, 0.13, 1, note="B rises in the low half of in")
pmos(sheet, "MPB2", (PITCH, UPPER), "b", "a", "nb", 2.5, 0.13, 1, note="B rises when A is low")
nmos(sheet, "MNB2", (PITCH, LOWER), "b", "a", "vss", 0.3, 0.13, 1, note="small: B must stay high until CKx has fallen")

# Place the domino gate, B leg and MCx leg either side of the precharge and foot
heading("domino gate", 2 * PITCH)
pmos(sheet, "MPPRE", (3 * PITCH, TOP), "ckx", "in", "vdd", 4, 0.13, 2,
     note="precharges CKx within 100 ps of the input fall at the slow corner")
nmos(sheet, "MNB", (2 * PITCH, LOWER), "ckx", "b", "ndom", 3, 0.13, 1,
     note="evaluate leg, B high releases the held CKx")
nmos(sheet, "MNMCX", (4 * PITCH, LOWER), "ckx", "mcx", "ndom", 3, 0.13, 1,
     note="evaluate leg, MCx high makes the gate a buffer")
nmos(sheet, "MNFOOT", (3 * PITCH, FOOT), "ndom", "in", "vss", 4, 0.13, 2, note="foot, wider than the legs")

# Place the CKx keeper, sense inverter then the weak PMOS
heading("CKx keeper", 5 * PITCH)
pmos(sheet, "MPKI", (5 * PITCH, UPPER), "ckxb", "ckx", "vdd", 0.3, 0.13, 1, note="keeper sense inverter")
nmos(sheet, "MNKI", (5 * PITCH, LOWER), "ckxb", "ckx", "vss", 0.3, 0.13, 1, note="keeper sense inverter")
pmos(sheet, "MPK", (6 * PITCH, UPPER), "ckx", "ckxb", "vdd", 0.15, 0.5, 1,
     note="weak keeper, holds CKx through the held half period below 5 MHz")

# Place the first toggle flip-flop on CKx, then the second on OUT2
heading("first toggle flip-flop, falling edge of CKx", 7 * PITCH)
toggle(1, 7 * PITCH, "ckx", "out2", ((4, 2), (6, 2), (3, 1)),
       ("stage 1", "stage 1", "stage 1 clock",
        "stage 2 clock, PMOS evaluate sets the delay to OUT2", "stage 2", "stage 2 discharge",
        "stage 3 clock", "stage 3, OUT2 carries the second flip-flop clock and the NAND", "stage 3"))
heading("second toggle flip-flop, falling edge of OUT2", 10 * PITCH)
toggle(2, 10 * PITCH, "out2", "out", ((5, 2), (8, 3), (5, 2)),
       ("stage 1", "stage 1", "stage 1 clock",
        "stage 2 clock", "stage 2", "stage 2 discharge",
        "stage 3 clock, drives the counters", "stage 3, drives the counters", "stage 3, drives the counters"))

# Place the mode-control NAND, mc's pull-up first and OUT2 at the top of the stack
x = 13 * PITCH
heading("mode-control NAND", x)
pmos(sheet, "MPN1", (x, UPPER), "mcx", "mc", "vdd", 1, 0.13, 1,
     note="NAND pull-up, 1 um raises MCx 317 ps after the input edge at the slow corner")
pmos(sheet, "MPN3", (x + PITCH, UPPER), "mcx", "out2", "vdd", 1, 0.13, 1, note="NAND pull-up")
pmos(sheet, "MPN2", (x + 2 * PITCH, UPPER), "mcx", "out", "vdd", 1, 0.13, 1, note="NAND pull-up")
nmos(sheet, "MNN1", (x + PITCH, LOWER), "mcx", "out2", "nn1", 2, 0.13, 1,
     note="NAND stack, 0.5 um decides too late at the slow corner and 4 um slows OUT, OUT2 nearest MCx as it "
          "switches last")
nmos(sheet, "MNN2", (x + PITCH, FOOT), "nn1", "out", "nn2", 2, 0.13, 1, note="NAND stack")
nmos(sheet, "MNN3", (x + PITCH, BASE), "nn2", "mc", "vss", 2, 0.13, 1, note="NAND stack")
