# Loop filter

The filter is a passive third-order network of rppd and cap_cmim. The pump drives R1 in series
with C1, with C2 across them, and R3 passes the result to vctrl, where the oscillator's varactors
form the last capacitor (C3). The R1-C1 node is brought out as mid, because the pump's replica
amplifier compares its replica node with it. Two transmission gates hold the pump node and vctrl at
vpre while preset is high.

| element | value | device |
|---|---|---|
| R1 | 6.79 kΩ | rppd, 2 × 52.25 µm |
| C1 | 70.3 pF | four cap_cmim of 108.2 × 108.2 µm |
| C2 | 0.25 pF | cap_cmim, 12.9 × 12.9 µm |
| R3 | 5 kΩ | rppd, 2 × 38.4 µm |
| C3 | 0.6 to 1.2 pF | the oscillator's varactors, outside this cell |
| preset gates | NMOS 4 / 0.26 µm and PMOS 8 / 0.26 µm, two fingers each | sg13_lv_nmos, sg13_lv_pmos |

R1 is the same rppd device (2 µm wide) as the units of the pump reference in the bias block, so
that Icp · R1 depends on resistor ratios only. The bias block's units are 65.4 µm long, against
52.25 µm here. If the bias block is scaled to the new R1, the unit count or length changes, not
the width.

## Ports

| port | direction | function |
|---|---|---|
| in | inout | pump output node (R1, C2, R3) |
| vctrl | out | oscillator control voltage |
| mid | out | R1-C1 node, sensed by the pump's replica amplifier |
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
the zero at fc/6, with Icp = 800 µA, Kvco = 75 MHz/V, N = 32 and C3 = 0.9 pF (the middle of the
oscillator's 0.6 to 1.2 pF). Well below the R3-C3 and C2 poles the loop gain at fc is about
Icp · Kvco · R1/(2π fc N), which gives a first estimate of R1 = 6.70 kΩ. The zero fixes
R1 · C1 = 6/(2π fc) = 477 ns. Solving the full equation for fc = 2.0 MHz gives R1 = 6.79 kΩ and
C1 = 70.3 pF. C2 and R3 stay at 0.25 pF and 5 kΩ. A larger C2 filters the pulses better but
costs margin (0.5 pF leaves 58.8° and 1 pF 55.8° at the worst point below).

The margin is then judged over a loop-gain spread of 0.75 to 1.35, N = 31 and 32, and C3 of 0.6
and 1.2 pF. The table gives the worst cases of that grid. You can repeat it with
`python3 benches/filter_design.py`.

| gain | N | C3 | fc | phase margin |
|---|---|---|---|---|
| 0.75 | 32 | 1.2 pF | 1.51 MHz | 64.8° |
| 1.00 | 32 | 0.9 pF | 2.00 MHz | design point |
| 1.35 | 31 | 0.6 pF | 2.78 MHz | 66.5° |
| 1.35 | 31 | 1.2 pF | 2.70 MHz | 60.4° |

Over the whole grid fc runs from 1.51 to 2.78 MHz and the phase margin stays at or above 60.4°.
The R3-C3 pole (27 MHz at 1.2 pF) and the sampling delay set the worst case at the highest gain.
These are design-equation figures. The loop model must still judge them with the measured
oscillator gain and vctrl capacitance, and the upper end of the bandwidth is only 0.02 MHz inside
the 2.8 MHz limit.

## Preset

While preset is high, M1 and M3 connect in to vpre and M2 and M4 connect vctrl to vpre. C1 then
charges through R1 (R1 · C1 = 477 ns). vctrl follows vpre almost at once, while mid needs about
four time constants.

| corner | vpre | mid within 5 mV | vctrl at 2 µs | mid at 2 µs |
|---|---|---|---|---|
| slow | 0.84 V | 2.60 µs | 0.8397 V | 0.8277 V |
| slow | 0.3 V | 2.61 µs | 0.3001 V | 0.3131 V |
| fast, -40 °C | 0.96 V | 1.79 µs | 0.9600 V | 0.9569 V |
| fast, -40 °C | 0.3 V | 1.64 µs | 0.3000 V | 0.3021 V |
| tt | 0.3 V | 2.07 µs | 0.3000 V | 0.3057 V |

These figures come from hand runs of the lf schematic, from 0.6 V on every node with 1.2 pF on
vctrl and an ideal vpre source. The first cut used single NMOS switches on a gate at vdd. With
vpre at vdd - 0.3 V they stay near threshold, and mid reached only 0.77 V of 0.84 V after 6 µs at
the slow corner, so the band search's recount at the top of the window would have counted at the
wrong vctrl. The gates are 0.26 µm long to keep their leakage low at 125 °C, since while the loop
is locked the off gates sit between in or vctrl and vpre.
