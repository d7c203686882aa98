# Bias

The bias block holds two references. A constant-gm core gives the buffer currents and vtemp, and a
current-mode bandgap built on rppd units gives the pump reference and the oscillator's tail
reference. A resistor string, a small multiplexer and an amplifier give vpre, the preset level of the
loop filter.

## Constant-gm core

The core is two NMOS devices (M2 four times M1, 1 µm long) with an rppd of 2 × 34.5 µm in M2's
source and a PMOS mirror on top (24 µm by 1 µm), about 22 µA a side at tt. Both mirrors are
cascoded and self-biased: R3 puts the PMOS cascode gate pbc below pb, and Rn puts the NMOS cascode
gate nbc above nb, so M1 to M4 keep their drain-source voltages when vdd moves. The PMOS mirror is
wide so that the stack still leaves the NMOS cascode some headroom at 1.14 V and 125 °C. Without
the cascodes the core current followed vdd at about 43 %/V, which moved vtemp and through it the
oscillator. A weak PMOS (0.5 / 8 µm) pulls a start-up node high while the core is off, and that node
pulls pb low until M1's gate rises. ibuf and idiv are NMOS drains on M1's gate.

vtemp is a cascoded PMOS copy of the core current into about 20 kΩ of rppd, followed by about
100 kΩ and a 2 pF cap_cmim (0.24 µs). The core current goes as 1/(µR²), so vtemp rises with
temperature close to proportionally (see Results). It only drives the compensation varactors of the
oscillator, which draw no DC current. Its supply sensitivity is what remains of the core's, about
40 mV/V at tt and up to 90 mV/V at slow.

## Pump and oscillator reference

The current-mode bandgap works on pnpMPA devices (one emitter against four). Three equal PMOS
sources (4 / 2 µm) feed the single pnp with a string of twelve R1 units across it, and one R1 unit
in series with the four pnp, also with twelve R1 units across. Every resistor is an rppd of
2 × 65.4 µm, in a fixed ratio to the filter's R1. The branch current is Vbe/(12 R) + VT ln 4 / R, so the current times an R1 unit
depends only on resistor ratios, Vbe and VT, and with four emitters the two terms cancel in
temperature. The amplifier compares taps four units above vss on both strings, and its output
drives Mg into the master diode Mgd of the three sources. A second start-up pulls the master's gate
low until the reference diode Mr conducts.

The third source feeds the reference diode Mr through its cascode Mrc, which Rr biases in the same
way as the core's cascodes. Both outputs copy Mr with their own cascodes, so that they keep their
ratio at any output voltage:

| output | copy of Mr | current at tt |
|---|---|---|
| iref_cp | 8 fingers of 4 µm | 49.8 µA |
| vtail | 32 fingers of 4 µm | 199.7 µA |

vtail used to come from the constant-gm core, whose current rises from about 155 to 268 µA between
-40 and 125 °C. That moved the oscillator's amplitude and with it its frequency. The bandgap copy is
flat within about 1 % from -40 to 125 °C, and with its cascode it moves by about 1 %/V with the
supply.

### Threshold for refbuf

A fourth source, equal to the three above, drives six R1 units in series to vss. The voltage across
them is vth, the threshold of refbuf's comparator, at about 0.6 V. It is the bandgap current times
six R1 units, so it depends only on resistor ratios, Vbe and VT, like iref_cp × R1. vth is never
taken from vdd or from the constant-gm current, whose product with an rppd spreads about 2.7:1 over
the corners. The output is a gate load only, since its source resistance is about 50 kΩ. With en
low the master diode is pulled to vdd and vth falls to 0 V.

## vpre

vpre is the filter's preset level. A string of rppd from vdd to an NMOS switch on en gives taps at
vdd/12, vdd/6 and vdd/4 (one 54 kΩ resistor over three of 6 kΩ). Two levels of transmission gates
pick one of them, presel0 within a pair and presel1 between the pairs, and an amplifier with a gain
of three drives vpre:

| presel1 | presel0 | vpre |
|---|---|---|
| 0 | 0 | vdd/2 |
| 0 | 1 | vdd/4, about 0.3 V |
| 1 | 0 | 3 vdd/4, about vdd - 0.3 V |
| 1 | 1 | vdd/2 |

The amplifier has a PMOS input pair (40 µm by 1 µm), whose inputs of 0.1 to 0.3 V stay inside its
common-mode range at 1.14 V, an NMOS mirror load, an NMOS output stage with a PMOS current source of
about 115 µA, Miller compensation of 1.35 pF with a 1 kΩ zero resistor, and a 20 kΩ and 10 kΩ
feedback divider. It carries the current that charges the filter's C1 through R1 while preset is
high, and its output resistance is 60 to 100 Ω (see Results). The levels follow vdd in ratio, so
at 1.14 V they are 0.285 V and 0.855 V nominally, and at 1.26 V 0.315 V and 0.945 V. When en is low,
vpre is pulled to vss.

Note that vctrl under preset also depends on the filter's own preset gates. R1's charging current
passes the gate on in, and R3 passes part of that drop to vctrl, so vctrl can lag vpre by several
millivolts for a microsecond or two after a change of presel (see Results).

## Ports

| port | direction | function |
|---|---|---|
| en | in | high enables, low turns off both references, both start-ups and the string |
| presel1, presel0 | in | vpre select |
| iref_cp | out (sink) | 50 µA into cp's reference diode |
| vtail | out (sink) | 200 µA into the oscillator's reference |
| ibuf | out (sink) | 50 µA for clkbuf |
| idiv | out (sink) | 50 µA for divbuf |
| vtemp | out | about 0.33 to 0.65 V from -40 to 125 °C at tt, for the compensation varactors |
| vpre | out | filter preset level, low impedance |
| vth | out | refbuf's threshold, about 0.6 V, gate load only |
| vdd, vss | supply | |

## Testbench

benches/bias.sp ramps the supply through a 5 Ω rppd, first in 100 ns, then off for 5 µs, then in
100 µs. Each current output sinks from a diode-connected PMOS of its consumer's size on a steady
supply, and vpre drives the loop filter (lf) with its preset gates on. iref_cp therefore sinks from
a diode stand-in, not from the cp cell. A current passes when it is
within 5 % of its settled value 2 µs after each ramp. After the second ramp presel steps through 00,
01, 10 and 11, three microseconds apart. The testbench prints the levels, the time each takes to come
within 1 mV, the largest error of vpre and of vctrl 1 µs after a change, and the output resistance
from a 10 µA test current. iref_cp × R1 uses the resistance of an R1 copy (2 × 65.4 µm) read in the
same run. The testbench then repeats the fast ramp at -40 and 125 °C and prints iref_cp × R1,
vtemp and vth at both ends. Run it with

    signoff sim signoff/pll.toml bias --corner tt

## Results

Schematic with wire loads, `signoff sim signoff/pll.toml bias --corner NAME` at tt, slow and fast,
on the cells of commit c049bba (2026-12-24, with vth). The temperature ends are the testbench's own runs at -40 and 125 °C
with the corner's process, supply and passives.

| figure | tt | slow | fast |
|---|---|---|---|
| startup_ok | 1 | 1 | 1 |
| iref_cp (µA) | 49.8 | 44.2 | 56.1 |
| R1 copy (Ω) | 8486 | 9519 | 7570 |
| iref_cp × R1 at the corner (V) | 0.4225 | 0.4211 | 0.4250 |
| iref_cp × R1 at -40 °C (V) | 0.4224 | 0.4208 | 0.4250 |
| iref_cp × R1 at 125 °C (V) | 0.4302 | 0.4211 | 0.4388 |
| vtail (µA) | 199.7 | 178.0 | 224.9 |
| ibuf (µA) | 53.1 | 61.5 | 51.1 |
| vtemp at -40 / corner / 125 °C (V) | 0.327 / 0.433 / 0.647 | 0.313 / 0.612 / 0.612 | 0.343 / 0.343 / 0.688 |
| vpre at 00, 01, 10 (V) | 0.598, 0.299, 0.897 | 0.564, 0.276, 0.849 | 0.630, 0.316, 0.944 |
| vpre within 5 % after the 100 ns ramp (ns) | 7 | 26 | 6 |
| vpre within 1 mV after presel 01, 10, 11 (ns) | 498, 127, 423 | 867, 1050, 583 | 397, 142, 96 |
| largest vpre error 1 µs after a change (mV) | 0.70 | 1.09 | 0.46 |
| largest vctrl error 1 µs after a change (mV) | 5.2 | 9.1 | 2.7 |
| vpre output resistance (Ω) | 74 | 96 | 64 |
| vth at -40 / corner / 125 °C (V) | 0.622 / 0.616 / 0.612 | 0.623 / 0.605 / 0.605 | 0.623 / 0.623 / 0.617 |
| power (mW) | 0.43 | 0.46 | 0.44 |

startup_ok holds for the diode stand-in alone. At the top level iref_cp feeds the cp cell, whose
reference diode sits under a cascode biased from a copy of the same current, with a capacitor
holding that cascode's gate near vdd through power-up. With no current the cascode stays off, and
the pump's reference comes up only once leakage pulls its gate down. With the cp cell on iref_cp
the 5 % start therefore fails after the 100 ns ramp at every corner and after the 100 µs ramp at
fast, and the pump's reference can come up tens of microseconds after en.

iref_cp × R1 stays within -0.4 % and +3.9 % of tt over every corner and both temperature ends, so
the rest of the ±8 % window is left for the pump. The vctrl error 1 µs after a change is the drop of
R1's charging current across the filter's preset gates, which are part of lf. vpre sits 3 to 9 mV
below vdd/4, vdd/2 and 3 vdd/4 at slow and 2 to 3 mV below at tt, the amplifier's offset times its
gain of three.

## Drawing

The sheet is drawn from cells/drawing/bias.py with the project's drawing tool:

```
python3 tools/schematic/draw.py draw bias
```

The run netlisted the drawn sheet and the sheet it replaced, which held the same devices joined
only by labels, and compared them with netgen and the kit's setup ("Circuits match uniquely") and
instance by instance (every instance kept its nets and parameters), before it replaced the sheet.
The results above are from the drawn sheet.
