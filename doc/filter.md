# Loop filter

The filter is a passive third-order network of rppd and cap_cmim. The pump drives R1 in series
with C1, with C2 across them, and R3 passes the result to vctrl, where the oscillator's varactors
form the last capacitor. Two NMOS switches hold the pump node and vctrl at vmid while preset is
high.

| element | value | device |
|---|---|---|
| R1 | 8.5 kΩ | rppd, 2 × 65.5 µm |
| C1 | 57 pF | four cap_cmim of 97.4 × 97.4 µm |
| C2 | 0.25 pF | cap_cmim, 12.9 × 12.9 µm |
| R3 | 5 kΩ | rppd, 2 × 38.4 µm |
| C3 | 0.79 to 0.88 pF | the oscillator's varactors, measured by the oscillator bench |
| preset switches | 4 µm / 0.13 µm, two fingers | sg13_lv_nmos |

The values were set from the open loop G(s) = Icp/(2π) · Z(s) · Kvco/s / N · e^(-s Tref/2). The
zero sits at fc/6. R3 started at the plan's 10 kΩ against 0.5 pF and was halved once the
oscillator bench measured 0.82 pF at vctrl, which keeps the R3-C3 pole near 30 MHz. With Icp of
800 µA, Kvco of 60 MHz/V and C3 of 1 pF, the equation gives 1.5 to 2.7 MHz and at least 60.7°
over a gain spread of 0.75 to 1.35 at N = 31 and 32. These are design-equation figures; the model
rows that judge them are not built yet.

The oscillator's gain is far from flat across the window (about 92 MHz/V at the bottom and 8 MHz/V
at the top at tt). At the tt lock point of the loop bench (band 10, vctrl 0.44 V, about
89 MHz/V, Icp 840 µA) the same equation gives 3.0 MHz and 61°, above the 2.8 MHz limit. The
bandwidth rows must therefore wait for a linear varactor or a band rule that keeps lock in the
flat part of the window.

The preset switches see vmid (about vdd/2) on their sources, so each conducts with about 0.6 V of
gate overdrive at tt. The bias block's vmid divider charges C1 through them and R1 in about 1 µs.
