# Bias

The bias contains two references. A constant-gm core feeds the VCO tail and both buffers, and a
current-mode bandgap on rppd units equal to the filter's R1 feeds the pump.

## Constant-gm core

The core is two NMOS (M2 four times M1, 1 µm long) with an rppd of 2 × 34.5 µm in M2's source and
a PMOS mirror on top. Each side carries about 25 µA at tt. A weak PMOS (0.5 / 8 µm) pulls a
start-up node high while the core is off, and that node pulls the PMOS gate low until M1's gate
rises. vtail, ibuf and idiv are NMOS drains that share M1's gate and its 4 µm finger. Note that
these currents follow 1/(µR²), from 121 µA (slow, -40 °C) to 330 µA (fast, 125 °C) for vtail.

## Pump reference

iref_cp comes from a current-mode bandgap built on pnpMPA devices (one emitter against four).
Three equal PMOS sources (4 / 2 µm) feed the single pnp with a string of twelve R1 units across it,
and one R1 unit in series with the four pnp, also with twelve R1 units across. Every resistor is
an rppd of 2 × 65.4 µm, the same device as R1. The branch current is Vbe/(12 R) + VT ln 4 / R, so
iref_cp × R1 depends only on resistor ratios and on Vbe and VT. With four emitters the two terms
cancel in temperature.

The amplifier compares taps four units above vss on both strings, which keeps its PMOS input pair
inside 1.14 V. Its output drives an NMOS (Mg) into a PMOS diode (Mgd) that is the master of the
three sources. Because that diode follows vdd, the first stage stays balanced at any supply, and
its tail is a copy of the reference current, so the offset stays below 1 mV. A second start-up
branch pulls the PMOS gate low until the reference diode Mr conducts. A copy of the branch current
goes into Mr (two fingers) and out through seven fingers to iref_cp.

## Ports

| port | direction | function |
|---|---|---|
| en | in | high enables, low turns off both references, both start-ups and vmid |
| iref_cp | out (sink) | 50 µA into cp's reference diode |
| vtail | out (sink) | 200 µA into the VCO's diode-connected PMOS |
| ibuf | out (sink) | 50 µA for clkbuf |
| idiv | out (sink) | 50 µA for divbuf |
| vmid | out | about vdd/2 for the filter preset |
| vdd, vss | supply | |

vmid is a divider of two 12 kΩ rppd resistors with an NMOS switch at the bottom, a 6 kΩ source. It
charges the filter's 57 pF to within 5 % in 714 ns at tt (894 ns slow, 564 ns fast) after a 100 ns
supply ramp, so preset must stay high for at least 1 µs after en rises.

## Testbench

benches/bias.sp ramps the supply through a 5 Ω rppd, first in 100 ns, then off for 5 µs, then in
100 µs. Each output sinks from a diode-connected PMOS of its consumer's size on a steady supply. A
current passes when it is within 5 % of its settled value 2 µs after each ramp. iref_cp × R1 uses
the resistance of an R1 copy read in the same run. Run it with

    signoff sim signoff/pll.toml bias --corner tt
    signoff sim signoff/pll.toml bias --corner tt --at temp=-40,125

## Results

| corner, temperature | startup_ok | iref_cp (µA) | R1 copy (Ω) | iref_cp × R1 (V) | against tt | vtail (µA) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 1 | 51.96 | 8486 | 0.4410 | 1.000 | 195 | 0.205 |
| tt, -40 °C | 1 | 52.47 | 8407 | 0.4411 | 1.000 | 155 | 0.196 |
| tt, 125 °C | 1 | 51.71 | 8656 | 0.4476 | 1.015 | 268 | 0.223 |
| slow, 125 °C | 1 | 44.44 | 9519 | 0.4230 | 0.959 | 216 | 0.183 |
| slow, -40 °C | 1 | 44.66 | 9244 | 0.4129 | 0.936 | 121 | 0.161 |
| fast, -40 °C | 1 | 61.71 | 7570 | 0.4672 | 1.059 | 197 | 0.238 |
| fast, 125 °C | 1 | 60.11 | 7794 | 0.4685 | 1.062 | 330 | 0.274 |

iref_cp × R1 stays within -6.4 % and +6.2 % of tt. The pump multiplies iref by 16.0 at code 3 at
every corner (within 0.2 %), so Icp × R1 has the same spread, 7.06 V at tt. The rest of the ±8 %
window is left for the pump's up-down mismatch. The spread that remains follows the process more
than the temperature. It comes from the pnp's Vbe corner and from the PMOS copy, whose drain sits
at 0.4 V while the sources it copies sit near a Vbe.
