# fcount drawing

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
CAP = "sg13g2_pr/cap_cpara.sym"
FLOP = "sg13g2_stdcells/sg13g2_dfrbp_1.sym"
GATE = "sg13g2_stdcells/sg13g2_lgcp_1.sym"
INV = "sg13g2_stdcells/sg13g2_inv_2.sym"
KIT = "VDD=vdd VSS=vss prefix=sg13g2_"
PITCH = 190
STEP = 110
BLOCK = 1200
ROW = 1000


def pmos(name, at, drain, gate, source, width):
    sheet.device(name, PMOS, at, f"D={drain} G={gate} S={source} B=vdd",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X")


def nmos(name, at, drain, gate, source, width):
    sheet.device(name, NMOS, at, f"D={drain} G={gate} S={source} B=vss",
                 f"l=0.13u w={width} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")


def tspc_bit(k, x):
    """One toggling TSPC bit with clear, its output inverter and the carry clock of the next bit."""
    clock = "gclk" if k == 0 else f"c{k}"
    node = lambda name: f"b{k}_{name}"

    # stage 1, fed back from stage 3
    pmos(f"MP{k}_1a", (x, 0), node("a"), node("z"), "vdd", "1u")
    pmos(f"MP{k}_1b", (x, STEP), node("x"), clock, node("a"), "1u")
    nmos(f"MN{k}_1", (x, 2 * STEP + 30), node("x"), node("z"), "vss", "0.5u")
    sheet.note("stage 1: 1u PMOS, two in series; 0.5u NMOS alone; D is the bit's own stage 3, so it toggles",
               (x - 20, 4 * STEP + 40), width=22)

    # stage 2 with the clear cut-off and pull-down
    x += PITCH
    pmos(f"MP{k}_2a", (x, 0), node("p"), "clear", "vdd", "1.6u")
    pmos(f"MP{k}_2b", (x, STEP), node("y"), clock, node("p"), "1.6u")
    nmos(f"MN{k}_2a", (x, 2 * STEP + 30), node("y"), node("x"), node("e"), "1u")
    nmos(f"MN{k}_2b", (x, 3 * STEP + 30), node("e"), clock, "vss", "1u")
    nmos(f"MN{k}_2c", (x + 160, 2 * STEP + 30), node("y"), "clear", "vss", "0.5u")
    sheet.note("precharge 1.6u with the 1.6u clear cut-off in series, twice the usual width; evaluate 1u; "
               "clear pull-down 0.5u holds y low, so stage 3 sets z and q reads 0", (x - 20, 4 * STEP + 40), width=30)

    # stage 3
    x += PITCH + 160
    pmos(f"MP{k}_3", (x, STEP), node("z"), node("y"), "vdd", "1.2u")
    nmos(f"MN{k}_3a", (x, 2 * STEP + 30), node("z"), clock, node("s"), "0.6u")
    nmos(f"MN{k}_3b", (x, 3 * STEP + 30), node("s"), node("y"), "vss", "0.6u")
    sheet.note("stage 3 1.2u pull-up against the 0.6u stack, weaker than stage 2", (x - 20, 4 * STEP + 40), width=22)

    # output and carry inverters
    x += PITCH
    pmos(f"MP{k}_q", (x, STEP), f"q{k}", node("z"), "vdd", "1u")
    nmos(f"MN{k}_q", (x, 2 * STEP + 30), f"q{k}", node("z"), "vss", "0.5u")
    x += PITCH
    pmos(f"MP{k}_c", (x, STEP), f"c{k + 1}", f"q{k}", "vdd", "1u")
    nmos(f"MN{k}_c", (x, 2 * STEP + 30), f"c{k + 1}", f"q{k}", "vss", "0.5u")
    sheet.note("output inverter 1u/0.5u for 20 fF of wire; carry inverter 1u/0.5u rises as q falls",
               (x - PITCH - 20, 4 * STEP + 40), width=30)


# Declare the ports and net styles
sheet.port("clk", "in", at=(-400, -300))
sheet.port("gate", "in", at=(-400, -280 + 20))
sheet.port("clear", "in", at=(-400, ROW + 200))
for bit in range(10, -1, -1):
    sheet.port(f"q{bit}", "out")
sheet.port("vdd", "inout", at=(-400, -500))
sheet.port("vss", "inout", at=(-400, -460))
sheet.supply("vdd", "vss")
sheet.label("clk", "clear", "clear_n")

# Place the gate synchroniser and the clock gate
sheet.note("gate comes from the reference domain: two flip-flops on clk, then a latch-based clock gate",
           (-200, -420), size=0.2, width=60)
sheet.device("xsync1", FLOP, (-200, -280), "CLK=clk D=gate RESET_B=vdd Q=gate1 Q_N=gate1_n", KIT,
             note="first synchroniser stage")
sheet.device("xsync2", FLOP, (100, -280), "CLK=clk D=gate1 RESET_B=vdd Q=gate2 Q_N=gate2_n", KIT,
             note="second stage: a whole clock cycle to resolve")
sheet.device("xgate", GATE, (400, -290), "CLK=clk GATE=gate2 GCLK=gclk", KIT,
             note="gate2 passes only while clk is low, so no runt pulse")

# Place the TSPC bits, which see clocks up to 600 MHz
sheet.note("bits 0 to 3: TSPC toggles on the rise of their clock; each carry inverter clocks the next bit",
           (0, -100), size=0.2, width=80)
for bit in range(4):
    tspc_bit(bit, 700 + bit * BLOCK)

# Place the static upper bits
with sheet.shift(0, ROW):
    sheet.note("bits 4 to 10: kit flip-flops, static while the window is shut", (0, 80), size=0.2, width=60)
    sheet.device("xclear", INV, (-200, 200), "A=clear Y=clear_n", KIT, note="inv_2: seven reset pins")
    for bit in range(4, 11):
        clock = "c4" if bit == 4 else f"q{bit - 1}_n"
        sheet.device(f"xbit{bit}", FLOP, (200 + (bit - 4) * 400, 200),
                     f"CLK={clock} D=q{bit}_n RESET_B=clear_n Q=q{bit} Q_N=q{bit}_n", KIT,
                     note=f"bit {bit}: toggles on the fall of bit {bit - 1}")

# List the wire loads
loads = [(name, "20f") for name in ["clk", "gate", "clear"] + [f"q{bit}" for bit in range(10, -1, -1)]]
inner = []
for bit in range(4):
    inner += [f"b{bit}_{name}" for name in "axpyezs"] + [f"c{bit + 1}"]
inner += ["gate1", "gate1_n", "gate2", "gate2_n", "gclk", "clear_n"] + [f"q{bit}_n" for bit in range(4, 11)]
loads += [(net, "1f") for net in inner]
sheet.note("Wire loads until drawn: 20 fF on each signal port, 1 fF on each inner node", (0, 2 * ROW - 80),
           size=0.2, width=100)
sheet.note("Junction areas: the kit's defaults from w and ng (as = ad = 0)", (0, 2 * ROW - 40), size=0.2, width=100)
for index, (net, value) in enumerate(loads):
    row, column = divmod(index, 16)
    sheet.device(f"CW{index + 1}", CAP, (column * 120, 2 * ROW + 60 + row * 200), f"c0={net} c1=vss",
                 f"model=cparasitic C={value} spiceprefix=X", labelled=True)
