# bias drawing

from analog import capacitor, nmos, pmos, pnp, resistor, wire_loads

UNIT = (2, 65.4)
STEP = 130


def string(prefix, top, nets, x, y):
    """Twelve R1 units in a column from top to vss."""
    names = [top] + nets + ["vss"]
    for index in range(12):
        resistor(sheet, f"{prefix}{index}", (x, y + index * STEP), names[index], names[index + 1], *UNIT)


def gate(name, a, b, on, off, x, y):
    """Transmission gate: NMOS on the left, PMOS on the right."""
    nmos(sheet, f"Ms{name}n", (x, y), a, on, b, 8, 0.13, 2)
    pmos(sheet, f"Ms{name}p", (x + 160, y), a, off, b, 16, 0.13, 4)


# Declare the ports and net styles
sheet.port("en", "in", at=(-500, -300))
sheet.port("presel1", "in", at=(3200, 1900))
sheet.port("presel0", "in", at=(3200, 2100))
sheet.port("iref_cp", "inout", at=(3100, 1200))
sheet.port("vtail", "inout", at=(3400, 1450))
sheet.port("ibuf", "inout", at=(1100, 1350))
sheet.port("idiv", "inout", at=(1100, 1550))
sheet.port("vtemp", "out", at=(1100, 300))
sheet.port("vpre", "out", at=(5800, 1500))
sheet.port("vth", "out", at=(1500, 760))
sheet.port("vdd", "inout", at=(-500, -420))
sheet.port("vss", "inout", at=(-500, -380))
sheet.supply("vdd", "vss")
sheet.label("en", "enb", "nb", "nbc", "pb", "pbc", "bg", "nr", "nrc", "st", "st2", "raa8", "rac8", "p0b", "p1b",
            "presel0", "presel1", "o1", "vpre", "vin")

# Place the enable inverter
pmos(sheet, "Mei", (-300, 0), "enb", "en", "vdd", 1, 0.13, 1, note="enable inverter")
nmos(sheet, "Men", (-300, 140), "enb", "en", "vss", 0.5, 0.13, 1)

# Place the constant-gm core with its self-biased cascodes
pmos(sheet, "M3", (0, 0), "x3", "pb", "vdd", 24, 1, 6, note="core PMOS mirror, 24 um by 1 um for headroom at 1.14 V")
pmos(sheet, "M3c", (0, 140), "pb", "pbc", "x3", 24, 0.5, 6)
resistor(sheet, "R3", (20, 290), "pb", "pbc", 1, 12, note="about 3 k: sets the drain voltage of M3 and M4")
nmos(sheet, "M2c", (0, 460), "pbc", "nbc", "x2", 16, 0.5, 4)
nmos(sheet, "M2", (0, 600), "x2", "nb", "ns", 16, 1, 4, note="4 x M1 sets gm = 1/Rs")
resistor(sheet, "Rs", (20, 750), "ns", "vss", 2, 34.5, note="sets the core current")
pmos(sheet, "M4", (300, 0), "x4", "pb", "vdd", 24, 1, 6)
pmos(sheet, "M4c", (300, 140), "nbc", "pbc", "x4", 24, 0.5, 6)
resistor(sheet, "Rn", (320, 290), "nbc", "nb", 1, 30, note="about 8 k: lifts nbc so M1 and M2 keep their drain voltage")
nmos(sheet, "M1c", (300, 460), "nb", "nbc", "x1", 4, 0.5, 1)
nmos(sheet, "M1", (300, 600), "x1", "nb", "vss", 4, 1, 1, note="about 21 uA diode")
sheet.note("cascodes L 0.5 um: the core current no longer follows vdd", (-60, 860), width=30)

# Place the core's start-up and enable devices
pmos(sheet, "Ms1", (600, 0), "st", "vss", "vdd", 0.5, 8, 1, note="weak pull-up, about 1 uA")
nmos(sheet, "Ms2", (600, 160), "st", "nb", "vss", 2, 0.5, 1)
nmos(sheet, "Ms3", (600, 320), "pb", "st", "vss", 1, 0.13, 1, note="pulls pb low until the core runs")
pmos(sheet, "Md1", (-300, 320), "pb", "en", "vdd", 1, 0.13, 1, note="en low holds the node off")
nmos(sheet, "Md2", (-300, 600), "nb", "enb", "vss", 1, 0.13, 1)
nmos(sheet, "Md3", (600, 480), "st", "enb", "vss", 1, 0.13, 1)

# Place the core's outputs: vtemp and the buffer currents
pmos(sheet, "Mtp", (900, 0), "xt", "pb", "vdd", 24, 1, 6, note="core current copy, as M3")
pmos(sheet, "Mtpc", (900, 140), "vtr", "pbc", "xt", 24, 0.5, 6)
resistor(sheet, "Rtp", (920, 420), "vtr", "vss", 1, 76, note="about 20 k: vtemp near 0.41 V at 27 C")
resistor(sheet, "Rtf", (1000, 300), "vtr", "vtemp", 0.5, 190, rot=1, note="about 100 k filter resistor")
capacitor(sheet, "Ctf", (1100, 420), "vtemp", "vss", 36.5, note="filter capacitor, 0.24 us with Rtf and Rtp")
nmos(sheet, "Mo_ibuf", (900, 1350), "ibuf", "nb", "vss", 8, 1, 2, note="50 uA")
nmos(sheet, "Mo_idiv", (900, 1550), "idiv", "nb", "vss", 8, 1, 2, note="50 uA")

# Place refbuf's threshold: a fourth source into six R1 units
pmos(sheet, "Mbd", (1300, 600), "vth", "bg", "vdd", 4, 2, 1,
     note="fourth source as Mba: vth is the flat voltage scaled by six R1 units, never vdd or the core current")
for index in range(6):
    resistor(sheet, f"Rth{index}", (1320, 760 + index * STEP), "vth" if index == 0 else f"rth{index}",
             f"rth{index + 1}" if index < 5 else "vss", *UNIT)

# Place the pump reference: master diode, three sources and the two pnp branches
with sheet.shift(1500, 0):
    pmos(sheet, "Mgd", (0, 0), "bg", "bg", "vdd", 4, 2, 1, note="master of Mba, Mbb, Mbc")
    nmos(sheet, "Mg", (0, 160), "bg", "o1", "vss", 4, 2, 1, note="same density as Ma3")
    capacitor(sheet, "Co1", (-120, 300), "o1", "vss", 15, note="dominant pole of the reference loop")
    pmos(sheet, "Mba", (200, 0), "qa", "bg", "vdd", 4, 2, 1, note="three equal sources, about 12 uA")
    pmos(sheet, "Mbb", (500, 0), "rb0", "bg", "vdd", 4, 2, 1)
    pmos(sheet, "Mbc", (1100, 0), "nrc", "bg", "vdd", 4, 2, 1)
    pnp(sheet, "Q0", (200, 200), "qa", note="one emitter")
    string("Raa", "qa", [f"raa{k}" for k in range(1, 12)], 320, 200)
    resistor(sheet, "Rb0", (520, 140), "rb0", "qb", *UNIT, note="R1 units: the ratio to R1 holds over corners")
    for index, name in enumerate(("Q1", "Q2", "Q3", "Q4")):
        pnp(sheet, name, (480 + 100 * index, 420), "qb", note="four emitters" if index == 0 else None)
    string("Rac", "rb0", [f"rac{k}" for k in range(1, 12)], 900, 200)

# Place the reference amplifier and its start-up
with sheet.shift(2800, 0):
    pmos(sheet, "Mat", (150, 0), "at", "bg", "vdd", 8, 2, 2, note="twice Mba, so Mg and Ma3 run at one density")
    pmos(sheet, "Ma1", (0, 160), "aa", "raa8", "at", 16, 2, 2, note="input pair, 16 um by 2 um for low offset")
    pmos(sheet, "Ma2", (300, 160), "o1", "rac8", "at", 16, 2, 2, flip=1)
    nmos(sheet, "Ma3", (0, 340), "aa", "aa", "vss", 4, 2, 1, note="amplifier load")
    nmos(sheet, "Ma4", (300, 340), "o1", "aa", "vss", 4, 2, 1, flip=1)
    pmos(sheet, "Mt1", (600, 0), "st2", "vss", "vdd", 0.5, 8, 1, note="weak pull-up of the second start-up")
    nmos(sheet, "Mt2", (600, 160), "st2", "nr", "vss", 2, 0.5, 1, note="senses current in Mr")
    nmos(sheet, "Mt3", (600, 320), "bg", "st2", "vss", 1, 0.13, 1, note="pulls bg low until Mr conducts")
    pmos(sheet, "Md4", (900, 0), "bg", "en", "vdd", 1, 0.13, 1, note="en low holds the reference off")
    nmos(sheet, "Md5", (900, 200), "nr", "enb", "vss", 1, 0.13, 1)
    nmos(sheet, "Md6", (900, 360), "st2", "enb", "vss", 1, 0.13, 1)
    nmos(sheet, "Md7", (900, 520), "o1", "enb", "vss", 1, 0.13, 1)

# Place the reference diode with its cascode and the outputs to the pump and the oscillator
with sheet.shift(2600, 900):
    resistor(sheet, "Rr", (20, 0), "nrc", "nr", 1, 40, note="about 10 k: sets the drain voltage of Mr and its copies")
    nmos(sheet, "Mrc", (0, 160), "nr", "nrc", "xr", 8, 0.5, 2, note="reference diode, two fingers, cascoded")
    nmos(sheet, "Mr", (0, 300), "xr", "nr", "vss", 8, 1, 2)
    nmos(sheet, "Mo_iref_cpc", (300, 450), "iref_cp", "nrc", "xc", 32, 0.5, 8)
    nmos(sheet, "Mo_iref_cp", (300, 590), "xc", "nr", "vss", 32, 1, 8, note="8 fingers, 50 uA")
    nmos(sheet, "Mo_vtailc", (600, 650), "vtail", "nrc", "xv", 128, 0.5, 32)
    nmos(sheet, "Mo_vtail", (600, 790), "xv", "nr", "vss", 128, 1, 32,
         note="32 fingers of the pump reference: 200 uA, flat over temperature")

# Place the preset string, the presel inverters and the transmission gates
with sheet.shift(3700, 900):
    resistor(sheet, "Rp3", (20, 0), "vdd", "pr3", 1, 207, note="54 k: taps at vdd/12, vdd/6 and vdd/4")
    resistor(sheet, "Rp2", (20, 150), "pr3", "pr2", 1, 23, note="6 k steps")
    resistor(sheet, "Rp1", (20, 300), "pr2", "pr1", 1, 23)
    resistor(sheet, "Rp0", (20, 450), "pr1", "prb", 1, 23)
    nmos(sheet, "Mqb", (0, 620), "prb", "en", "vss", 8, 0.13, 2, note="en low opens the string")
    pmos(sheet, "Mi1p", (-300, 800), "p1b", "presel1", "vdd", 1, 0.13, 1, note="presel inverters")
    nmos(sheet, "Mi1n", (-300, 940), "p1b", "presel1", "vss", 0.5, 0.13, 1)
    pmos(sheet, "Mi0p", (-300, 1100), "p0b", "presel0", "vdd", 1, 0.13, 1)
    nmos(sheet, "Mi0n", (-300, 1240), "p0b", "presel0", "vss", 0.5, 0.13, 1)
    gate("a1", "pr1", "sa", "presel0", "p0b", 300, 100)
    gate("a2", "pr2", "sa", "p0b", "presel0", 300, 350)
    gate("b2", "pr2", "sb", "presel0", "p0b", 300, 700)
    gate("b3", "pr3", "sb", "p0b", "presel0", 300, 950)
    gate("oa", "sa", "vin", "p1b", "presel1", 700, 230)
    gate("ob", "sb", "vin", "presel1", "p1b", 700, 830)
    sheet.note("transmission gates: presel0 picks within each pair, presel1 picks the pair (00 and 11 mid, 01 low, "
               "10 high)", (260, -200), width=40)

# Place the vpre amplifier, a gain of 3 from the selected tap
with sheet.shift(5200, 900):
    pmos(sheet, "Mvt", (150, 0), "vs", "pb", "vdd", 48, 1, 12, note="tail, about 45 uA")
    pmos(sheet, "Mva", (0, 160), "vo1", "vin", "vs", 40, 1, 10, note="PMOS pair 40 um by 1 um: inputs of 0.1 to 0.3 V")
    pmos(sheet, "Mvb", (300, 160), "vod", "vfb", "vs", 40, 1, 10, flip=1)
    nmos(sheet, "Mvn", (0, 340), "vo1", "vod", "vss", 8, 2, 2, note="mirror, L 2 um for gain")
    nmos(sheet, "Mvm", (300, 340), "vod", "vod", "vss", 8, 2, 2, flip=1)
    pmos(sheet, "Mvl", (-300, 0), "vpre", "pb", "vdd", 120, 1, 30, note="output load, about 115 uA")
    nmos(sheet, "Mvo", (-300, 340), "vpre", "vo1", "vss", 40, 1, 10, note="output stage, carries the filter current")
    resistor(sheet, "Rvz", (-120, 480), "vo1", "vz", 1, 4, note="zero of the Miller loop")
    capacitor(sheet, "Cvc", (-120, 620), "vz", "vpre", 30, note="Miller capacitor, 1.35 pF")
    resistor(sheet, "Rvf1", (-500, 400), "vpre", "vfb", 1, 76, note="feedback 20 k and 10 k, gain of 3")
    resistor(sheet, "Rvf0", (-500, 560), "vfb", "vss", 1, 38)
    nmos(sheet, "Mvd", (-500, 160), "vpre", "enb", "vss", 1, 0.13, 1, note="en low pulls vpre to vss")

# Add the wire loads
loads = [("Cw1", "enb", "1f"), ("Cw2", "nb", "1f"), ("Cw3", "pb", "1f"), ("Cw4", "ns", "1f"), ("Cw5", "st", "1f"),
         ("Cw7", "bg", "1f"), ("Cw8", "qa", "1f"), ("Cw9", "qb", "1f"), ("Cw10", "rb0", "1f"), ("Cw11", "nr", "1f"),
         ("Cw12", "at", "1f"), ("Cw13", "aa", "1f"), ("Cw14", "st2", "1f"), ("Cw15", "o1", "1f"),
         ("Cw16", "en", "20f"), ("Cw17", "iref_cp", "20f"), ("Cw18", "vtail", "20f"), ("Cw19", "ibuf", "20f"),
         ("Cw20", "idiv", "20f"), ("Cw30", "presel1", "20f"), ("Cw31", "presel0", "20f"), ("Cw32", "vtemp", "20f"),
         ("Cw33", "vpre", "20f"), ("Cw60", "vth", "20f")]
inner = ["vtr", "pr1", "pr2", "pr3", "prb", "p0b", "p1b", "sa", "sb", "x3", "x4", "pbc", "xr", "nrc", "xv", "xt",
         "x1", "x2", "nbc", "xc", "vs", "vin", "vo1", "vod", "vz", "vfb"]
loads += [(f"Cw{34 + index}", net, "1f") for index, net in enumerate(inner)]
wire_loads(sheet, loads, (0, 2200), columns=10)
