# capbank drawing

from analog import capacitor, nmos, pmos, resistor, wire_loads

ROW = 520
SIDES = (11.8, 16.69, 23.6, 33.38)


def bit(k, y):
    """Bit inverter, plate buffer, then the capacitor pair with its switch, pull-downs and plate bias."""
    switch = 20 * 2 ** k
    pull_down = max(1, 2 ** k)
    pmos(sheet, f"MIP{k}", (0, y), f"bandn{k}", f"band{k}", "vdd", 1, 0.13, 1)
    nmos(sheet, f"MIN{k}", (0, y + 140), f"bandn{k}", f"band{k}", "vss", 0.5, 0.13, 1)
    pmos(sheet, f"MBP{k}", (240, y), f"bandb{k}", f"bandn{k}", "vdd", 4, 0.13, 1)
    nmos(sheet, f"MBN{k}", (240, y + 140), f"bandb{k}", f"bandn{k}", "vss", 2, 0.13, 1)
    resistor(sheet, f"RA{k}", (460, y), f"a{k}", f"bandb{k}", 0.5, 9.5)
    resistor(sheet, f"RB{k}", (460, y + 200), f"b{k}", f"bandb{k}", 0.5, 9.5)
    capacitor(sheet, f"CA{k}", (700, y - 60), "lp", f"a{k}", SIDES[k])
    nmos(sheet, f"MS{k}", (700, y + 100), f"a{k}", f"bandn{k}", f"b{k}", switch, 0.13, switch // 2)
    capacitor(sheet, f"CB{k}", (700, y + 260), "ln", f"b{k}", SIDES[k], rot=2)
    nmos(sheet, f"MDA{k}", (940, y + 20), f"a{k}", f"bandn{k}", "vss", f"{pull_down:.1f}", 0.13, 2 if k == 3 else 1)
    nmos(sheet, f"MDB{k}", (940, y + 200), f"b{k}", f"bandn{k}", "vss", f"{pull_down:.1f}", 0.13, 2 if k == 3 else 1)
    sheet.note(f"band{k}: pair {SIDES[k]} um a side ({2 ** k} x the least unit), switch {switch} um", (560, y - 200),
               width=44)


# Declare the ports and net styles
sheet.port("lp", "inout", at=(1200, -300))
sheet.port("ln", "inout", at=(1200, -260))
sheet.port("band3", "in", at=(-300, 3 * ROW))
sheet.port("band2", "in", at=(-300, 2 * ROW))
sheet.port("band1", "in", at=(-300, ROW))
sheet.port("band0", "in", at=(-300, 0))
sheet.port("vdd", "inout", at=(-300, -300))
sheet.port("vss", "inout", at=(-300, -260))
sheet.supply("vdd", "vss")
sheet.label("lp", "ln")

# Draw the four bits, band0 at the top
for k in range(4):
    bit(k, k * ROW)

# State the size reasons shared by every bit
sheet.note("bit inverter drives the switch gate; buffer drives the plate bias so the bit source carries no plate "
           "current", (-40, -200), width=40)
sheet.note("5 k holds switched-out plates at vdd with little loss; pull-downs (1/20 of the switch) switch a pair in "
           "within 5 ns; the switch is wide so its loss stays a small part of the tank loss", (1080, 0), width=34)

# Add the wire loads
loads = [("CW1", "lp", "100f"), ("CW2", "ln", "100f"), ("CW3", "band3", "20f"), ("CW4", "band2", "20f"),
         ("CW5", "band1", "20f"), ("CW6", "band0", "20f"), ("CW7", "vdd", "20f")]
loads += [(f"CW{8 + 3 * k + i}", net, "1f") for k in range(4) for i, net in enumerate((f"a{k}", f"b{k}", f"bandn{k}"))]
loads += [(f"CW{20 + k}", f"bandb{k}", "1f") for k in range(4)]
wire_loads(sheet, loads, (0, 4 * ROW + 200))
