# refbuf drawing

from analog import capacitor, nmos, pmos, resistor, wire_loads

STEP = 110

# Declare the ports and net styles
sheet.port("ref", "in", at=(-200, 240))
sheet.port("vth", "in", at=(-200, 280))
sheet.port("nbias", "in", at=(-200, 900))
sheet.port("en", "in", at=(-200, -200))
sheet.port("out", "out", at=(2700, 200))
sheet.port("copy", "out", at=(2700, 500))
sheet.port("vdd", "inout", at=(-200, -420))
sheet.port("vss", "inout", at=(-200, -380))
sheet.supply("vdd", "vss")
sheet.label("en", "enb", "nbias", "nbf", "a_p", "a_n", "s_p", "s_n", "det", "detb", "vth")

# Place the enable inverter
pmos(sheet, "MPe", (-100, -120), "enb", "en", "vdd", 1, 0.13, 1, note="enable inverter")
nmos(sheet, "MNe", (-100, 20), "enb", "en", "vss", 0.5, 0.13, 1)

# Place the tail reference filter and its enable switches
with sheet.shift(-100, 1100):
    resistor(sheet, "Rnb", (20, 0), "nbias", "nbr", 0.5, 20,
             note="10 k and 150 fF as in retime: the tails' switching does not reach divbuf's tails")
    nmos(sheet, "Mnp", (160, 180), "nbr", "en", "nbf", 1, 0.13, 1,
         note="pass switch: en low parts nbf from nbias, so pulling nbf down takes nothing from divbuf")
    nmos(sheet, "Mnd", (400, 180), "nbf", "enb", "vss", 0.5, 0.13, 1)
    capacitor(sheet, "Cnb", (0, 380), "nbf", "vss", 10)

# Place the comparator of ref against vth
with sheet.shift(100, 0):
    resistor(sheet, "Ra1", (20, 0), "vdd", "a_n", 1, 10, note="2.6 k loads and 160 uA, the master's 0.4 V swing")
    resistor(sheet, "Ra2", (180, 0), "vdd", "a_p", 1, 10)
    nmos(sheet, "Ma1", (0, 240), "a_n", "ref", "at", 32, 0.26, 4,
         note="32u by 0.26u pair: 0.13u devices need about 0.55 V of gate at 160 uA and left the tail "
              "at 0.09 V with vth at 0.6 V, so the longer, wider pair keeps the tail in saturation at ss and -40 C")
    nmos(sheet, "Ma2", (160, 240), "a_p", "vth", "at", 32, 0.26, 4)
    capacitor(sheet, "Cth", (-160, 420), "vth", "vss", 15,
              note="340 fF: vth comes through 50 k, and the pair's gate capacitance would kick it on each ref edge")
    nmos(sheet, "Mat", (80, 420), "at", "nbf", "vss", 6, 0.5, 1, note="6u by 0.5u tail as retime's latches")

# Place the latch held transparent, a copy of retime's slave
with sheet.shift(600, 0):
    sheet.note("copy of retime's slave latch: 2.6 k loads, 2u track and hold pairs, 4u clock pair on vdd and vss, "
               "6u by 0.5u tail", (0, -160), size=0.15, width=60)
    resistor(sheet, "Rs1", (20, 0), "vdd", "s_n", 1, 10)
    resistor(sheet, "Rs2", (180, 0), "vdd", "s_p", 1, 10)
    nmos(sheet, "Ms1", (0, 240), "s_n", "a_p", "sa", 2, 0.13, 1)
    nmos(sheet, "Ms2", (160, 240), "s_p", "a_n", "sa", 2, 0.13, 1)
    nmos(sheet, "Ms3", (320, 240), "s_n", "s_p", "sb", 2, 0.13, 1)
    nmos(sheet, "Ms4", (480, 240), "s_p", "s_n", "sb", 2, 0.13, 1)
    nmos(sheet, "Msc1", (80, 420), "sa", "vdd", "st", 4, 0.13, 1)
    nmos(sheet, "Msc2", (400, 420), "sb", "vss", "st", 4, 0.13, 1)
    nmos(sheet, "Mst", (240, 600), "st", "nbf", "vss", 6, 0.5, 1)

# Place the CML-to-CMOS stage, a copy of retime's
with sheet.shift(1400, 0):
    sheet.note("copy of retime's CML-to-CMOS stage: 6u pair, 12u PMOS mirror, 16u by 0.5u tail", (-20, -160),
               size=0.15, width=40)
    pmos(sheet, "Mcp1", (0, 0), "c_d", "c_d", "vdd", 12, 0.13, 1)
    pmos(sheet, "Mcp2", (160, 0), "c_o", "c_d", "vdd", 12, 0.13, 1)
    nmos(sheet, "Mc1", (0, 240), "c_d", "s_n", "ct", 6, 0.13, 1)
    nmos(sheet, "Mc2", (160, 240), "c_o", "s_p", "ct", 6, 0.13, 1)
    nmos(sheet, "Mct", (80, 420), "ct", "nbf", "vss", 16, 0.5, 1)
    pmos(sheet, "Mpk", (360, -160), "c_o", "detb", "vdd", 0.3, 0.13, 1,
         note="park: with no tail current c_o floats, so it is pulled to vdd and both outputs sit at vss")

# Place the two output inverters, as retime's
with sheet.shift(1900, 0):
    pmos(sheet, "MPo", (0, 0), "out", "c_o", "vdd", 6, 0.13, 1,
         note="out inverter 6u/0.5u as retime's div inverter: the PFD's ref pin and 20 fF alone")
    nmos(sheet, "MNo", (0, 240), "out", "c_o", "vss", 0.5, 0.13, 1)
    pmos(sheet, "MPc", (400, 0), "copy", "c_o", "vdd", 2, 0.13, 1, note="copy inverter 2u/1u as retime's: lockdet")
    nmos(sheet, "MNc", (400, 240), "copy", "c_o", "vss", 1, 0.13, 1)

# Place the tail detector that drives the park switch
with sheet.shift(1400, 900):
    pmos(sheet, "Mdp", (0, 0), "det", "vss", "vdd", 0.15, 4, 1, note="weak pull-up, about 1 uA")
    nmos(sheet, "Mdn", (0, 240), "det", "nbf", "vss", 1, 0.5, 1,
         note="pulls det low whenever nbf carries the tail bias; en low or nbias at 0 V lets it rise")
    pmos(sheet, "Mkp", (300, 0), "detb", "det", "vdd", 0.5, 0.13, 1, note="detector inverter")
    nmos(sheet, "Mkn", (300, 240), "detb", "det", "vss", 0.3, 0.13, 1)

# List the wire loads
ports = "ref vth nbias en out copy".split()
inner = "enb nbr nbf at a_p a_n sa sb st s_p s_n ct c_d c_o det detb".split()
loads = [(f"CW{index + 1}", net, "20f") for index, net in enumerate(ports)]
loads += [(f"CW{len(ports) + index + 1}", net, "1f") for index, net in enumerate(inner)]
wire_loads(sheet, loads, (0, 1500), columns=12,
           note="wire loads until drawn: 20 fF on each net that leaves the cell, 1 fF on each inner node")
