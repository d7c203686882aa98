# Oscillator: gain falls at the bottom of the window when slow and cold

Seen: at the slow_cold crossing (ss, 1.14 V, -40 °C, worst-case passives) the oscillator bench
gives kvco_lock_ratio = 1.67, against at most 1.25 where lock can fall. Every other figure of the
bench meets its limit there. The band that the search picks for N = 32 (band 13) runs at 2.0169,
2.0089, 1.9980, 1.9859 and 1.9741 GHz at vctrl 0.300, 0.435, 0.570, 0.705 and 0.840 V, so its
segment gains are 59.6, 80.5, 89.5 and 88.0 MHz/V. The bench's cubic through those points gives
54 MHz/V at the lower end of the lock reach (0.34 V) and 91 MHz/V at 0.70 V. Band 10 (N = 31)
has the same shape (58.1 to 85.7 MHz/V). At the slow corner, which has the same process, supply
and passives at 125 °C, the oscillator's document gives a ratio of 1.18 and segment gains of 72 to
88 MHz/V. The run is `signoff sim benches/crossings.toml vco --corner slow_cold,... -j 2` on the
merged schematics, and the curve was read from its vco_t-40 file with the bench's own sweep
function.

Likely cause: each varactor segment adds its capacitance where vctrl passes its offset plus a
threshold. At ss and -40 °C the sg13_lv threshold is at its highest, so every step moves up the
window, and the lowest segment (offset 0 V) no longer covers the bottom of it. The gain near 0.3 V
then comes mostly from the tail of that one segment. The lock reach at slow_cold is also the
widest of any condition (0.23 V), because the weaker-half gain that divides it is lower.

Fix: none made here, since the crossings change no design. The segment offsets are fixed against
ground, so a smaller offset for segment 0 (or one that tracks the NMOS threshold, as gc does for
the compensation pair) would move the lowest step back into the window when cold. Note that the
slow corner's own oscillator run already holds this condition in its -40 °C file, but the bench
judges the gain at the corner's own temperature only, and the loop model's rows run the slow
corner at -40 °C as well.

## Attempts

### First attempt: a wider segment 0

Segment 0's varactor was widened from 65 µm (32 fingers) to 84 µm (42 fingers) on each side, so
that the tail of its step adds more gain at the bottom of the window when the threshold is high.
The sheet was drawn from the description and checked against the old netlist with only those two
sizes changed. Both runs are on the schematic with wire loads, on the cells of commit fc53ed9 with
the change, on 2026-12-24:

    signoff sim benches/crossings.toml vco --corner slow_cold -j 1 --out build/vco1
    signoff sim signoff/pll.toml vco --corner tt -j 1 --out build/vco1tt

| figure | slow_cold before | slow_cold | tt before | tt |
|---|---|---|---|---|
| fmin_ghz (row vco_low_edge) | 1.7553 | 1.7523 | 1.8130 | 1.8085 |
| fmax_ghz (row vco_high_edge) | 2.0594 | 2.0586 | 2.1166 | 2.1126 |
| overlap_min_mhz (row vco_band_overlap) | 19.5 | 21.8 | 25.6 | 27.0 |
| temp_hold_margin_mhz (row band_temperature_hold) | 16.9 | 16.0 | 15.5 | 16.1 |
| band picked for N = 32, N = 31 | 13, 10 | 13, 10 | 10, 7 | 11, 7 |
| kvco_min / _mid / _max (MHz/V) | 59.6 / 85.0 / 89.5 | 66.4 / 91.4 / 92.6 | 69.2 / 85.2 / 87.8 | 75.8 / 88.4 / 92.6 |
| lock_reach_v | 0.232 | 0.199 | 0.184 | 0.185 |
| kvco_lock_ratio (at most 1.25) | 1.67 | 1.39 | 1.14 | 1.16 |
| drift_max_mhz (at most 4) | 3.13 | 2.47 | 2.43 | 2.48 |

The "before" columns are from the oscillator's crossing runs in the corners document (cells of
commit bd6d42c) and from the note 'Oscillator bench: CPU time' at tt. The slow_cold column before
was read by the bench as it stood before its warping correction and shorter dwells, so its
frequencies read 2 to 3 MHz low and its gains may differ by about 1.5 % from today's bench. A
rerun of the unchanged cells at slow_cold was not made. Band 13 at slow_cold now runs
at 2.0160, 2.0071, 1.9949, 1.9824 and 1.9705 GHz at vctrl 0.300, 0.435, 0.570, 0.705 and 0.840 V
(segment gains 66.4, 90.3, 92.6 and 88.2 MHz/V).

The ratio fell from 1.67 to 1.39 but still misses 1.25. The wider segment raised the whole upper
curve as well as its bottom, so the gain next to mid-window rose by 3.9 % at tt (88.4 against
85.2 MHz/V) and by about 7.6 % at slow_cold against the older reading. The change was reverted. The slow and fast corners were not
run for it, because the crossing case was not met.

A wider segment 0 alone cannot reach 1.25 within the 5 % allowed on the gain at the lock point,
since the bottom gain has to rise by about a third while mid-window stays put. The next attempt
should move gain from segment 1 to segment 0 (for example 84 µm and 30 µm), or lower t1 so that
segment 1 steps in earlier when cold. No second run was made before the branch's deadline.
