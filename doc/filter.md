# Loop filter

The filter is a passive network of rppd and cap_cmim. The pump drives R1 in series with C1, with
C2 across them, and R3 passes the result to vctrl, where the oscillator's varactors form the last
capacitor (C3). The R1-C1 node is brought out as mid, because the pump's trim amplifier compares
its replica node with it. Two transmission gates hold the pump node and vctrl at vpre while preset
is high.

| element | value | device |
|---|---|---|
| R1 | 6.86 kΩ | rppd, 2 × 52.8 µm |
| C1 | 69.6 pF | four cap_cmim of 107.6 × 107.6 µm |
| C2 | 0.10 pF | cap_cmim, 8.2 × 8.2 µm |
| R3 | 500 Ω | rppd, 2 × 3.85 µm |
| C3 | 1.2 to 2.1 pF | the oscillator's varactors, outside this cell |
| preset gates | NMOS 4 / 0.26 µm and PMOS 8 / 0.26 µm, two fingers each | sg13_lv_nmos, sg13_lv_pmos |

R1 is the same rppd device (2 µm wide) as the units of the pump reference in the bias block, so
that Icp · R1 depends on resistor ratios only. The bias block's units are 65.4 µm long, against
52.8 µm here. If the bias block is scaled to the new R1, its unit count or length changes, not
the width.

## Ports

| port | direction | function |
|---|---|---|
| in | inout | pump output node (R1, C2, R3) |
| vctrl | out | oscillator control voltage |
| mid | out | R1-C1 node, sensed by the pump's trim amplifier |
| preset | in | high holds in and vctrl at vpre |
| vpre | in | preset level from the bias block: vdd/2, 0.3 V or vdd - 0.3 V |
| vdd, vss | supply | vdd feeds the preset inverter and the PMOS wells |

Note that vdd is a port that the plan did not list. An NMOS switch alone cannot pass vdd - 0.3 V
from a gate at vdd, so the preset needs PMOS devices and an inverter for their gates (see Preset).

## Design arithmetic

The open loop is

    G(s) = Icp/(2π) · Z(s) · Kvco/s / N · e^(-s Tref/2)

where Z(s) is the transimpedance from the pump current to vctrl, including C2, R3 and C3, and the
last factor is the reference sampling. The filter is designed for a crossover fc of 2.0 MHz with
the zero at fc/6, with Icp = 800 µA, Kvco = 75 MHz/V, N = 32 and C3 = 1.65 pF, the middle of the
oscillator's 1.2 to 2.1 pF at tt. Well below the poles the loop gain at fc is about
Icp · Kvco · R1/(2π fc N), which gives a first estimate of R1 = 6.70 kΩ. The zero fixes
R1 · C1 = 6/(2π fc) = 477 ns. Solving the full equation for fc = 2.0 MHz gives R1 = 6.86 kΩ and
C1 = 69.6 pF.

The varactors' capacitance decides C2 and R3. It is five to eight times the 0.25 pF of the first
cut's C2, and with R3 = 5 kΩ it forms a pole near 15 MHz and loads the pump node through R3, which
leaves only 51.8° at the worst point of the spread below. A smaller R3 puts the varactors almost
directly on the pump node, where they filter the pulses themselves, so C2 shrinks to 0.1 pF and
R3 to 500 Ω. The margin against these two values, at the worst point:

| C2 | R3 | phase margin with C3 1.2 to 2.1 pF | with C3 1.0 to 2.4 pF |
|---|---|---|---|
| 0.25 pF | 5 kΩ | 51.8° | 49.6° |
| 0.10 pF | 1 kΩ | 59.5° | 57.7° |
| 0.10 pF | 500 Ω | 60.4° | 58.7° |
| none | 500 Ω | 61.0° | 59.2° |

The margin is judged over a loop-gain spread of 0.75 to 1.35, N = 31 and 32, and C3 at both ends
of its range. You can repeat the grid with `python3 benches/filter_design.py` (its defaults are the
values above, and `--c2`, `--r3` and `--c3` change them).

| gain | N | C3 | fc | phase margin |
|---|---|---|---|---|
| 0.75 | 32 | 2.1 pF | 1.51 MHz | 64.8° |
| 1.00 | 32 | 1.65 pF | 2.00 MHz | design point |
| 1.35 | 31 | 1.2 pF | 2.78 MHz | 65.9° |
| 1.35 | 31 | 2.1 pF | 2.69 MHz | 60.3° |

Over the whole grid fc runs from 1.51 to 2.78 MHz and the phase margin stays at or above 60.35°.
These are design-equation figures. The loop model must still judge them with the measured
oscillator gain and vctrl capacitance. Note that both ends are close to their limits: the highest
fc is 0.02 MHz inside the 2.8 MHz limit, and a vctrl capacitance above about 2.2 pF at another
corner takes the margin below 60°.

## Preset

While preset is high, M1 and M3 connect in to vpre and M2 and M4 connect vctrl to vpre. C1 then
charges through R1 and the bias block's source resistance. The table gives hand runs of the lf
schematic with 2.1 pF on vctrl, vpre from a source of 6.9 kΩ (the bias block's figure) and every
node starting at 0.6 V.

| corner | vpre | vctrl at 2 µs | mid at 2 µs | mid at 3 µs | mid within 5 mV |
|---|---|---|---|---|---|
| slow | 0.84 V | 0.818 V | 0.795 V | 0.821 V | 4.61 µs |
| slow | 0.3 V | 0.326 V | 0.355 V | 0.323 V | 4.78 µs |
| tt | 0.9 V | 0.879 V | 0.858 V | 0.884 V | 4.14 µs |
| tt | 0.3 V | 0.320 V | 0.340 V | 0.315 V | 4.06 µs |
| fast, -40 °C | 0.96 V | 0.941 V | 0.925 V | 0.949 V | 3.65 µs |
| fast, -40 °C | 0.3 V | 0.315 V | 0.328 V | 0.308 V | 3.44 µs |

Most of the time is the charge of C1 through the 6.9 kΩ source, which adds to R1 and drops the
vpre node itself while C1 charges. When the logic moves vpre to a window end for a recount, it must
wait for vctrl to follow before it counts: vctrl is still 15 to 26 mV away after 2 µs.

With an ideal vpre source the same gates hold vctrl within 0.7 mV of vpre after 2 µs at every
corner, and mid within 5 mV in 1.6 to 2.6 µs. The first cut used single NMOS switches on a gate at
vdd. With vpre at vdd - 0.3 V they stay near threshold, and mid reached only 0.77 V of 0.84 V after
6 µs at the slow corner. The gates are 0.26 µm long to keep their leakage low at 125 °C, since
while the loop is locked the off gates sit between in or vctrl and vpre.

## Drawn schematic

lf is drawn with tools/schematic/draw.py from cells/drawing/lf.py. The drawing was compared with
the label-grid sheet of the same values that it replaced, by the tool (netgen and its own
instance-by-instance check, which covers the wire loads) and again by netgen alone with the kit's
setup file (`netgen -batch lvs "build/check/lf.spice lf" "build/netlist/lf.spice lf"
$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl`). netgen merges the four C1 plates and
reports 9 devices and 8 nets on each side, and "Circuits match uniquely."
