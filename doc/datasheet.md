# modulus-harbor datasheet

modulus-harbor is a 2 GHz integer-N sampling-clock PLL in IHP SG13G2 (sg13_lv devices) for a 2 GS/s
data converter. It runs from one 1.2 V ±5 % supply over -40 to 125 °C, locks a complementary LC
oscillator to a 62.5 MHz reference through the divide-by-4/5 counter of Yang, Dehng and Liu, and
drives a 150 fF sampling-switch load.

Every figure below comes from the schematics with estimated wire loads, or from the loop model
fitted to them at the corner, except the prescaler's and the divider's, which come from the
prescaler's extracted layout (doc/prescaler.md) as the last column says.
The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, worst-case resistors and capacitors)
and fast (ff, 1.26 V, -40 °C, best-case resistors and capacitors); the rows that the specification
judges at both temperature ends also run each corner at -40 and 125 °C.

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

Runs: *CI run* is the whole `bash .ci/run` on a clean clone of commit 85798f2 on 2026-12-23, whose
`signoff run signoff/pll.toml` judged every row at every corner; *whole run* is `signoff run
signoff/pll.toml -j 6 --out build/signoff-full` on 2026-12-22 on the cells of commit bd6d42c,
before the CML retime, and is named only where the CI run prints no such figure; *CI run 2541474*
is the clean-clone run of commit 2541474 on 2026-12-23, the first on the extracted prescaler; *hand* is a run
by hand named in the linked document (the pump, lockdet and push benches carry no row, so signoff
does not run them).

### Loop

| figure | tt | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| loop bandwidth, -40 °C and 125 °C | 2.17 to 2.23, 2.09 to 2.11 MHz | 2.14 to 2.20, 2.18 to 2.26 MHz | 2.14 to 2.21, 2.01 to 2.10 MHz | 1.4 to 2.8 MHz | CI run, model_loop |
| phase margin, -40 °C and 125 °C | 63.9°, 63.8° | 67.7°, 66.2° | 62.6°, 62.7° | ≥ 55° | CI run, model_loop |
| jitter, 10 kHz to 31 MHz (estimate) | 491 fs | 675 fs | 384 fs | ≤ 1500 fs | CI run, model |
| supply ripple jitter | 5.40 ps | 9.26 ps | 3.43 ps | ≤ 8 ps (not met at slow) | CI run, model |
| lock time from power-up: oscillator start, 160-cycle wait and band search | 16.7 µs | 17.8 µs | 16.2 µs | ≤ 25 µs | clean-clone CI run of 55854c6 (2026-12-24), model with the start bench's transistor start |
| band searched, N = 32 | 11 | 13 | 8 | | CI run, loop |
| settled edge offset, last 32 reference cycles | 26.6 ps | 20.8 ps | 22.7 ps | ≤ 50 ps | CI run, loop settling run |
| settled edge offset at N = 31 (band 7) | 23.6 ps | | | ≤ 50 ps | CI run, loop_n31 |
| frequency error, last 64 reference cycles | 0.41 ppm | 2.65 ppm | 0.03 ppm | ≤ 20 ppm | CI run, loop settling run |
| lock flag from the logic (d_cosim), time it rose (release at 0.21 µs) | 1.38 µs | 1.33 µs | 1.38 µs | flag set | CI run, loop settling run |
| model against transistors, 2 ns step | 3.41 % | 2.94 % | 4.30 % | ≤ 20 % | CI run, loop |
| control voltage in lock | 0.638 V | 0.479 V | 0.622 V | 0.3 to vdd - 0.3 V | CI run, loop settling run |
| capacitance at vctrl at the lock voltage | 1.69 pF | 1.33 pF | 1.77 pF | | CI run, loop fit runs |
| output cycles in each of ten divider periods | 32 | 32 | 32 | 32 | CI run, loop cycle run |
| phase error, start / after one / after ten cycles | 150 / 142 / 80 ps | 150 / 147 / 128 ps | 151 / 140 / 54 ps | shrinking | CI run, loop cycle run |
| whole loop power, locked | 15.1 mW | 13.2 mW | 17.4 mW | ≤ 36 mW at tt | CI run, loop cycle run |

The settling run has the bias, PFD, pump, filter and lock detector on transistors, the logic
through d_cosim, and the oscillator and divider behavioural, fitted at the corner. The cycle runs
are the whole loop on transistors.

### Blocks

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at vdd - 0.3 V | 1.813 GHz | 1.759 GHz | 1.865 GHz | ≤ 1.925 GHz | CI run, vco |
| highest frequency, band 15 at 0.3 V | 2.117 GHz | 2.065 GHz | 2.161 GHz | ≥ 2.015 GHz | CI run, vco |
| smallest band overlap | 25.6 MHz | 19.5 MHz | 30.3 MHz | ≥ 1 MHz | CI run, vco |
| band hold margin over temperature | 15.5 MHz | 15.7 MHz | 14.5 MHz | ≥ 0 MHz | CI run, vco |
| Kvco over the weaker half, N = 32 | 78.2 MHz/V | 80.2 MHz/V | 72.6 MHz/V | ≥ 65 MHz/V (plan) | whole run, vco (before the bench undid the frequency warping) |
| Kvco ratio where lock can fall | 1.14 | 1.19 | 1.18 | ≤ 1.25 (plan) | CI run, vco |
| fixed-band drift, -40 to 125 °C, largest | 2.4 MHz | 3.1 MHz | 2.2 MHz | ≤ 4 MHz (plan) | CI run, vco |
| capacitance at vctrl, mid-window | 1.64 pF | 1.55 pF | 1.81 pF | | CI run, vco |
| tank amplitude, weakest band (differential peak) | 0.68 V | 0.56 V | 0.75 V | | CI run, vco |
| coil Q at 2.0 GHz | 9.999 | 9.999 | 9.999 | 9.9 to 10.1 | CI run, coil |
| prescaler errors at 2.4 GHz, 1.14 V, 125 °C, ÷4 and ÷5 | 0, 0 | 0, 0 | 0, 0 | 0 | CI run 2541474, prescaler (66 periods each), extracted |
| prescaler node order, MC = 0 and MC = 1 | met | met | met | the letter's order | CI run 2541474, prescaler_order, extracted |
| MCx decision after its input edge | 249 ps | 321 ps | 185 ps | | hand, prescaler_order, extracted (doc/prescaler.md) |
| highest prescaler input that divides by 4 and 5, slow corner | | 2.50 GHz | | | hand, prescaler_speed, extracted (doc/prescaler.md) |
| divider errors at 2.4 GHz, N = 32 and 31 | 0, 0 | 0, 0 | 0, 0 | 0 | CI run 2541474, divider (67 to 69 periods), extracted prescaler |
| CML retime window after / before its sampling crossing, 2.4 GHz | 231 / 150 ps | 313 / 60 ps | 165 / 229 ps | | CI run, divider |
| fcount count at 2.4 GHz (expected) | 100 (100) | 100 (100) | 100 (100) | exact | CI run, divider |
| clock duty cycle at 150 fF | 50.4 % | 52.4 % | 49.1 % | 45 to 55 % | CI run, buffer |
| clock 20-80 % edge at 150 fF | 38.2 ps | 58.2 ps | 26.8 ps | ≤ 60 ps | CI run, buffer |
| clkbuf delay against supply | 0.073 ps/mV | 0.13 ps/mV | 0.043 ps/mV | 0.05 ps/mV (plan) | CI run, buffer |
| divbuf delay against supply | 0.087 ps/mV | 0.17 ps/mV | 0.051 ps/mV | part of 0.08 ps/mV (plan) | CI run, buffer |
| divbuf edge | 40.4 ps | 64.6 ps | 28.9 ps | 40 ps (document) | CI run, buffer |
| bias start-up after 100 ns and 100 µs ramps | met | met | met | within 5 % | CI run, bias |
| pump reference Icp · R1 | 0.423 V | 0.421 V | 0.425 V | ±8 % of tt (plan) | whole run, bias |
| vpre at presel 00 / 01 / 10 | 0.598 / 0.299 / 0.897 V | 0.564 / 0.276 / 0.849 V | 0.630 / 0.316 / 0.944 V | vdd/2, 0.3 V, vdd - 0.3 V | whole run, bias |
| pump current at code 3, vdd/2, up and down | 840, 841 µA | 702, 702 µA | 1042, 1042 µA | | hand, doc/pump.md |
| worst up/down mismatch over the window | 0.43 % | 0.77 % | 0.26 % | ≤ 1 % | hand, doc/pump.md |
| PFD overlap at zero phase error | 391 ps | 554 ps | 287 ps | | hand, doc/pump.md |
| RESET_B low over the slow Liberty's minimum pulse | 2.04 | 2.58 | 1.55 | ≥ 1.5 | hand, doc/pump.md |
| lockdet threshold, ref ahead / div ahead | +1.04 / -1.12 ns | +1.12 / -1.20 ns | +0.88 / -0.96 ns | about 1 ns | hand, doc/pump.md |

Misses of the plan's and the documents' own limits (not rows of the specification) are on
signoff/pending, with those found at the corner crossings (doc/corners.md).

## Power at tt

| block | power | run |
|---|---|---|
| whole loop, locked | 15.1 mW (limit 36 mW) | CI run, loop cycle run |
| oscillator | 6.1 mW | CI run, vco |
| clkbuf | 3.0 mW | whole run, buffer |
| divbuf | 1.5 mW | whole run, buffer |
| pump | 1.73 mW | hand, doc/pump.md |
| PFD | 0.063 mW | hand, doc/pump.md |
| bias | 0.42 mW | whole run, bias |
| fcount, counting at 600 MHz | 0.10 mW | CI run, divider |
