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
segment 1 steps in earlier when cold.

### Attempt 2: gain moved from segment 1 to segment 0

Segment 0 was widened to 84 µm (42 fingers) and segment 1 narrowed from 45 µm to 30 µm (15
fingers) on each side. The sheet was drawn from the description against the old netlist with only
those four sizes changed. The run is on the schematic with wire loads, on the cells of commit
e21bc1c with the change, on 2026-12-24 (10.4 CPU minutes):

    signoff sim benches/crossings.toml vco --corner slow_cold -j 1 --out build/vco2

| figure | slow_cold |
|---|---|
| fmin_ghz (row vco_low_edge) | 1.7572 |
| fmax_ghz (row vco_high_edge) | 2.0607 |
| overlap_min_mhz (row vco_band_overlap) | 18.3 |
| temp_hold_margin_mhz (row band_temperature_hold) | 15.2 |
| band picked for N = 32, N = 31 | 13, 10 |
| kvco_min / _mid / _max (MHz/V) | 61.1 / 83.0 / 83.9 |
| lock_reach_v | 0.224 |
| kvco_lock_ratio (at most 1.25) | 1.48 |
| drift_max_mhz (at most 4) | 2.95 |

The ratio came out at 1.48, worse than the first attempt. A narrower segment 1 lowers the gain over
the whole window when cold, not only at its top, so the weaker-half gain falls and the reach of lock
widens. The change was reverted without runs at the sign-off corners.

### Sensitivity sweeps

Before the third attempt, the shape of the gain was measured against each size by hand runs of a
reduced deck (build/quick, not committed). It is the oscillator bench's circuit with one band held
and vctrl stepped over ten points from 0.3 V to vdd - 0.3 V, 40 ns apiece, read over the last 5 ns
as the bench does. Each segment width was moved on its own (segment 0 by +19 µm and the others by
-15 or -10 µm), and t1 was moved down by about 0.06 V (RL1 3.3 µm and RL2 6.5 µm long, t2 and t3
kept). The sweeps ran band 13 at slow_cold and band 10 at tt, one ngspice thread each, 2.5 to
3.2 CPU minutes a run. The unchanged cells repeat the bench within its reading: ratio 1.65 at
slow_cold and 1.12 at tt on the bench's five points.

From these sweeps a sum of each change's effect gave the figures of a size set, and it predicted
the second attempt within 0.03 on the ratio and 0.1 MHz/V on the mid-window gain. The sweeps show
that only segment 0 and a lower t1 raise the bottom of the window when cold. Both also raise the
bottom at tt and lower its top, so a wider segment 3, which acts only near the top at tt and above
the window when cold, has to restore the top.

### Attempt 3: a wider segment 0, an earlier segment 1 and a wider segment 3

The size set was picked from the sweeps to keep both the cold curve and the tt curve within about
1.2:1, with the gain next to mid-window at tt within 3 % of today's. Each side's varactors became
95 µm (47 fingers) for segment 0 and 56 µm (28 fingers) for segment 3, and segment 2 went from
38 µm to 31 µm (15 fingers). Segment 1 keeps 45 µm. RL1 was shortened to 3.3 µm and RL2
lengthened to 6.5 µm, so t1 falls from about 0.18 V to 0.12 V while t2 and t3 stay where they
were. Direct sweeps of this set before the bench runs gave ratios of 1.18, 1.20, 1.22 and 1.23 at
slow_cold, tt, slow and fast on the bench's five points.

The sheet was drawn from the description against the old netlist with those eight values changed.
Every run is on the schematic with wire loads, on the cells of commit e21bc1c with the change, on
2026-12-24:

    signoff sim benches/crossings.toml vco --corner slow_cold -j 1 --out build/vco3
    signoff sim signoff/pll.toml vco --corner tt -j 1 --out build/vcoKeepTT
    signoff sim signoff/pll.toml vco --corner slow -j 1 --out build/vcoKeepSlow
    signoff sim signoff/pll.toml vco --corner fast -j 1 --out build/vcoKeepFast

The "before" figures at tt, slow and fast are those of the note 'Oscillator bench: CPU time' (cells
of 9ea9cad, which the oscillator, bank and bias still have today). The slow_cold column before is
the crossing run in the corners document.

| figure | slow_cold before | slow_cold | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz (row vco_low_edge) | 1.7553 | 1.7484 | 1.8130 | 1.8048 | 1.7594 | 1.7514 | 1.8652 | 1.8572 |
| fmax_ghz (row vco_high_edge) | 2.0594 | 2.0543 | 2.1166 | 2.1076 | 2.0654 | 2.0561 | 2.1610 | 2.1521 |
| overlap_min_mhz (row vco_band_overlap) | 19.5 | 22.9 | 25.6 | 26.9 | 19.5 | 20.6 | 30.3 | 31.2 |
| temp_hold_margin_mhz (row band_temperature_hold) | 16.9 | 11.6 | 15.5 | 17.4 | 15.7 | 11.7 | 14.5 | 20.9 |
| band picked for N = 32, N = 31 | 13, 10 | 14, 10 | 10, 7 | 11, 7 | 13, 10 | 14, 10 | 8, 4 | 8, 4 |
| kvco_mid_mhz_per_v, gain next to mid-window | 85.0 | 94.9 | 85.15 | 86.69 | 86.09 | 88.60 | 82.71 | 80.64 |
| change of that gain | | +11.7 % | | +1.8 % | | +2.9 % | | -2.5 % |
| kvco_min / _max (MHz/V) | 59.6 / 89.5 | 80.5 / 99.8 | 69.2 / 87.8 | 72.6 / 92.0 | 71.1 / 89.8 | 73.9 / 93.0 | 67.0 / 86.8 | 65.5 / 86.6 |
| gain over the weaker half, N = 32 and N = 31 (MHz/V) | 70.0, 66.9 | 86.3, 81.5 | 78.5, 74.7 | 77.0, 71.1 | 80.5, 76.2 | 80.7, 73.4 | 72.8, 68.3 | 70.1, 65.8 |
| lock_reach_v | 0.232 | 0.190 | 0.184 | 0.188 | 0.205 | 0.209 | 0.187 | 0.194 |
| kvco_lock_ratio (at most 1.25) | 1.67 | 1.18 | 1.14 | 1.22 | 1.195 | 1.247 | 1.177 | 1.235 |
| drift_max_mhz (at most 4) | 3.13 | 3.01 | 2.43 | 2.17 | 3.15 | 2.95 | 2.19 | 2.27 |
| cvctrl_ff, mid-window | 1351 | 1732 | 1643 | 2099 | 1546 | 1983 | 1812 | 2315 |
| cvctrl over the window (fF) | 1056 to 1820 | 1353 to 2325 | 1212 to 2109 | 1515 to 2637 | 1157 to 1960 | 1460 to 2441 | 1310 to 2315 | 1628 to 2878 |
| CPU of the run (min) | | 9.8 | | 14.9 | | 10.7 | | 10.3 |

The crossing case is met, with a ratio of 1.18 at slow_cold, and every row of the oscillator bench
still holds at tt, slow and fast. The gain next to mid-window stays within 3 % of today's at the
three corners, and the ratio and drift stay inside the oscillator's own limits there. Note that the ratio at slow is now 1.247 against 1.25, so any later change that tilts the
curve at slow must be checked against it.

Two things move that the loop sees and that were not judged here, because the loop bench was not
run. The capacitance at vctrl, which is the loop filter's last capacitor, rose by about 28 % at
every corner (mid-window 2.10 pF at tt, 2.88 pF at the top of the window at fast). The filter
design arithmetic (`python3 benches/filter_design.py --c3 1.5e-12 2.9e-12`, hand run) gives a least
phase margin of 55.6° over its gain spread of 0.75 to 1.35, against 60.35° for the old 1.2 to
2.1 pF. The search also picks band 14 for N = 32 at slow where it picked 13. The loop and
model_loop benches and the spur bench's table of lock band and vctrl capacitance by corner must be
run again with this oscillator.

In the bench's curve at slow_cold, band 14 now runs at 2.0330, 2.0218, 2.0097, 1.9962 and
1.9853 GHz at vctrl 0.300, 0.435, 0.570, 0.705 and 0.840 V (segment gains 82.4, 90.1, 99.8 and
80.5 MHz/V).

The change was not kept. A 28 % larger vctrl capacitance takes most of the filter's phase margin
reserve (55.6° against the phase_margin row's 55° in the design arithmetic), and the loop, loop_n31,
model_loop and spur benches, which all depend on it, could not be run again before the merge. The
cells are back as they were. The next attempt keeps the same gain shape with the varactor area
of today, for example by scaling every segment by the old total over the new one, or re-sizes the
filter for the larger capacitance with its own loop and model runs.
