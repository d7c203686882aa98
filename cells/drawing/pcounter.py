# pcounter drawing

from tspc import PITCH, STEP, flip_flop, inverter, nmos, pmos, wire_loads

ROW = 780
MUX_NOTES = ("stage 1 logic 1.2u: 3 PMOS in series with the clock", "stage 1 clock, as wide as the logic above it",
             "stage 1 logic 0.6u: stack of 2")
BIT_INVERTER = "inverter 0.3u/0.6u, PMOS twice NMOS for equal edges"
SYNC_NOTES = ("stage 1 plain 1u: 2 PMOS in series", "stage 1 clock, as wide as the logic above it",
              "stage 1 plain 0.5u")


def counter_bit(bit, start, decrement, inverter_widths, inverter_note):
    """Stage 1 loads the start value when tc is high and takes the decremented value otherwise."""
    flop = f"c{bit}"
    at = flip_flop(sheet, flop, [("tc", start), ("tcb", decrement)], ("1.2u", "0.6u"), MUX_NOTES, f"cb{bit}")
    inverter(sheet, flop, at, flop, f"cb{bit}", inverter_widths, inverter_note)


def and_or_invert(gate, output, first, second, x):
    """output = not (a1 b1 + a2 b2): two PMOS pairs in series over two NMOS stacks."""
    (a1, b1), (a2, b2) = first, second
    pmos(sheet, f"MP{gate}_00", (x, 0), f"{gate}_p0", a1, "vdd", "1.2u")
    pmos(sheet, f"MP{gate}_01", (x + PITCH, 0), f"{gate}_p0", b1, "vdd", "1.2u")
    pmos(sheet, f"MP{gate}_10", (x, STEP), output, a2, f"{gate}_p0", "1.2u")
    pmos(sheet, f"MP{gate}_11", (x + PITCH, STEP), output, b2, f"{gate}_p0", "1.2u")
    nmos(sheet, f"MN{gate}_00", (x, 3 * STEP), output, a1, f"{gate}_n00", "0.6u")
    nmos(sheet, f"MN{gate}_01", (x, 4 * STEP), f"{gate}_n00", b1, "vss", "0.6u")
    nmos(sheet, f"MN{gate}_10", (x + PITCH, 3 * STEP), output, a2, f"{gate}_n10", "0.6u")
    nmos(sheet, f"MN{gate}_11", (x + PITCH, 4 * STEP), f"{gate}_n10", b2, "vss", "0.6u")
    sheet.note("pull-up 1.2u: stack of 2", (x - 20, -130), width=34)
    sheet.note("pull-down 0.6u: stack of 2", (x - 20, 5 * STEP + 20), width=34)


def nor_or(gate, a, b, x):
    """z = nor(a, b) and o = or(a, b), a step of a borrow chain."""
    pmos(sheet, f"MPz{gate}_00", (x, 0), f"z{gate}_p0", a, "vdd", "1.2u")
    pmos(sheet, f"MPz{gate}_10", (x, STEP), f"z{gate}", b, f"z{gate}_p0", "1.2u")
    nmos(sheet, f"MNz{gate}_00", (x, 3 * STEP), f"z{gate}", a, "vss", "0.3u")
    nmos(sheet, f"MNz{gate}_10", (x + PITCH, 3 * STEP), f"z{gate}", b, "vss", "0.3u")
    sheet.note("pull-up 1.2u: stack of 2", (x - 20, -130), width=34)
    sheet.note("pull-down 0.3u: stack of 1", (x - 20, 4 * STEP + 20), width=34)
    inverter(sheet, f"o{gate}", (x + 2 * PITCH + 40, 2 * STEP), f"o{gate}", f"z{gate}", ("0.6u", "0.3u"),
             "inverter 0.3u/0.6u, PMOS twice NMOS for equal edges")


# Declare the ports and net styles
sheet.port("clk", "in", at=(-480, 100))
sheet.port("p3", "in", at=(-200, 3 * ROW + 440))
sheet.port("p2", "in", at=(-200, 2 * ROW + 440))
sheet.port("p1", "in", at=(-200, ROW + 440))
sheet.port("p0", "in", at=(-200, 440))
sheet.port("hold", "in", at=(-200, 5 * ROW + 540))
sheet.port("load", "out", at=(1460, 4 * ROW + 380))
sheet.port("out", "out", at=(2460, 5 * ROW + 450))
sheet.port("vdd", "inout", at=(-480, -240))
sheet.port("vss", "inout", at=(-480, -200))
sheet.supply("vdd", "vss")
sheet.label("clki", "tc", "tcb", "c0", "c1", "c2", "c3", "cb0", "cb1", "cb2", "cb3", "held", "heldb", "first",
            "firstb")
sheet.wire("tc_n1")

# Place the clock inverter
inverter(sheet, "ck", (-320, 30), "clki", "clk", ("2u", "1u"),
         "one inverter: flip-flops take the falling edge of clk, 3 input periods before the prescaler samples mc")

# Draw the counter bits, each with its decrement logic to the right
sheet.note("TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge small; stage 1 is the load mux",
           (-20, -200), width=70)
counter_bit(0, "p0", "cb0", ("0.6u", "0.3u"), "minimum: 3 gate loads")
with sheet.shift(0, ROW):
    counter_bit(1, "start1", "dec1", ("0.6u", "0.3u"), BIT_INVERTER)
    sheet.note("XNOR as AOI22: stacks doubled", (1080, -200), width=34)
    and_or_invert("x1", "dec1", ("c1", "cb0"), ("cb1", "c0"), 1100)
    nor_or("01", "c0", "c1", 1450)
with sheet.shift(0, 2 * ROW):
    counter_bit(2, "start2", "dec2", ("0.6u", "0.3u"), BIT_INVERTER)
    and_or_invert("x2", "dec2", ("c2", "z01"), ("cb2", "o01"), 1100)
    nor_or("012", "o01", "c2", 1450)
with sheet.shift(0, 3 * ROW):
    counter_bit(3, "start3", "dec3", ("0.6u", "0.3u"), BIT_INVERTER)
    and_or_invert("x3", "dec3", ("c3", "z012"), ("cb3", "o012"), 1100)

# Draw the start value, P or P - 2
# The first frame after a release starts from P - 2, which takes back two of the prescaler cycles
# spent in the wait for a clk edge and in held. The subtraction borrows from bit 1 while first is
# high, so bit 0 keeps p0.
with sheet.shift(2200, ROW):
    inverter(sheet, "pb1", (0, 2 * STEP), "pb1", "p1", ("0.6u", "0.3u"), BIT_INVERTER)
    and_or_invert("s1", "start1", ("p1", "first"), ("pb1", "firstb"), 300)
    nor_or("s1", "firstb", "p1", 650)
with sheet.shift(2200, 2 * ROW):
    inverter(sheet, "pb2", (0, 2 * STEP), "pb2", "p2", ("0.6u", "0.3u"), BIT_INVERTER)
    and_or_invert("s2", "start2", ("p2", "zs1"), ("pb2", "os1"), 300)
    nor_or("s12", "os1", "p2", 650)
with sheet.shift(2200, 3 * ROW):
    inverter(sheet, "pb3", (0, 2 * STEP), "pb3", "p3", ("0.6u", "0.3u"), BIT_INVERTER)
    and_or_invert("s3", "start3", ("p3", "zs12"), ("pb3", "os12"), 300)

# Draw the terminal count flip-flop and the load driver
with sheet.shift(0, 4 * ROW + 120):
    at = flip_flop(sheet, "tc", [("cb0", "c1", "cb2", "cb3"), ("held",)], ("0.9u", "1.2u"),
                   ("stage 1 logic 0.9u: 3 PMOS in series with the clock", "stage 1 clock, as wide as the logic above it",
                    "stage 1 logic 1.2u: stack of 4", "held 1.2u: pulls n1 low within half a clock, as the stack does"), "tcb")
    sheet.note("stage 1 is a NAND4 with held in parallel: 4 stacked NMOS doubled", (170, 3 * STEP + 60), width=22)
    inverter(sheet, "tc", at, "tc", "tcb", ("1u", "0.5u"), "drives 4 mux inputs")
    inverter(sheet, "load", (at[0] + 200, at[1]), "load", "tcb", ("2u", "1u"), "drives scounter and wire")

# Draw the hold synchroniser
# hold is asynchronous to clk, so it passes one flip-flop of its own before any counter sees it.
# That flip-flop takes the rising edge of clk to save half a cycle of latency. A release on that
# edge then has half a cycle to settle and reaches tc, first and last as one value.
with sheet.shift(0, 5 * ROW + 300):
    at = flip_flop(sheet, "held", [("hold",)], ("1u", "0.5u"),
                   SYNC_NOTES, "heldb", clock="clk")
    inverter(sheet, "held", at, "held", "heldb", ("0.6u", "0.3u"), "minimum: 2 gate loads")

# Draw the first frame flag
# first follows held on the next falling clk edge, so it is still high on the last load that
# tc forces after the release, and that load takes P - 2. Every load during hold takes P - 2 as
# well, which is harmless because held keeps tc high. P must be 5 or more so that P - 2 never
# decodes as state 2.
with sheet.shift(0, 6 * ROW + 300):
    at = flip_flop(sheet, "first", [("held",)], ("1u", "0.5u"),
                   SYNC_NOTES, "firstb")
    inverter(sheet, "first", at, "first", "firstb", ("0.6u", "0.3u"), "minimum: 2 gate loads")

# Draw the frame mark flip-flop and the output driver
# last decodes state 2 like tc but is cleared by held, so out marks no frame while the counters
# reload P, nor on the last load after the release.
with sheet.shift(1000, 5 * ROW + 300):
    at = flip_flop(sheet, "last", [("cb0", "c1", "cb2", "cb3", "heldb")], ("0.6u", "1.5u"),
                   ("stage 1 logic 0.6u: 2 PMOS in series with the clock", "stage 1 clock, as wide as the logic above it",
                    "stage 1 logic 1.5u: stack of 5"), "lastb")
    inverter(sheet, "out", at, "out", "lastb", ("2u", "1u"), "drives retime and wire")

# List the wire loads
loads = ("clk p3 p2 p1 p0 out c0 c0_b c0_c c0_n00 c0_n1 c0_n10 c0_n2 c0_p0 c0_p1 c1 c1_b c1_c c1_n00 c1_n1 "
         "c1_n10 c1_n2 c1_p0 c1_p1 c2 c2_b c2_c c2_n00 c2_n1 c2_n10 c2_n2 c2_p0 c2_p1 c3 c3_b c3_c c3_n00 "
         "c3_n1 c3_n10 c3_n2 c3_p0 c3_p1 cb0 cb1 cb2 cb3 clki dec1 dec2 dec3 o01 o012 tc tc_b tc_c tc_n00 "
         "tc_n01 tc_n02 tc_n1 tc_n2 tc_p0 tcb x1_n00 x1_n10 x1_p0 x2_n00 x2_n10 x2_p0 x3_n00 x3_n10 x3_p0 "
         "z01 z012 z012_p0 z01_p0").split()
added = ("hold load held heldb held_b held_c held_n1 held_n2 held_p0 tc_p1 last_b last_c last_n00 last_n01 "
         "last_n02 last_n03 last_n1 last_n2 last_p0 lastb first firstb first_b first_c first_n1 first_n2 "
         "first_p0 pb1 pb2 pb3 start1 start2 start3 s1_n00 s1_n10 s1_p0 s2_n00 s2_n10 s2_p0 s3_n00 s3_n10 "
         "s3_p0 zs1 zs1_p0 os1 zs12 zs12_p0 os12").split()
values = [(net, "20f" if index < 6 else "1f") for index, net in enumerate(loads)]
values += [(net, "20f" if index < 2 else "1f") for index, net in enumerate(added)]
wire_loads(sheet, values, (-300, 7 * ROW + 700))
