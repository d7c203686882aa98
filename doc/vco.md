# Oscillator

The oscillator is a complementary cross-coupled LC oscillator. An NMOS pair and a PMOS pair drive
the tank nodes lp and ln, and a PMOS cascode tail from vdd feeds the PMOS pair. The 1.2 nH coil
(coil_pi) is placed beside the cell, and the tank capacitance is a fixed cap_cmim, the 4-bit
switched bank (capbank) and three pairs of MOS varactors. The frequency rises with vctrl.

The tail is a 23:1 copy of a reference branch that takes the 200 µA which the bias block sinks out
of vtail. The reference is a self-biased cascode. Its two 32 µm PMOS devices are diode-connected
through about 1.1 kΩ of rppd, so vtail is the cascode gate and the mirror gate sits I·R above it.
Every current-setting device uses twice the least length (0.26 µm) for flicker noise. When en is
low, two PMOS switches pull the mirror gate and vtail to vdd and the tail carries no current.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| vco | lp, ln | inout | tank nodes |
| vco | vctrl | input | control voltage, 0.3 V to vdd - 0.3 V, frequency rises with it |
| vco | vtail | inout | reference node, the bias block sinks 200 µA |
| vco | en | input | high runs the oscillator, low stops the tail |
| vco | vdd, vss | supply | 1.2 V ±5 % |
| capbank | lp, ln | inout | tank nodes |
| capbank | band3 to band0 | input | band code, band 0 is the lowest frequency |
| capbank | vdd, vss | supply | supply of the bit inverters |

## Tank budget

At 2.0 GHz (band 9, mid-window, tt) the coil needs 5.3 pF across the tank. The fixed cap_cmim
(47.8 × 47.8 µm) gives 3.4 pF of it and the switched-in bank pairs 0.55 pF. The remaining 1.35 pF
is the transistors, the varactors, the bank's off state and the wire loads. Band 0 adds 1.38 pF
over band 15 in steps of 92 fF, and the varactors move the tank by 0.18 pF over the window.

About three quarters of the tank is MIM, so the slow and fast corners move the frequency by 2 to
4 %. The bank is therefore sized to cover 1.83 to 2.11 GHz at tt, which leaves 42 to 47 MHz
beyond each edge of the 1.925 to 2.015 GHz range at the slow and fast corners. The least bank
unit is 11.8 × 11.8 µm (about 210 fF a side) rather than the kit's 7 × 7 µm least size, because
a 7 µm unit steps the tank by only 35 fF and 15 such steps cannot span the MIM spread.

## Varactors

Each varactor is an sg13_lv_nmos (rfmode=1, 45 µm by 0.5 µm) with its source and drain on vctrl
and its body on vss. Its gate is coupled to a tank node through a 32 × 32 µm cap_cmim and biased
through 21 kΩ of rppd from a ladder tap. The ladder is two diode-connected NMOS devices (12 µm by
1 µm) in series with two 1 kΩ steps of rppd above them, fed by a cascoded quarter copy (50 µA) of
the reference current. Its taps (0.81, 0.86 and 0.91 V at tt) are referenced to ground and follow
the NMOS threshold, which is also what sets the varactors' step, rather than vdd. As vctrl rises,
the channel under each gate empties and the tank capacitance falls.

Note that this arrangement puts the capacitance step low in the window. The gain is close to
60 MHz/V at mid-window but falls towards the top of the window (see Measured results).

## Bank

Each bit is a pair of cap_cmim, one from each tank node, joined by a floating NMOS switch. The
switch gate is driven by the inverted bit from an inverter inside the cell, so a low bit switches
the pair in. Each plate is tied to the bit through 21 kΩ of rppd, so a switched-out plate sits at
vdd with its junctions reverse biased, and a switched-in plate sits at vss.

| bit | cap_cmim, each side | switch |
|---|---|---|
| band0 | 11.8 × 11.8 µm | 10 µm by 0.13 µm |
| band1 | 16.7 × 16.7 µm | 20 µm by 0.13 µm |
| band2 | 23.6 × 23.6 µm | 40 µm by 0.13 µm |
| band3 | 33.4 × 33.4 µm | 80 µm by 0.13 µm |

## Sizes

| device | size | reason |
|---|---|---|
| NMOS pair | 240 µm by 0.13 µm each | headroom for the tail at 1.14 V |
| PMOS pair | 480 µm by 0.13 µm each, body on the common source | headroom for the tail |
| tail | 736 µm by 0.26 µm | 23 × the reference, about 4.7 mA |
| tail cascode | 736 µm by 0.13 µm | |
| reference and its cascode | 32 µm by 0.26 µm | |
| fixed tank capacitor | cap_cmim 47.8 × 47.8 µm, lp to ln | sets the band centre |
| varactor | 45 µm by 0.5 µm, three a side | about 60 MHz/V at mid-window |
| varactor coupling | cap_cmim 32 × 32 µm | about five times the varactor |
| ladder copy | 8 µm by 0.26 µm, 50 µA | |
| ladder diodes | 12 µm by 1 µm, two in series | bottom tap near 0.8 V |

Until the cells are drawn, each schematic carries wire loads of 100 fF on lp and ln, 20 fF on
every other port and 1 fF on every inner node.

## Testbench

The testbench (benches/vco.sp) places the vco, the capbank and coil_pi, with 15 fF on each tank
node for the two buffer inputs. The band bits and en come from static sources through
sg13g2_inv_1 inverters, vctrl comes from a source through 1 kΩ of rppd, and vtail is loaded with
1.9 kΩ of rppd to vss in place of the bias block. Every run is a 20 ns transient from a 100 ps
current kick, with 10 ps steps (50 a cycle), and the frequency is taken from ten periods after
13 ns.

The testbench runs every band at the low end, the middle and the high end of the window. It then
takes the band whose mid-window frequency is nearest 2.0 GHz and runs it at vctrl 0.5 V and 0.7 V
for the gain, and at six equal steps across the window for the least and greatest slope.

The capacitance at vctrl is the charge that a 20 mV step of the vctrl source draws within 8 ns,
less the charge drawn in the same run without the step, divided by 20 mV. It is measured at
mid-window on the same band while the oscillator runs, so it is the average over the cycle.

Run it from the project root:

```
make build/netlist/vco.spice build/netlist/capbank.spice
signoff sim signoff/pll.toml vco --corner tt
```

A run at one corner takes about 5 minutes.

## Measured results

Schematic with wire loads, `signoff sim signoff/pll.toml vco --corner NAME`.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| fmin_ghz, band 0 at 0.3 V | 1.831 | 1.764 | 1.883 | at most 1.925 |
| fmax_ghz, band 15 at vdd - 0.3 V | 2.114 | 2.062 | 2.160 | at least 2.015 |
| overlap_min_mhz | 14.2 | 13.7 | 16.2 | at least 1 |
| band nearest 2.0 GHz at mid-window | 9 | 12 | 6 | |
| kvco_mhz_per_v, 0.5 to 0.7 V | 57.5 | 57.2 | 58.4 | |
| least slope over the window (MHz/V) | 8.1 | 11.4 | 9.2 | |
| greatest slope over the window (MHz/V) | 91.7 | 101.3 | 83.3 | |
| cvctrl_ff | 821 | 810 | 882 | |
| amplitude_v, differential peak, weakest band | 0.686 | 0.484 | 0.858 | |
| common_mode_v | 0.428 | 0.414 | 0.449 | |
| power_mw | 5.91 | 4.57 | 7.75 | 6 at tt |

The weakest band is band 0 at the low end of the window at every corner. The power includes the
200 µA reference branch, and at the slow and fast corners it follows the testbench's resistor
load on vtail, which stands in for the bias block.

## Open points

The gain varies by about 11:1 across the window at tt, against the 1.25:1 that the loop design
assumes where lock can fall. With the frequency rising with vctrl, the varactor gates need biases
of 1.0 to 1.3 V to centre their step in the window, which a ground-referenced node cannot reach
from a 1.14 V supply. A varactor turned round (gate on vctrl, source and drain on offset biases of
0.1, 0.3 and 0.5 V) held 54 to 67 MHz/V from 0.4 to 0.9 V in a hand run at tt (band 8), but its frequency
falls as vctrl rises.

The supply pushing is about -8.3 MHz/V at tt (band 9, vctrl 0.6 V, hand run with an ideal
200 µA on vtail), against 1.5 MHz/V in the ripple budget. The core gives about -3.5 MHz/V of it.
The rest is the varactor ladder, whose cascoded feed has too little headroom under a 0.91 V tap.

The capacitance at vctrl (0.81 to 0.88 pF over the corners) is larger than the 0.5 pF that the
first cut of the loop filter assumes.
