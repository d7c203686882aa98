# modulus-harbor datasheet

modulus-harbor is a 2 GHz integer-N sampling-clock PLL in IHP SG13G2 (sg13_lv devices) for a 2 GS/s
data converter. It runs from one 1.2 V ±5 % supply over -40 to 125 °C, locks a complementary LC
oscillator to a 62.5 MHz reference through the divide-by-4/5 counter of Yang, Dehng and Liu, and
drives a 150 fF sampling-switch load.

Every figure below comes from the schematic with estimated wire loads. No block is drawn yet, so no
figure comes from an extracted layout, and no figure comes from the loop model, which is not built
yet. The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, worst-case resistors and
capacitors) and fast (ff, 1.26 V, -40 °C, best-case resistors and capacitors).

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V ±5 % |
| temperature | -40 to 125 °C |
| reference | 62.5 MHz CMOS |
| division | N = 4P + S, N = 32 (2.000 GHz) and N = 31 (1.9375 GHz) |
| pump current | 200 µA × (code + 1), default code 3 |
| output load | 150 fF |

## Figures

Runs: *block* is `signoff run signoff/pll.toml` at the three corners, *loop* is the loop bench
(`signoff sim signoff/pll.toml loop`) at each corner, *hand* is a run by hand named in the linked
document.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| settled edge offset, last 32 reference cycles | 36.6 ps | 35.6 ps | 1.0 ps | ≤ 50 ps | loop, settling run |
| frequency error, last 64 reference cycles | 0.06 ppm | 0.10 ppm | 0.06 ppm | ≤ 20 ppm | loop, settling run |
| time to stay within 50 ps after a 2 ns step | 0.77 µs | 1.17 µs | 0.71 µs | | loop, settling run |
| output cycles in each divider period | 32 (10 periods) | | 32 (10 periods) | 32 | loop, transistor cycles |
| control voltage in lock | 0.44 V | | 0.43 V | 0.3 to vdd - 0.3 V | loop, settling run |
| capacitance at vctrl (fit) | 0.58 pF | 1.20 pF | 0.66 pF | | loop, oscillator fit |

The settling run has the bias, PFD, pump and filter on transistors and the oscillator and divider
behavioural, fitted at the corner. The cycle runs are the whole loop on transistors.


| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at vctrl 0.3 V | 1.831 GHz | 1.764 GHz | 1.883 GHz | ≤ 1.925 GHz | block, vco |
| highest frequency, band 15 at vdd - 0.3 V | 2.114 GHz | 2.062 GHz | 2.160 GHz | ≥ 2.015 GHz | block, vco |
| smallest band overlap | 14.2 MHz | 13.7 MHz | 16.2 MHz | ≥ 1 MHz | block, vco |
| Kvco at mid-window (0.5 to 0.7 V) | 57.5 MHz/V | 57.2 MHz/V | 58.4 MHz/V | | block, vco |
| Kvco, least and greatest over the window | 8.1, 91.7 MHz/V | 11.4, 101.3 MHz/V | 9.2, 83.3 MHz/V | | block, vco |
| tank amplitude, weakest band (differential peak) | 0.69 V | 0.48 V | 0.86 V | | block, vco |
| coil Q at 2.0 GHz | 9.999 | | | 9.9 to 10.1 | block, coil |
| prescaler errors at 2.4 GHz, 1.14 V, 125 °C, ÷4 and ÷5 | 0, 0 | 0, 0 | 0, 0 | 0 | block, prescaler (66 periods each) |
| prescaler node order, MC = 0 and MC = 1 | met | met | met | | block, prescaler_order |
| MCx decision after its input edge | 245 ps | 317 ps | 184 ps | 417 ps | block, prescaler_order |
| clock duty cycle at 150 fF | 50.4 % | 52.4 % | 49.1 % | 45 to 55 % | block, buffer |
| clock 20-80 % edge at 150 fF | 38.2 ps | 58.2 ps | 26.8 ps | ≤ 60 ps | block, buffer |
| clkbuf delay against supply | 0.073 ps/mV | 0.13 ps/mV | 0.043 ps/mV | 0.05 ps/mV (plan) | block, buffer |
| divbuf delay against supply | 0.083 ps/mV | 0.16 ps/mV | 0.048 ps/mV | 0.05 ps/mV (plan) | block, buffer |
| bias start-up after 100 ns and 100 µs ramps | met | met | met | within 5 % | block, bias |
| pump reference Icp · R1 | 0.441 V | 0.423 V | 0.467 V | ±8 % of tt (plan) | block, bias |
| pump current at code 3, out 0.6 V, up and down | 840, 855 µA | 702, 717 µA | 1042, 1060 µA | | hand, doc/pump.md |
| PFD overlap at zero phase error | 396 ps | 524 ps | 277 ps | 200 to 450 ps (plan) | hand, doc/pump.md |

The slow and fast overlaps were measured before the PFD's dn outputs were changed (see
doc/notes/pump-static-offset.md). Icp · R1 also stays within -6.4 % and +6.2 % of tt at both
temperature ends of every corner (hand runs of the bias bench, doc/bias.md).

## Power at tt

| block | power | run |
|---|---|---|
| whole loop, locked | 12.2 mW (limit 36 mW) | loop, transistor cycles |
| oscillator | 5.9 mW | block, vco |
| clkbuf | 3.0 mW | block, buffer |
| divbuf | 1.5 mW | block, buffer |
| pump and PFD | 1.7 mW | hand, doc/pump.md |
| prescaler | 0.36 mW | block, prescaler_order |
| bias | 0.21 mW | block, bias |
