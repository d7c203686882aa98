# scounter drawing

from tspc import flip_flop, inverter, wire_loads

ROW = 900
LOAD_NOTES = ("stage 1 logic 1.2u: 3 PMOS in series with the clock", "stage 1 clock, as wide as the logic above it",
              "stage 1 logic 0.9u: stack of 2", "stage 1 logic 0.9u: stack of 3")
INVERTER = "inverter 0.3u/0.6u, PMOS twice NMOS for equal edges"

# Declare the ports and net styles
sheet.port("clk", "in", at=(-480, 100))
sheet.port("load", "in", at=(-480, 490))
sheet.port("s1", "in", at=(-200, 440))
sheet.port("s0", "in", at=(-200, ROW + 440))
sheet.port("mc", "out", at=(1060, 2 * ROW + 370))
sheet.port("vdd", "inout", at=(-480, -240))
sheet.port("vss", "inout", at=(-480, -200))
sheet.supply("vdd", "vss")
sheet.label("clki", "load", "loadb", "q0", "q1", "q0b")

# Place the clock and load inverters
inverter(sheet, "ck", (-320, 30), "clki", "clk", ("2u", "1u"),
         "one inverter: flip-flops take the falling edge of clk, 3 input periods before the prescaler samples mc")
inverter(sheet, "ld", (-320, 420), "loadb", "load", ("0.6u", "0.3u"), INVERTER)

# Draw the state flip-flops, which load S or count down
sheet.note("TSPC: stage 2 wider than stage 3 keeps the qb dip at the clock edge small; stage 1 loads S or counts down",
           (-20, -200), width=70)
at = flip_flop(sheet, "q1", [("load", "s1"), ("loadb", "q1", "q0")], ("1.2u", "0.9u"), LOAD_NOTES, "q1b")
inverter(sheet, "q1", at, "q1", "q1b", ("0.6u", "0.3u"), INVERTER)
with sheet.shift(0, ROW):
    at = flip_flop(sheet, "q0", [("load", "s0"), ("loadb", "q1", "q0b")], ("1.2u", "0.9u"), LOAD_NOTES, "q0b")
    inverter(sheet, "q0", at, "q0", "q0b", ("0.6u", "0.3u"), INVERTER)

# Draw the modulus control flip-flop and its output inverter
with sheet.shift(0, 2 * ROW):
    at = flip_flop(sheet, "mq", [("load", "s1"), ("load", "s0"), ("loadb", "q1")], ("1.8u", "0.6u"),
                   ("stage 1 logic 1.8u: 4 PMOS in series with the clock",
                    "stage 1 clock, as wide as the logic above it", "stage 1 logic 0.6u: stack of 2"), "mcb")
    inverter(sheet, "mc", at, "mc", "mcb", ("2u", "1u"), "one inverter after the flip-flop: mc is timing-critical")

# List the wire loads
loads = ("clk load s1 s0 mc clki loadb mcb mq_b mq_c mq_n00 mq_n1 mq_n10 mq_n2 mq_n20 mq_p0 mq_p1 mq_p2 q0 q0_b "
         "q0_c q0_n00 q0_n1 q0_n10 q0_n11 q0_n2 q0_p0 q0_p1 q0b q1 q1_b q1_c q1_n00 q1_n1 q1_n10 q1_n11 q1_n2 "
         "q1_p0 q1_p1 q1b").split()
wire_loads(sheet, [(net, "20f" if index < 5 else "1f") for index, net in enumerate(loads)], (-300, 3 * ROW + 100))
