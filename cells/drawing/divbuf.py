# divbuf drawing

from analog import capacitor, nmos, pmos, resistor, wire_loads

# Declare the ports and net styles
sheet.port("inp", "inout", at=(1100, -420))
sheet.port("inn", "inout", at=(1100, -380))
sheet.port("out", "inout", at=(3300, 400))
sheet.port("ckp", "out", at=(3300, 900))
sheet.port("ckn", "out", at=(3300, 940))
sheet.port("nbias", "out", at=(-500, 400))
sheet.port("idiv", "inout", at=(-500, 100))
sheet.port("en", "inout", at=(-500, -200))
sheet.port("vdd", "inout", at=(-500, -420))
sheet.port("vss", "inout", at=(-500, -380))
sheet.supply("vdd", "vss")
sheet.label("en", "enb", "nbias", "o2p", "o2n", "idiv", "cmb", "qb", "pb", "inp", "inn")

# Place the enable inverter
pmos(sheet, "M2", (-300, 0), "enb", "en", "vdd", 1, 0.13, 1, note="enable inverter")
nmos(sheet, "M1", (-300, 140), "enb", "en", "vss", 0.5, 0.13, 1)

# Place the tail reference
pmos(sheet, "M3", (0, 0), "idiv", "idiv", "vdd", 4, 0.5, 2, note="diode for the 50 uA sink")
pmos(sheet, "M4", (160, 0), "pm", "idiv", "vdd", 4, 0.5, 2, note="50 uA to the tail reference")
pmos(sheet, "M5", (160, 140), "nbias", "enb", "pm", 2, 0.13, 1, note="enable switch")
nmos(sheet, "M6", (160, 320), "nbias", "nbias", "vss", 2, 0.5, 1, note="tail reference, also brought out for retime's tails")
nmos(sheet, "M7", (320, 320), "nbias", "enb", "vss", 0.5, 0.13, 1)

# Place the input bias
pmos(sheet, "M8", (0, 560), "pc", "idiv", "vdd", 2, 0.5, 1, note="25 uA")
pmos(sheet, "M9", (0, 700), "cmb", "enb", "pc", 2, 0.13, 1)
resistor(sheet, "R1", (20, 860), "cmb", "cmr", 0.5, 23, note="25 uA x 12 k lifts the pair gates to about 0.8 V")
nmos(sheet, "M10", (0, 1040), "cmr", "cmr", "vss", 1, 0.5, 1)
nmos(sheet, "M11", (160, 1040), "cmr", "enb", "vss", 0.5, 0.13, 1)

# Place the input coupling
capacitor(sheet, "C1", (600, 0), "inp", "gp", 8, note="in series with the pair gate, keeps the tank load under 15 fF")
capacitor(sheet, "C2", (600, 400), "inn", "gn", 8)
resistor(sheet, "R2", (760, 160), "gp", "cmb", 0.5, 20, note="10 k: corner far below 2 GHz")
resistor(sheet, "R3", (760, 560), "gn", "cmb", 0.5, 20)

# Place the first CML stage
resistor(sheet, "R4", (1020, 0), "vdd", "o1n", 1, 5.8, note="1.5 k")
resistor(sheet, "R5", (1180, 0), "vdd", "o1p", 1, 5.8)
nmos(sheet, "M12", (1000, 240), "o1n", "gp", "s1", 6, 0.13, 2, note="stage 1 pair")
nmos(sheet, "M13", (1160, 240), "o1p", "gn", "s1", 6, 0.13, 2)
nmos(sheet, "M14", (1080, 420), "s1", "nbias", "vss", 11, 0.5, 4, note="0.28 mA tail")

# Place the second CML stage
resistor(sheet, "R6", (1420, 0), "vdd", "o2n", 2, 7.5, note="1 k")
resistor(sheet, "R7", (1580, 0), "vdd", "o2p", 2, 7.5)
nmos(sheet, "M15", (1400, 240), "o2n", "o1p", "s2", 8, 0.13, 4, note="stage 2 pair")
nmos(sheet, "M16", (1560, 240), "o2p", "o1n", "s2", 8, 0.13, 4)
nmos(sheet, "M17", (1480, 420), "s2", "nbias", "vss", 18, 0.5, 4, note="0.45 mA tail")

# Place the clock stage for retime
resistor(sheet, "R10", (2720, 760), "vdd", "ckn", 1, 3.9, note="1 k")
resistor(sheet, "R11", (2880, 760), "vdd", "ckp", 1, 3.9)
nmos(sheet, "M30", (2700, 1000), "ckn", "o2p", "s3", 8, 0.13, 2,
     note="third stage: keeps retime's clock wire off the pre-driver's input and sets the sampling crossing")
nmos(sheet, "M31", (2860, 1000), "ckp", "o2n", "s3", 8, 0.13, 2)
nmos(sheet, "M32", (2780, 1180), "s3", "nbias", "vss", 18, 0.5, 4, note="0.45 mA tail")

# Place the pre-driver gate biases
pmos(sheet, "M24", (1900, 560), "pq", "idiv", "vdd", 2, 0.5, 1, note="25 uA")
pmos(sheet, "M25", (1900, 700), "qb", "enb", "pq", 2, 0.13, 1)
nmos(sheet, "M26", (1900, 860), "qb", "qb", "vss", 0.4, 0.13, 1, note="pre-driver NMOS gate bias")
nmos(sheet, "M27", (2060, 860), "qb", "enb", "vss", 0.5, 0.13, 1)
pmos(sheet, "M28", (2300, 560), "pb", "pb", "vdd", 0.6, 0.13, 1,
     note="pre-driver PMOS gate bias, sets the duty cycle")
nmos(sheet, "M29", (2300, 860), "pb", "nbias", "vss", 1, 0.5, 1, note="25 uA")

# Place the pre-driver and the final inverter
capacitor(sheet, "C4", (1900, 0), "o2p", "fip", 7, note="separate coupling for each pre-driver gate")
capacitor(sheet, "C3", (1900, 300), "o2p", "fin", 7)
resistor(sheet, "R9", (2060, 120), "fip", "pb", 0.5, 20)
resistor(sheet, "R8", (2060, 380), "fin", "qb", 0.5, 20)
pmos(sheet, "M19", (2500, 0), "mid", "fip", "vdd", 8, 0.13, 4,
     note="gate drive from ground and from vdd, so the slew current does not follow the supply")
nmos(sheet, "M18", (2500, 300), "mid", "fin", "vss", 4, 0.13, 2)
pmos(sheet, "M23", (2800, 0), "out", "mid", "vdd", 12, 0.13, 6, note="final inverter for the counter input")
nmos(sheet, "M22", (2800, 300), "out", "mid", "vss", 6, 0.13, 3)

# List the wire loads
inner = "gp gn o1n o1p o2n o2p mid nbias cmb cmr pm pc pq qb pb enb fin fip s1 s2 s3".split()
loads = [(f"C{10 + index}", net, "2f") for index, net in enumerate(inner) if net != "nbias"]
loads += [(f"C{40 + index}", net, "20f") for index, net in enumerate("inp inn out idiv en ckp ckn nbias".split())]
wire_loads(sheet, loads, (0, 1400), columns=10,
           note="wire loads until drawn: 2 fF on each inner node, 20 fF on each net that leaves the cell")
