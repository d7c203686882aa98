# pcounter drawing

pmos = "sg13g2_pr/sg13_lv_pmos.sym"
nmos = "sg13g2_pr/sg13_lv_nmos.sym"
cap = "sg13g2_pr/cap_cpara.sym"

ROW = 760


def p(name, at, drain, gate, source, width, note=None):
    sheet.device(name, pmos, at, f"D={drain} G={gate} S={source} B=vdd",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X", note=note)


def n(name, at, drain, gate, source, width, note=None):
    sheet.device(name, nmos, at, f"D={drain} G={gate} S={source} B=vss",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", note=note)


def latch_stages(flop, x, inverter, inverter_note):
    """Stages 2 and 3 of a TSPC flip-flop and its output inverter, from stage 1's n1 at column x."""
    out_b, out = inverter

    # stage 2
    p(f"MP{flop}_3", (x, 110), f"{flop}_n2", "clki", "vdd", "0.8u")
    n(f"MN{flop}_2", (x, 340), f"{flop}_n2", f"{flop}_n1", f"{flop}_b", "1u")
    n(f"MN{flop}_3", (x, 450), f"{flop}_b", "clki", "vss", "1u")
    sheet.note("precharge 0.8u: n2 is high well within half a clock", (x - 20, -40), width=24)
    sheet.note("evaluate 1u: n2 falls before stage 3 samples it", (x - 20, 560), width=24)

    # stage 3
    p(f"MP{flop}_4", (x + 190, 110), out_b, f"{flop}_n2", "vdd", "1.2u")
    n(f"MN{flop}_4", (x + 190, 340), out_b, "clki", f"{flop}_c", "0.6u")
    n(f"MN{flop}_5", (x + 190, 450), f"{flop}_c", f"{flop}_n2", "vss", "0.6u")
    sheet.note("stage 3 pull-up 1.2u, matched to the 0.6u NMOS stack", (x + 170, -40), width=24)
    sheet.note("stage 3 pull-down 0.6u, weaker than stage 2 so qb dips little at the edge",
               (x + 170, 560), width=24)

    # output inverter
    p(f"MP{flop}", (x + 380, 200), out, out_b, "vdd", inverter_note[0])
    n(f"MN{flop}", (x + 380, 340), out, out_b, "vss", inverter_note[1])
    sheet.note(inverter_note[2], (x + 360, 560), width=24)


def counter_bit(bit, decrement, inverter_note):
    """Flip-flop of one bit: stage 1 loads p when tc is high, else takes the decremented value."""
    flop = f"c{bit}"

    # stage 1, the load mux
    p(f"MP{flop}_00", (0, 0), f"{flop}_p0", "tc", "vdd", "1.2u")
    p(f"MP{flop}_01", (150, 0), f"{flop}_p0", f"p{bit}", "vdd", "1.2u")
    p(f"MP{flop}_10", (0, 110), f"{flop}_p1", "tcb", f"{flop}_p0", "1.2u")
    p(f"MP{flop}_11", (150, 110), f"{flop}_p1", decrement, f"{flop}_p0", "1.2u")
    p(f"MP{flop}_ck", (0, 230), f"{flop}_n1", "clki", f"{flop}_p1", "1.2u")
    n(f"MN{flop}_00", (0, 340), f"{flop}_n1", "tc", f"{flop}_n00", "0.6u")
    n(f"MN{flop}_01", (0, 450), f"{flop}_n00", f"p{bit}", "vss", "0.6u")
    n(f"MN{flop}_10", (150, 340), f"{flop}_n1", "tcb", f"{flop}_n10", "0.6u")
    n(f"MN{flop}_11", (150, 450), f"{flop}_n10", decrement, "vss", "0.6u")
    sheet.note("stage 1 logic 1.2u: 3 PMOS in series with the clock", (-20, -130), width=30)
    sheet.note("stage 1 clock, as wide as the logic above it", (90, 215), width=16)
    sheet.note("stage 1 logic 0.6u: stack of 2", (-20, 560), width=40)

    latch_stages(flop, 400, (f"cb{bit}", flop), inverter_note)


def and_or_invert(gate, output, first, second, x):
    """output = not (a1 b1 + a2 b2), drawn as two PMOS pairs over two NMOS stacks."""
    (a1, b1), (a2, b2) = first, second
    p(f"MP{gate}_00", (x, 110), f"{gate}_p0", a1, "vdd", "1.2u")
    p(f"MP{gate}_01", (x + 150, 110), f"{gate}_p0", b1, "vdd", "1.2u")
    p(f"MP{gate}_10", (x, 220), output, a2, f"{gate}_p0", "1.2u")
    p(f"MP{gate}_11", (x + 150, 220), output, b2, f"{gate}_p0", "1.2u")
    n(f"MN{gate}_00", (x, 340), output, a1, f"{gate}_n00", "0.6u")
    n(f"MN{gate}_01", (x, 450), f"{gate}_n00", b1, "vss", "0.6u")
    n(f"MN{gate}_10", (x + 150, 340), output, a2, f"{gate}_n10", "0.6u")
    n(f"MN{gate}_11", (x + 150, 450), f"{gate}_n10", b2, "vss", "0.6u")
    sheet.note("pull-up 1.2u: stack of 2", (x - 20, -40), width=30)
    sheet.note("pull-down 0.6u: stack of 2", (x - 20, 560), width=30)


def nor_inverter(gate, a, b, x):
    """z = nor(a, b) and o = or(a, b), the carry chain of the decrement."""
    p(f"MPz{gate}_00", (x, 110), f"z{gate}_p0", a, "vdd", "1.2u")
    p(f"MPz{gate}_10", (x, 220), f"z{gate}", b, f"z{gate}_p0", "1.2u")
    n(f"MNz{gate}_00", (x, 340), f"z{gate}", a, "vss", "0.3u")
    n(f"MNz{gate}_10", (x + 150, 340), f"z{gate}", b, "vss", "0.3u")
    p(f"MPo{gate}", (x + 330, 200), f"o{gate}", f"z{gate}", "vdd", "0.6u")
    n(f"MNo{gate}", (x + 330, 340), f"o{gate}", f"z{gate}", "vss", "0.3u")
    sheet.note("pull-up 1.2u: stack of 2", (x - 20, -40), width=30)
    sheet.note("pull-down 0.3u: stack of 1", (x - 20, 430), width=14)
    sheet.note("inverter 0.3u/0.6u, PMOS twice NMOS for equal edges", (x + 310, 430), width=24)


# ports
sheet.port("clk", "in", at=(-480, 0))
sheet.port("p3", "in", at=(-200, 3 * ROW + 450))
sheet.port("p2", "in", at=(-200, 2 * ROW + 450))
sheet.port("p1", "in", at=(-200, ROW + 450))
sheet.port("p0", "in", at=(-200, 450))
sheet.port("out", "out", at=(1560, 4 * ROW + 490))
sheet.port("vdd", "inout", at=(-480, -240))
sheet.port("vss", "inout", at=(-480, -200))
sheet.supply("vdd", "vss")
sheet.label("clki", "tc", "tcb")

# clock inverter
with sheet.shift(-320, 0):
    p("MPck", (0, 0), "clki", "clk", "vdd", "2u")
    n("MNck", (0, 110), "clki", "clk", "vss", "1u")
    sheet.note("one inverter: flip-flops take the falling edge of clk, 3 input periods before the prescaler samples mc",
               (-60, 200), width=26)

# counter bits, with the decrement logic of each bit beside it
sheet.note("TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge small; stage 1 is the load mux",
           (-20, -150), width=60)
with sheet.shift(0, 0):
    counter_bit(0, "cb0", ("0.6u", "0.3u", "minimum: 3 gate loads"))
with sheet.shift(0, ROW):
    inverter = ("0.6u", "0.3u", "inverter 0.3u/0.6u, PMOS twice NMOS for equal edges")
    counter_bit(1, "dec1", inverter)
    and_or_invert("x1", "dec1", ("c1", "cb0"), ("cb1", "c0"), 1080)
    sheet.note("XNOR as AOI22: stacks doubled", (1060, -20), width=30)
    nor_inverter("01", "c0", "c1", 1420)
with sheet.shift(0, 2 * ROW):
    counter_bit(2, "dec2", inverter)
    and_or_invert("x2", "dec2", ("c2", "z01"), ("cb2", "o01"), 1080)
    nor_inverter("012", "o01", "c2", 1420)
with sheet.shift(0, 3 * ROW):
    counter_bit(3, "dec3", inverter)
    and_or_invert("x3", "dec3", ("c3", "z012"), ("cb3", "o012"), 1080)

# terminal count flip-flop
with sheet.shift(0, 4 * ROW + 150):
    for index, (gate, x) in enumerate(zip(("cb0", "c1", "cb2", "cb3"), (0, 150, 300, 450))):
        p(f"MPtc_0{index}", (x - 150, -110), "tc_p0", gate, "vdd", "0.6u")
    p("MPtc_ck", (-150, 0), "tc_n1", "clki", "tc_p0", "0.6u")
    sources = ["tc_n00", "tc_n01", "tc_n02", "vss"]
    drains = ["tc_n1"] + sources[:3]
    for index, gate in enumerate(("cb0", "c1", "cb2", "cb3")):
        n(f"MNtc_0{index}", (-150, 120 + 110 * index), drains[index], gate, sources[index], "1.2u")
    sheet.note("stage 1 logic 0.6u: 2 PMOS in series with the clock", (-170, -200), width=60)
    sheet.note("stage 1 clock, as wide as the logic above it", (-90, -20), width=20)
    sheet.note("stage 1 is a NAND4: 4 stacked NMOS doubled", (-20, 160), width=22)
    sheet.note("stage 1 logic 1.2u: stack of 4", (-20, 400), width=22)
    latch_stages("tc", 400, ("tcb", "tc"), ("1u", "0.5u", "drives 4 mux inputs"))
    p("MPout", (1300, 200), "out", "tcb", "vdd", "2u")
    n("MNout", (1300, 340), "out", "tcb", "vss", "1u")
    sheet.note("drives scounter, retime and wire", (1280, 430), width=20)

# wire loads
loads = ("clk p3 p2 p1 p0 out c0 c0_b c0_c c0_n00 c0_n1 c0_n10 c0_n2 c0_p0 c0_p1 c1 c1_b c1_c c1_n00 c1_n1 "
         "c1_n10 c1_n2 c1_p0 c1_p1 c2 c2_b c2_c c2_n00 c2_n1 c2_n10 c2_n2 c2_p0 c2_p1 c3 c3_b c3_c c3_n00 "
         "c3_n1 c3_n10 c3_n2 c3_p0 c3_p1 cb0 cb1 cb2 cb3 clki dec1 dec2 dec3 o01 o012 tc tc_b tc_c tc_n00 "
         "tc_n01 tc_n02 tc_n1 tc_n2 tc_p0 tcb x1_n00 x1_n10 x1_p0 x2_n00 x2_n10 x2_p0 x3_n00 x3_n10 x3_p0 "
         "z01 z012 z012_p0 z01_p0").split()
with sheet.shift(-300, 5 * ROW + 300):
    sheet.note("Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node", (0, -80), size=0.2,
               width=100)
    for index, net in enumerate(loads):
        row, column = divmod(index, 16)
        load = "20f" if index < 6 else "1f"
        sheet.device(f"C{index + 1}", cap, (column * 120, row * 200), f"c0={net} c1=vss",
                     f"model=cparasitic C={load} spiceprefix=X")
