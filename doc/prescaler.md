# Prescaler

The prescaler is the divide-by-4/5 counter of Yang, Dehng and Liu ('High-speed divide-by-4/5 counter
for a dual-modulus prescaler', Electronics Letters, 1997), rebuilt for SG13G2 sg13_lv devices at
1.2 V. A clock preprocessor, made of a half-transparent (HT) register and a domino gate, passes the
input clock to two TSPC toggle flip-flops and, when asked, holds one clock edge back by one input
period. The flip-flops divide what it passes by 4, so the counter divides by 4 with mc low and by 5
with mc high. The schematic is cells/prescaler.sch, and every device carries the reason for its size
beside it.

## Ports

| port | direction | function |
|---|---|---|
| in | input | clock from divbuf, CMOS levels, up to 2.4 GHz |
| mc | input | modulus control, high for divide-by-5 |
| out | output | the letter's OUT, clocks the program and swallow counters and retime |
| vdd, vss | supply | 1.2 V ±5 % |

The inner nodes keep the letter's names, so you can probe them as v(x1.a), v(x1.b), v(x1.ckx),
v(x1.mcx) and v(x1.out2) when the instance is x1. OUT2 is the letter's OUT*2.

## Circuit

The domino gate precharges CKx while in is low. While in is high it discharges CKx through the foot
and two parallel legs, one driven by MCx and one by B. With MCx high it is an inverter of in, which
is what the letter calls the buffer mode. A weak PMOS keeper, fed back through a small inverter,
holds CKx high when neither leg conducts.

The HT register follows the domino gate. Its N stage drives A low only while in and CKx are both
high, which happens only when CKx is held, and A returns high when CKx falls. Its P stage charges B
through two series PMOS while in is low and A is low, and discharges B when A returns high. B
therefore rises in the half period after a held edge and releases CKx at the next input rise.

The toggle flip-flops are the falling-edge form of the nine-transistor TSPC flip-flop of Yuan and
Svensson, in which the second and third stages evaluate through PMOS. The first is clocked by CKx and
gives OUT2, and the second is clocked by OUT2 and gives OUT. The letter's text has OUT*2 change after
CKx falls, which fixes the first flip-flop's edge. The second toggles on the fall of OUT2, so the
count runs (OUT, OUT2) = 00, 01, 10, 11, and state 11 is entered by OUT2 alone. MCx = NAND(mc, OUT,
OUT2) then depends on one flip-flop delay only. The letter's figure is not available, so this choice
is the rebuild's own.

In divide-by-5, MCx falls in state 11. At the next input rise CKx stays high and A falls. In the
following low half of in, B rises. At the input rise after that, CKx falls through the B leg one input
period late, OUT2 falls, MCx rises and the gate is a buffer again. One input period is swallowed in
every output period.

## Schematic

cells/prescaler.sch is drawn by tools/schematic/draw.py from cells/drawing/prescaler.py and follows
the letter's circuit from left to right: the HT register (A, B), the domino gate with the CKx keeper,
the first toggle flip-flop (OUT2), the second (OUT) and the mode-control NAND (MCx). Every net is
wired except where in, CKx and MCx reach back across the sheet, where they are labelled. The sheet
carries no wire loads. They were taken out ahead of the drawn layout, and the measured figures below
were taken with them.

The redrawn sheet was checked on 2026-12-23 against the label-grid sheet that it replaced (commit
d0c64d2), by netgen with the kit's setup file. build/check/prescaler.spice is the xschem netlist of
the sheet at that commit, made with the Makefile's command:

    netgen -batch lvs "build/check/prescaler.spice prescaler" "build/netlist/prescaler.spice prescaler" \
      $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/check/prescaler.out

netgen counted 37 devices and 26 nets on each side and gave "Circuits match uniquely." The device
lines of the two netlists are the same apart from their order.

## Node order

The order bench compares every output period with the table below, which is rebuilt from the
letter's section 'Circuit description' and held as data in benches/measure/order.py. Input edges are
numbered from the input rise that starts an output period (0 rising, 1 falling, 2 rising, and so
on). Each node edge must fall between the two input edges given, after the edge in the last column,
and no other edge of A, B, CKx, MCx, OUT2 or OUT may occur in the period.

With mc low, CKx follows in, and A, B and MCx never switch.

| node | edge | after input edge | before input edge | after |
|---|---|---|---|---|
| CKx | fall | 0 | 1 | |
| OUT2 | fall | 0 | 2 | CKx fall |
| OUT | fall | 0 | 2 | OUT2 fall |
| CKx | rise | 1 | 2 | |
| CKx | fall | 2 | 3 | |
| OUT2 | rise | 2 | 4 | CKx fall |
| CKx | rise | 3 | 4 | |
| CKx | fall | 4 | 5 | |
| OUT2 | fall | 4 | 6 | CKx fall |
| OUT | rise | 4 | 6 | OUT2 fall |
| CKx | rise | 5 | 6 | |
| CKx | fall | 6 | 7 | |
| OUT2 | rise | 6 | 8 | CKx fall |
| CKx | rise | 7 | 8 | |

With mc high, the period is five input periods and begins with the release of a held CKx.

| node | edge | after input edge | before input edge | after |
|---|---|---|---|---|
| CKx | fall | 0 | 1 | |
| OUT2 | fall | 0 | 2 | CKx fall |
| MCx | rise | 0 | 2 | OUT2 fall |
| OUT | fall | 0 | 2 | OUT2 fall |
| A | rise | 0 | 2 | CKx fall |
| B | fall | 0 | 2 | A rise |
| CKx | rise | 1 | 2 | |
| CKx | fall | 2 | 3 | |
| OUT2 | rise | 2 | 4 | CKx fall |
| CKx | rise | 3 | 4 | |
| CKx | fall | 4 | 5 | |
| OUT2 | fall | 4 | 6 | CKx fall |
| OUT | rise | 4 | 6 | OUT2 fall |
| CKx | rise | 5 | 6 | |
| CKx | fall | 6 | 7 | |
| OUT2 | rise | 6 | 8 | CKx fall |
| MCx | fall | 6 | 8 | OUT2 rise |
| CKx | rise | 7 | 8 | |
| A | fall | 8 | 9 | |
| B | rise | 9 | 10 | A fall |

CKx has no edge at input edges 8 and 9, which is the held period.

## Changes from the original circuit

The letter gives the circuit in a 3 V, 0.6 µm process and no device sizes. Every device here is
sg13_lv at 0.13 µm unless the table says otherwise. The notes named in the last column are in
doc/notes/.

| change | simulation that forced it | result, schematic | result, extracted |
|---|---|---|---|
| HT register N stage (MNA1, MNA2) 0.3 µm / 0.26 µm, from 0.6 µm / 0.13 µm | order bench at fast: A dipped to 0.610 V at every input rise in divide-by-4, both orders failed (prescaler-a-glitch) | A stays above 0.836 V, both orders pass | A stays above 0.985 V with mc low at fast, both orders pass |
| wider precharge (4 µm), domino legs (3 µm) and foot (4 µm), flip-flop PMOS stacks 4 and 5 µm, output NMOS 3 and 5 µm, second flip-flop output PMOS 8 µm | order deck by hand at ss, 1.14 V, 125 °C: OUT fell 11 ps after the next input rise, both orders failed (prescaler-slow-ripple) | both orders pass at slow, OUT 27 ps ahead of the next input rise | both orders pass at slow, OUT at least 36.4 ps (mc low) and 31.1 ps (mc high) ahead of the next input rise |
| NAND of 2 µm NMOS and 1 µm PMOS, OUT2 nearest MCx | order deck by hand at slow: 0.5 µm devices let MCx fall 451 ps after its input edge, 4 µm / 2 µm slowed OUT past its input period (prescaler-nand-drive) | MCx at most 317 ps after its input edge at slow, divide-by-5 holds to 2.8 GHz there | MCx at most 321 ps after its input edge at slow, divide-by-5 holds to 2.5 GHz there |
| HT register P stage (MPB1, MPB2) 2.5 µm, from 1.5 µm | divider bench at slow on the extracted cell: divide-by-6 in every divide-by-5 period, divider_n31 missed (prescaler-extracted-divide-by-6) | not needed on the schematic | divider_n31 met at slow, B rises early enough to release CKx |
| keeper on CKx (0.15 µm / 0.5 µm PMOS and a 0.3 µm inverter) | order deck by hand at tt with a 5 MHz input: without it CKx sagged to 0.845 V in a held half period | CKx stays above 1.17 V at 5 MHz; no effect at 2.4 GHz, where the held half period is 208 ps | not run at 5 MHz on the extracted cell |

The keeper is the only change that no failing run forced. At 2.4 GHz the lowest CKx in a held half
period is 1.12 V with or without it (ff, 1.14 V, 125 °C), and without it divide-by-5 holds to above
2.9 GHz at the slow corner instead of 2.8 GHz. It is kept because CKx is the node with the most
leakage (two 3 µm NMOS legs with their foot on), and it widens the low-frequency margin of that node.
The flip-flops' own dynamic nodes still set the lowest input frequency (prescaler-low-frequency).

## Timing at the ports

out is high for 2 of 4 input periods in divide-by-4 and for 3 of 5 in divide-by-5. The NAND samples
mc when OUT2 rises into state 11, after input edge 6. That is about 300 ps (tt) and 210 ps (slow)
after out rises, but about three input periods after out falls. A counter that drives mc should
therefore change it after the falling edge of out. A change of mc takes effect in the output period
in which it is sampled.

## Measured figures

signoff/pll.toml simulates the prescaler from its extracted layout (capacitance only), so every
prescaler, order and divider row is judged on the drawn cell. The extracted figures below are from
runs on 2026-12-23 with the P stage of the HT register at 2.5 µm (note 'Prescaler: divide-by-6 in
the divider at slow on the extracted cell'). The schematic figures beside them were
taken earlier with the schematic's wire loads (20 fF on in, mc and out, 1 fF on every inner node),
which the sheet no longer carries. The prescaler bench runs at the rows' own conditions (1.14 V,
125 °C) with each corner's models and passives, and the order bench at each corner's own supply and
temperature (tt 1.2 V, 27 °C, slow 1.14 V, 125 °C, fast 1.26 V, -40 °C).

    make netlists layout
    signoff sim signoff/pll.toml prescaler prescaler_order --corner tt,slow,fast -j 2 --out build/ext-pre-b

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| divide-by-4 errors at 2.4 GHz, 1.14 V, 125 °C | 0 | 0 | 0 | extracted, schematic |
| divide-by-5 errors at 2.4 GHz, 1.14 V, 125 °C | 0 | 0 | 0 | extracted, schematic |
| output periods judged in each mode | 66 | 66 | 66 | extracted, schematic |
| node order with mc low (mc0_ok) | 1 | 1 | 1 | extracted, schematic |
| node order with mc high (mc1_ok) | 1 | 1 | 1 | extracted, schematic |
| slowest MCx change after its input edge (mcx_delay_ps) | 249 ps | 321 ps | 185 ps | extracted |
| | 245 ps | 317 ps | 184 ps | schematic |
| OUT fall ahead of the next input rise in divide-by-5, least | 137 ps | 31.1 ps | | extracted |
| | 104 ps | 0.04 ps | | schematic |
| power, divide-by-4 (power_mc0_mw) | 0.384 mW | 0.331 mW | 0.440 mW | extracted |
| | 0.357 mW | 0.303 mW | 0.425 mW | schematic |
| power, divide-by-5 (power_mc1_mw) | 0.333 mW | 0.287 mW | 0.382 mW | extracted |
| | 0.299 mW | 0.258 mW | 0.357 mW | schematic |

The OUT margin is read from order.txt of the same runs. Power includes the drive of the out load
(10 fF and two inverter inputs). The prescaler bench takes about 40 s a corner and the order bench
about 20 s. The divider rows on the extracted cell are in the README's results table.

## Speed

`make prescaler-speed` runs benches/prescaler_speed.py through benches/prescaler_speed.toml at the
slow corner (ss, 1.14 V, 125 °C, worst-case passives). It steps the input of the prescaler bench
from 2.5 GHz by 0.25 GHz and stops at the first frequency with a wrong period in either mode, once
on the extracted netlist and once with `--schematic`. No row reads this bench, so its figures are
hand runs (2026-12-23). The extracted figure is the same with the P stage at 1.5 µm and at 2.5 µm.
The schematic figure is from the 1.5 µm P stage, without wire loads.

| netlist | highest frequency that divides by 4 and by 5 | first failure |
|---|---|---|
| extracted | 2.50 GHz | 2.75 GHz, every divide-by-5 period wrong, divide-by-4 still right |
| schematic, no wire loads | 2.75 GHz | 3.00 GHz, every divide-by-5 period wrong |

The extracted cell keeps 4 % above the 2.4 GHz of the rows at slow. Divide-by-5 fails first, since
its held period adds the B leg and the NAND to the path that divide-by-4 uses.

## Testbenches

benches/prescaler_order.sp drives in from a 2.4 GHz PULSE with 40 ps edges through sg13g2_inv_1 and
sg13g2_inv_4, and mc through two sg13g2_inv_1, low for 16 ns and then high. out is loaded with 10 fF
and two sg13g2_inv_1 inputs. The deck writes in, mc, A, B, CKx, MCx, OUT2 and OUT to order.txt in
the run folder, and `python3 -m benches.measure order` checks at least 4 output periods in each mode
after skipping 2 (options --periods and --skip). It also prints the periods that fail.

benches/prescaler.sp drives the same way, with mc low until 118 ns and high until 262 ns, and writes
in, mc and out to prescaler.txt. `python3 -m benches.measure prescaler` takes the input period from
the input itself and counts an output period as wrong when it differs from 4 (or 5) input periods by
more than a quarter of an input period, or when out stops. periods_checked is the smaller of the two
counts.

The tests of both measurements are tests/test_measure_order.py and tests/test_measure_prescaler.py
(`python3 -m pytest -v tests/test_measure_order.py tests/test_measure_prescaler.py`).

## Layout

layout/prescaler.tcl draws the cell in Magic with the kit's own transistor generators, and
`make layout` writes build/layout/prescaler.gds. The cell is 31.42 µm by 15.1 µm (474 µm²). The
PMOS row is placed under the VDD rail and its n-tap, the NMOS row over the VSS rail and its
p-tap, and both run in the schematic's order from left to right: the HT register, the domino gate
and keeper, the two flip-flops and the NAND. Gate contacts face a channel between the rows, where
gate nets run on Metal2 tracks. Source and drain strips run in Metal1 to their rail or to Metal2
tracks beside it, and a Metal3 jumper joins each net's tracks across the rows. Every track is
assigned by hand in the script, which stops without writing the GDS when two nets' tracks or gate
stubs come too close.

![prescaler layout](img/prescaler_layout.png)

The plot is written by tools/plot_layout.py with KLayout's Python module (`make layout-plot`).

signoff/prescaler.toml signs off the cell alone (`signoff run signoff/prescaler.toml`, about a
minute). The bench runs on the extracted netlist, with wiring capacitance only.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation |
| LVS, Magic and netgen | 37 devices and 5 ports match |
| wiring capacitance (prescaler.wiring_fF) | 78.7 fF |
| divide-by-4 and divide-by-5 errors at 2.4 GHz, 1.14 V, 125 °C, at tt, slow and fast (prescaler.errors) | 0, with 66 periods judged in each mode |
| planted fault prescaler_layout_nand_gate_track | caught by LVS |

Wiring capacitance of the main nets, from the extracted netlist (coupling included):

| net | fF |
|---|---|
| in | 3.8 |
| ckx | 12.4 |
| out2 | 10.8 |
| out | 9.9 |
| mcx | 10.1 |
