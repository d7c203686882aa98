# Bias

The bias block holds two references. A constant-gm core gives the buffer currents and vtemp, and a
current-mode bandgap built on rppd units equal to the filter's R1 gives the pump reference and the
oscillator's tail reference. A resistor string with a small multiplexer gives vpre, the preset
level of the loop filter.

## Constant-gm core

The core is two NMOS devices (M2 four times M1, 1 µm long) with an rppd of 2 × 34.5 µm in M2's
source and a PMOS mirror on top, about 21 µA a side at tt. Both mirrors are cascoded and
self-biased: R3 lifts the PMOS cascode gate pbc below pb, and Rn lifts the NMOS cascode gate nbc
above nb, so M1 to M4 keep their drain-source voltages when vdd moves. Without the cascodes the core
current followed vdd at about 43 %/V, which moved vtemp and through it the oscillator. A weak PMOS
(0.5 / 8 µm) pulls a start-up node high while the core is off, and that node pulls pb low until
M1's gate rises. ibuf and idiv are NMOS drains on M1's gate.

vtemp is a cascoded PMOS copy of the core current into about 20 kΩ of rppd, followed by about
100 kΩ and a 2 pF cap_cmim (0.24 µs). The core current goes as 1/(µR²), so vtemp rises with
temperature close to proportionally at tt (ratio 1.78 from -40 to 125 °C against 1.71 for an exact
PTAT voltage). It only drives the compensation varactors of the oscillator, which draw no DC current.

## Pump and oscillator reference

The current-mode bandgap works on pnpMPA devices (one emitter against four). Three equal PMOS
sources (4 / 2 µm) feed the single pnp with a string of twelve R1 units across it, and one R1 unit
in series with the four pnp, also with twelve R1 units across. Every resistor is an rppd of
2 × 65.4 µm. The branch current is Vbe/(12 R) + VT ln 4 / R, so the current times an R1 unit
depends only on resistor ratios, Vbe and VT, and with four emitters the two terms cancel in
temperature. The amplifier compares taps four units above vss on both strings, and its output
drives Mg into the master diode Mgd of the three sources. A second start-up pulls the master's gate
low until the reference diode Mr conducts.

The third source feeds the reference diode Mr through its cascode Mrc, which Rr biases in the same
way as the core's cascodes. Both outputs copy Mr with their own cascodes, so that they keep their
ratio at any output voltage:

| output | copy of Mr | current at tt |
|---|---|---|
| iref_cp | 8 fingers of 4 µm | 49.6 µA |
| vtail | 32 fingers of 4 µm | 198 µA |

vtail used to come from the constant-gm core, whose current rises from about 155 to 268 µA between
-40 and 125 °C. That moved the oscillator's amplitude and with it its frequency. The bandgap copy is
flat within about 2 % over temperature, and its cascode keeps it within 0.02 %/V of the supply.

## vpre

vpre is the filter's preset level. A string of four equal rppd resistors (6 kΩ each) from vdd to an
NMOS switch on en gives vdd/4, vdd/2 and 3vdd/4. Two levels of transmission gates pick one of them:
presel0 chooses within a pair, presel1 chooses the pair.

| presel1 | presel0 | vpre |
|---|---|---|
| 0 | 0 | vdd/2 |
| 0 | 1 | vdd/4, about 0.3 V |
| 1 | 0 | 3 vdd/4, about vdd - 0.3 V |
| 1 | 1 | vdd/2 |

The ends follow vdd in ratio, so at 1.14 V they are 0.285 V and 0.855 V, and at 1.26 V 0.315 V and
0.945 V, 15 mV beyond the control window at the low supply. The source impedance is about 7 kΩ, so
the filter's 57 pF settles with a time constant near 0.4 µs. Allow 2.5 µs after a change of presel
before a count that depends on vpre (see Results).

## Ports

| port | direction | function |
|---|---|---|
| en | in | high enables, low turns off both references, both start-ups and the string |
| presel1, presel0 | in | vpre select |
| iref_cp | out (sink) | 50 µA into cp's reference diode |
| vtail | out (sink) | 200 µA into the oscillator's reference |
| ibuf | out (sink) | 50 µA for clkbuf |
| idiv | out (sink) | 50 µA for divbuf |
| vtemp | out | about 0.35 to 0.63 V from -40 to 125 °C at tt, for the compensation varactors |
| vpre | out | filter preset level |
| vdd, vss | supply | |

## Testbench

benches/bias.sp ramps the supply through a 5 Ω rppd, first in 100 ns, then off for 5 µs, then in
100 µs. Each current output sinks from a diode-connected PMOS of its consumer's size on a steady
supply, and vpre carries the filter's 57 pF. A current passes when it is within 5 % of its settled
value 2 µs after each ramp. After the second ramp presel steps through 00, 01, 10 and 11, three
microseconds apart, and a 10 µA test current on vpre gives its source impedance. iref_cp × R1 uses
the resistance of an R1 copy read in the same run. The testbench then repeats the fast ramp at -40
and 125 °C and prints iref_cp × R1 and vtemp at both ends. Run it with

    signoff sim signoff/pll.toml bias --corner tt

## Results

RESULTS_TABLE

## Drawing

DRAWING_RUN
