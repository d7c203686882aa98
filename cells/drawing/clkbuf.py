# clkbuf drawing

from analog import capacitor, nmos, pmos, resistor, wire_loads

# Declare the ports and net styles
sheet.port("inp", "inout", at=(560, -100))
sheet.port("inn", "inout", at=(560, 340))
sheet.port("out", "inout", at=(3300, 160))
sheet.port("ibuf", "inout", at=(-600, 100))
sheet.port("en", "inout", at=(-600, -100))
sheet.port("vdd", "inout", at=(-600, -420))
sheet.port("vss", "inout", at=(-600, -380))
sheet.supply("vdd", "vss")
sheet.label("en", "enb", "nb", "o2n", "ibuf", "cmb", "qb", "pb")

# Place the enable inverter
pmos(sheet, "M2", (-400, 0), "enb", "en", "vdd", 1, 0.13, 1, note="enable inverter")
nmos(sheet, "M1", (-400, 140), "enb", "en", "vss", 0.5, 0.13, 1)

# Place the tail reference
pmos(sheet, "M3", (0, 0), "ibuf", "ibuf", "vdd", 4, 0.5, 2, note="diode for the 50 uA sink", note_at=(-60, 70))
pmos(sheet, "M4", (200, 0), "pm", "ibuf", "vdd", 4, 0.5, 2, note="50 uA to the tail reference")
pmos(sheet, "M5", (200, 140), "nb", "enb", "pm", 2, 0.13, 1, note="enable switch")
nmos(sheet, "M6", (200, 320), "nb", "nb", "vss", 2, 0.5, 1, note="tail reference", note_at=(-170, 10))
nmos(sheet, "M7", (360, 320), "nb", "enb", "vss", 0.5, 0.13, 1, note="tails off while disabled")

# Place the input bias
pmos(sheet, "M8", (0, 560), "pc", "ibuf", "vdd", 2, 0.5, 1, note="25 uA")
pmos(sheet, "M9", (0, 700), "cmb", "enb", "pc", 2, 0.13, 1, note="enable switch")
resistor(sheet, "R1", (20, 860), "cmb", "cmr", 0.5, 23, note="25 uA x 12 k lifts the pair gates to about 0.8 V",
         note_at=(-200, -30))
nmos(sheet, "M10", (0, 1040), "cmr", "cmr", "vss", 1, 0.5, 1)
nmos(sheet, "M11", (160, 1040), "cmr", "enb", "vss", 0.5, 0.13, 1, note="pair gates low while disabled")

# Place the input coupling
capacitor(sheet, "C1", (700, 0), "inp", "gp", 7, note="in series with the pair gate, keeps the tank load under 15 fF")
capacitor(sheet, "C2", (700, 400), "inn", "gn", 7)
resistor(sheet, "R2", (860, 160), "gp", "cmb", 0.5, 20, note="10 k: corner far below 2 GHz", note_at=(20, 80))
resistor(sheet, "R3", (860, 560), "gn", "cmb", 0.5, 20)

# Place the first CML stage
resistor(sheet, "R4", (1120, 0), "vdd", "o1n", 1, 4.9, note="1.3 k", note_at=(-70, -40))
resistor(sheet, "R5", (1280, 0), "vdd", "o1p", 1, 4.9)
nmos(sheet, "M12", (1100, 240), "o1n", "gp", "s1", 6, 0.13, 2, note="stage 1 pair", note_at=(-110, 50))
nmos(sheet, "M13", (1260, 240), "o1p", "gn", "s1", 6, 0.13, 2)
nmos(sheet, "M14", (1180, 420), "s1", "nb", "vss", 18, 0.5, 4, note="0.45 mA tail")

# Place the second CML stage
resistor(sheet, "R6", (1540, 0), "vdd", "o2n", 2, 6.5, note="870 ohm", note_at=(-80, -40))
resistor(sheet, "R7", (1700, 0), "vdd", "o2p", 2, 6.5)
nmos(sheet, "M15", (1520, 240), "o2n", "o1p", "s2", 16, 0.13, 4, note="stage 2 pair", note_at=(-110, 50))
nmos(sheet, "M16", (1680, 240), "o2p", "o1n", "s2", 16, 0.13, 4)
nmos(sheet, "M17", (1600, 420), "s2", "nb", "vss", 48, 0.5, 8, note="1.2 mA tail")

# Place the pre-driver and the final inverter
capacitor(sheet, "C4", (2020, 0), "o2p", "fip", 12, note="separate coupling for each pre-driver gate")
capacitor(sheet, "C3", (2020, 300), "o2p", "fin", 12)
resistor(sheet, "R9", (2180, 120), "fip", "pb", 0.5, 20)
resistor(sheet, "R8", (2180, 380), "fin", "qb", 0.5, 20)
pmos(sheet, "M19", (2660, 0), "mid", "fip", "vdd", 18, 0.13, 4,
     note="gate drive from ground and from vdd, so the slew current does not follow the supply")
nmos(sheet, "M18", (2660, 300), "mid", "fin", "vss", 9, 0.13, 2)
pmos(sheet, "M23", (3020, 0), "out", "mid", "vdd", 32, 0.13, 16, note="final inverter sized for 150 fF at the slow corner")
nmos(sheet, "M22", (3020, 300), "out", "mid", "vss", 16, 0.13, 8)

# Place the pre-driver gate biases
pmos(sheet, "M24", (2020, 620), "pq", "ibuf", "vdd", 2, 0.5, 1, note="25 uA")
pmos(sheet, "M25", (2020, 760), "qb", "enb", "pq", 2, 0.13, 1, note="enable switch")
nmos(sheet, "M26", (2020, 920), "qb", "qb", "vss", 0.8, 0.13, 1, note="pre-driver NMOS gate bias", note_at=(-200, 60))
nmos(sheet, "M27", (2180, 920), "qb", "enb", "vss", 0.5, 0.13, 1, note="pre-driver NMOS off while disabled")
pmos(sheet, "M28", (2660, 620), "pb", "pb", "vdd", 1.15, 0.13, 1,
     note="pre-driver PMOS gate bias, sets the duty cycle")
nmos(sheet, "M29", (2660, 920), "pb", "nb", "vss", 1, 0.5, 1, note="25 uA")

# List the wire loads
inner = "gp gn o1n o1p o2n o2p mid nb cmb cmr pm pc pq qb pb enb fin fip s1 s2".split()
loads = [(f"C{10 + index}", net, "2f") for index, net in enumerate(inner)]
loads += [(f"C{40 + index}", net, "20f") for index, net in enumerate("inp inn out ibuf en".split())]
wire_loads(sheet, loads, (0, 1400), columns=10,
           note="wire loads until drawn: 2 fF on each inner node, 20 fF on each net that leaves the cell")
