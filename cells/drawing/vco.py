# vco drawing

from analog import capacitor, nmos, pmos, resistor, varactor, wire_loads

SEGMENTS = ((65, 32, "vss"), (45, 22, "t1"), (38, 19, "t2"), (38, 19, "t3"))
SEGMENT_PITCH = 300
RIGHT = 1300


def segment(k, x):
    """One gain segment: coupling capacitor, varactor and bias resistor on each tank node."""
    width, fingers, tap = SEGMENTS[k]
    for side, tank, y in (("A", "lp", 0), ("B", "ln", 480)):
        capacitor(sheet, f"CV{side}{k}", (x, y), tank, f"s{side}{k}", 32)
        varactor(sheet, f"MV{side}{k}", (x + 20, y + 130), f"s{side}{k}", "vctrl", width, 0.5, fingers, flip=1)
        resistor(sheet, f"RV{side}{k}", (x + 120, y + 190), f"s{side}{k}", tap, 1, 7.5)
    sheet.note(f"segment {k}: {width} um varactor, offset from {tap}", (x - 20, -150), width=26)


# Declare the ports and net styles
sheet.port("lp", "inout", at=(900, -420))
sheet.port("ln", "inout", at=(900, -380))
sheet.port("vctrl", "in", at=(RIGHT - 200, 300))
sheet.port("vtail", "inout", at=(-460, 380))
sheet.port("vtemp", "in", at=(RIGHT + 4 * SEGMENT_PITCH - 100, 300))
sheet.port("en", "in", at=(-460, -200))
sheet.port("vdd", "inout", at=(-460, -420))
sheet.port("vss", "inout", at=(-460, -380))
sheet.supply("vdd", "vss")
sheet.label("lp", "ln", "vctrl", "vtail", "vg", "gc", "en")

# Place the reference and its enable switches
pmos(sheet, "MD", (0, 0), "x", "vg", "vdd", 280, 0.5, 70, note="reference, L 0.5 um for output resistance")
pmos(sheet, "MDC", (0, 140), "vg", "vtail", "x", 280, 0.13, 70, note="reference cascode, density of MTC")
resistor(sheet, "RC", (20, 290), "vg", "vtail", 1, 3.5, note="about 0.9 k: I R sets the drain voltage of MD and MT")
pmos(sheet, "MEN", (-240, 0), "vg", "en", "vdd", 4, 0.13, 1)
pmos(sheet, "MENC", (-240, 200), "vtail", "en", "vdd", 4, 0.13, 1)
pmos(sheet, "MENG", (-240, 400), "vcg", "en", "vdd", 2, 0.13, 1)
sheet.note("en low pulls vg, vtail and vcg to vdd: the tail, ladder and gc feeds turn off", (-400, 520), width=26)

# Place the tail and its regulated cascode
pmos(sheet, "MT", (400, 0), "pc", "vg", "vdd", 6440, 0.5, 1610, note="tail, 23 x MD, about 4.7 mA")
pmos(sheet, "MTC", (400, 140), "ptop", "vcg", "pc", 6440, 0.13, 1610,
     note="tail cascode, its gate regulated so that pc follows x")
pmos(sheet, "MR2", (200, 300), "vcg", "vtail", "x", 40, 2, 10, flip=1)
pmos(sheet, "MR1", (400, 300), "d1", "vtail", "pc", 40, 2, 10)
nmos(sheet, "MN4", (200, 480), "vcg", "d1", "vss", 6, 4, 2, flip=1)
nmos(sheet, "MN3", (400, 480), "d1", "d1", "vss", 6, 4, 2)
nmos(sheet, "MCL", (200, 640), "vdd", "gc", "vcg", 4, 0.13, 1, note="holds vcg near 0.45 V while the oscillator starts")
sheet.note("regulator: MR1 and MR2 (L 2 um) compare pc with x, MN3 and MN4 (L 4 um) mirror", (160, 800), width=30)

# Place the cross-coupled pairs and the fixed tank capacitor
pmos(sheet, "MP1", (700, 260), "lp", "ln", "ptop", 480, 0.13, 240, body="ptop")
pmos(sheet, "MP2", (1000, 260), "ln", "lp", "ptop", 480, 0.13, 240, body="ptop", flip=1)
capacitor(sheet, "CF", (850, 400), "lp", "ln", 46.4, rot=1, note="fixed tank capacitance, sets the band centre")
nmos(sheet, "MN1", (700, 540), "lp", "ln", "vss", 240, 0.13, 120)
nmos(sheet, "MN2", (1000, 540), "ln", "lp", "vss", 240, 0.13, 120, flip=1)
sheet.note("pairs: NMOS 240 um and PMOS 480 um (body on ptop), wide for headroom at 1.14 V", (700, 700), width=36)

# Draw the gain segments on the right
for k in range(4):
    segment(k, RIGHT + k * SEGMENT_PITCH)
sheet.note("coupling 32 um (about 5 x the varactor); 2 k bias settles in 4 ns; varactor widths set each segment's "
           "share of Kvco", (RIGHT - 20, 850), width=60)

# Draw the compensation varactors on vtemp
x = RIGHT + 4 * SEGMENT_PITCH
for side, tank, y in (("A", "lp", 0), ("B", "ln", 480)):
    capacitor(sheet, f"CC{side}", (x, y), tank, f"c{side}", 32)
    varactor(sheet, f"MC{side}", (x + 20, y + 130), "vtemp", f"c{side}", 50, 0.5, 25)
    resistor(sheet, f"RT{side}", (x - 100, y + 190), f"c{side}", "gc", 1, 7.5)
sheet.note("compensation pair: C falls as vtemp rises and gc falls, cancelling the band drift", (x - 20, -150),
           width=26)

# Place the offset ladder and its feed
with sheet.shift(0, 1100):
    pmos(sheet, "ML", (0, 0), "y", "vg", "vdd", 192, 0.5, 48, note="offset ladder feed, about 150 uA")
    pmos(sheet, "MLC", (0, 140), "t3", "vtail", "y", 192, 0.13, 48)
    resistor(sheet, "RL3", (20, 290), "t3", "t2", 1, 4.9, note="1.2 k steps: taps near 0.18, 0.36, 0.54 V")
    resistor(sheet, "RL2", (20, 420), "t2", "t1", 1, 4.9)
    resistor(sheet, "RL1", (20, 550), "t1", "vss", 1, 4.9)
    capacitor(sheet, "CT3", (200, 290), "t3", "vss", 30)
    capacitor(sheet, "CT2", (320, 420), "t2", "vss", 30)
    capacitor(sheet, "CT1", (440, 550), "t1", "vss", 30)
    sheet.note("tap bypass", (420, 280), width=12)

# Place the gate bias of the compensation varactors
with sheet.shift(700, 1100):
    pmos(sheet, "MG", (0, 0), "gz", "vg", "vdd", 51.2, 0.5, 13, note="feed of gc, about 45 uA")
    pmos(sheet, "MGC", (0, 140), "gc", "vtail", "gz", 51.2, 0.13, 13)
    nmos(sheet, "MG1", (0, 320), "gc", "gc", "gm", 8, 1, 2,
         note="two diodes: gc follows the threshold and falls with temperature")
    nmos(sheet, "MG2", (0, 460), "gm", "gm", "vss", 8, 1, 2)
    capacitor(sheet, "CG", (200, 320), "gc", "vss", 40, note="gc bypass")

# Add the wire loads
loads = [("CW1", "lp", "100f"), ("CW2", "ln", "100f"), ("CW3", "vctrl", "20f"), ("CW4", "vtail", "20f"),
         ("CW5", "vtemp", "20f"), ("CW6", "en", "20f"), ("CW7", "vdd", "20f")]
inner = ["x", "vg", "pc", "ptop", "vcg", "d1", "y", "t1", "t2", "t3", "gz", "gc", "gm"]
inner += [f"s{side}{k}" for k in range(4) for side in "AB"] + ["cA", "cB"]
loads += [(f"CW{8 + index}", net, "1f") for index, net in enumerate(inner)]
wire_loads(sheet, loads, (1300, 1250))
