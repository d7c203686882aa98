# Oscillator bench: CPU time

## Summary

The oscillator bench (benches/vco.sp with `python3 -m benches.measure vco`) held each reading
longer than it needs. Every dwell is now shorter, and every band, vctrl point, temperature and
figure is kept. The time step stays at 10 ps. A trial at 20 ps saved another 12 % at tt but moved
the gain figures at fast by up to 3.5 %, so it was dropped.

The measurement now undoes the trapezoidal rule's frequency warping, as the model bench does, so
the figures are the tank's frequency. It also averages the supply current and the vctrl charge
over time, which keeps power_mw and cvctrl_ff steady when the dwells change.

| corner | CPU before | CPU after |
|---|---|---|
| tt | 908 s (15.1 min) | 786 s (13.1 min) |
| slow | about 615 s, not run | 557 s (9.3 min) |
| fast | about 625 s, not run | 545 s (9.1 min) |

The slow and fast corners were not run before the change. Their CPU before is the tt run's scaled
by the wall times in doc/vco.md (759 and 770 s against 1118 s at tt). The three corners together
fall from about 36 to 31 CPU minutes, 12 % less. Read without the new warping correction, the rows
move by at most 0.17 MHz, 1 % of their margins, and some figures without a row by up to 1.5 % at
slow. The correction itself moves temp_hold_margin_mhz by 1.1 to 2.3 MHz, up at tt and down at slow
and fast (see Figures).

## What was cut

| item | before | after |
|---|---|---|
| first reading after the kick | 162 ns | 160 ns |
| dwell of a band | 12 ns | 10 ns |
| dwell of the band after the band3 toggle | 36 ns | 28 ns |
| dwell of the first band after a vctrl step | 48 ns | 40 ns |
| simulated time at tt (27, -40 and 125 °C) | 3114 ns | 2648 ns |
| time points at tt | 311,651 | 264,623 |
| largest time step | 10 ps | 10 ps |

## Why it is safe

### Dwells

The dwells were chosen from the waveforms of the run before the change at tt. For each dwell you
can compare the frequency read over a 5 ns window that ends earlier with the bench's own reading at
the end of the dwell. The table gives the largest difference over all bands and points.

| reading | 27 °C | -40 °C | 125 °C |
|---|---|---|---|
| band, 10 ns in place of 12 ns | 0.17 MHz | 0.17 MHz | 0.19 MHz |
| band after the band3 toggle, 28 ns in place of 36 ns | 0.15 MHz | 0.15 MHz | 0.15 MHz |
| first band after a vctrl step, 40 ns in place of 48 ns | 0.05 MHz | 0.09 MHz | 0.08 MHz |
| first band after the kick, 155 ns in place of 162 ns | 0.02 MHz | 0.02 MHz | 0.00 MHz |

The largest of these is about 1 % of the smallest row margin (13.4 MHz, band_temperature_hold at
tt). The start was not cut, because at -40 °C the first band overshoots by 0.25 MHz at 100 to
110 ns and still reads 0.14 MHz high at 130 ns.

### Warping of the tank frequency

The trapezoidal rule reads an LC tank low by tan(π f_n h) = π f h, which is 0.13 % at 10 ps and
2 GHz. The bench's measurement did not undo this, so its frequencies were 2 to 3 MHz low. It now
undoes it with the time-weighted rms of the steps between the counted crossings, as the model
bench does (see the note 'Model bench').

Undoing the warping moves the figures of a 10 ps run. On the same waveforms of the run before the
change at tt, fmin_ghz rises by 1.9 MHz and fmax_ghz by 3.1 MHz. temp_hold_margin_mhz rises from
13.4 to 15.5 MHz, because the search now picks band 10 for N = 32 at both temperature ends where
it picked band 11. At slow and fast the hold margin falls instead, by 1.1 and 2.3 MHz, because the
picked band's range moves up against the fixed target. The search counts the tank's frequency in
silicon, so the new readings are the right ones. The tables below also give each run read without
the correction, to compare with the old figures.

### Time step

The step was tried at 20 ps with the correction, which left the rows within 0.7 MHz of the 10 ps
runs at tt and fast. At fast, however, the 20 ps run moved kvco_min_mhz_per_v from 67.0 to 64.7
(3.5 %), the gain over the weaker half by 1.7 %, kvco_lock_ratio from 1.177 to 1.195 and
drift_max_mhz from 2.19 to 1.75 MHz. The correction is exact only for a linear tank, and the
swing, with its harmonics, is largest at fast, which is the likely reason. The step therefore stays
at 10 ps.

### Averages over the window

Two averages were taken over samples, which is right only for a fixed step. The supply current
for power_mw is now averaged over time. The charge for cvctrl is now taken between the mean charge
over the reading window before a step and the mean over the window after it, because the charge
ripples at the tank frequency. With point values, cvctrl_min_ff moved by 3 % when the dwells were
shortened in the 20 ps trial.

## Runs

All runs are on the schematic with wire loads, one ngspice thread each, on a machine shared with
other simulations. CPU is the user and system time of `signoff sim` and its ngspice run.

| run | deck | time points | CPU | wall |
|---|---|---|---|---|
| signoff sim vco at tt on the schematic, 2026-12-23 | before | 311,651 | 908 s | 909 s |
| signoff sim vco at tt on the schematic, 2026-12-23 | after | 264,623 | 786 s | 785 s |
| signoff sim vco at slow on the schematic, 2026-12-23 | after | 190,494 | 557 s | 555 s |
| signoff sim vco at fast on the schematic, 2026-12-23 | after | 191,165 | 545 s | 544 s |
| signoff sim vco at tt on the schematic, 2026-12-23 | after, 20 ps trial | 180,200 | 690 s | 690 s |
| signoff sim vco at slow on the schematic, 2026-12-23 | after, 20 ps trial | 118,422 | 459 s | 460 s |
| signoff sim vco at fast on the schematic, 2026-12-23 | after, 20 ps trial | 134,863 | 493 s | 492 s |

A time point cost 2.9 to 3.0 ms with 10 ps steps and 3.7 to 3.9 ms with 20 ps. The machine ran
about four simulations during the run before the change and about eight during the others, which
made no clear difference to the cost of a time point.

No run before the change was made at slow or fast. For these corners the figures of doc/vco.md are
the reference. They were run on the cells of commit 9ea9cad with the same deck, and these are the
cells of the runs here. The tt column of doc/vco.md agrees with the run before the change in every
printed digit, which shows that the runs repeat.

## Figures

Each table gives the rows first. "Old reading" is a run read without undoing the warping, which is
what the old measurement printed. The 20 ps column is read with the correction.

### tt

| figure | limit | before, old reading | before | after, old reading | after | 20 ps trial |
|---|---|---|---|---|---|---|
| fmin_ghz | at most 1.925 | 1.8110 | 1.8129 | 1.8110 | 1.8130 | 1.8131 |
| fmax_ghz | at least 2.015 | 2.1137 | 2.1168 | 2.1135 | 2.1166 | 2.1171 |
| overlap_min_mhz | at least 1 | 25.57 | 25.66 | 25.53 | 25.62 | 25.59 |
| temp_hold_margin_mhz | at least 0 | 13.37 | 15.54 | 13.38 | 15.53 | 15.85 |
| band_step_min_mhz, band_step_max_mhz | | 14.55, 20.67 | 14.60, 20.76 | 14.53, 20.55 | 14.58, 20.64 | 14.59, 20.63 |
| kvco_band_n32, kvco_band_n31 | | 10, 7 | 10, 7 | 10, 7 | 10, 7 | 10, 7 |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | | 78.20, 74.50 | 78.51, 74.77 | 78.18, 74.45 | 78.49, 74.73 | 78.53, 74.43 |
| half_span_n32_mhz, half_span_n31_mhz | | 21.93, 20.55 | 22.02, 20.62 | 21.98, 20.48 | 22.06, 20.56 | 22.08, 20.58 |
| kvco_min, _max, _mid (MHz/V) | | 69.16, 87.24, 84.81 | 69.44, 87.59, 85.14 | 68.97, 87.40, 84.81 | 69.24, 87.75, 85.15 | 69.49, 87.57, 85.38 |
| drift_mid_mhz, drift_max_mhz | | -0.33, 2.41 | -0.32, 2.42 | -0.31, 2.42 | -0.31, 2.43 | -0.16, 2.49 |
| lock_reach_v, kvco_lock_ratio | | 0.184, 1.143 | 0.184, 1.142 | 0.184, 1.144 | 0.184, 1.144 | 0.186, 1.148 |
| cvctrl_ff (min to max) | | 1647 (1219 to 2106) | 1643 (1210 to 2114) | 1643 (1212 to 2109) | 1643 (1212 to 2109) | 1646 (1217 to 2111) |
| amplitude_v | | 0.677 | 0.677 | 0.677 | 0.677 | 0.676 |
| power_mw | | 6.13 | 6.13 | 6.13 | 6.13 | 6.14 |

Read the same way, the rows after the change differ from those before it by at most 0.16 MHz
(fmax_ghz, 0.2 % of its margin). overlap_min_mhz moves by 0.04 MHz and temp_hold_margin_mhz by
0.01 MHz. Of the figures without a row, band_step_max_mhz moves most, by 0.11 MHz (0.6 %).

### slow

| figure | limit | doc/vco.md | after, old reading | after | 20 ps trial |
|---|---|---|---|---|---|
| fmin_ghz | at most 1.925 | 1.758 | 1.7576 | 1.7594 | 1.7594 |
| fmax_ghz | at least 2.015 | 2.063 | 2.0625 | 2.0654 | 2.0657 |
| overlap_min_mhz | at least 1 | 19.5 | 19.48 | 19.54 | 19.54 |
| temp_hold_margin_mhz | at least 0 | 16.9 | 16.73 | 15.66 | 15.62 |
| kvco_band_n32, kvco_band_n31 | | 13, 10 | 13, 10 | 13, 10 | 13, 10 |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | | 80.2, 75.8 | 80.14, 75.88 | 80.46, 76.17 | 80.58, 76.37 |
| half_span_n32_mhz, half_span_n31_mhz | | 18.7, 18.0 | 18.51, 18.06 | 18.58, 18.12 | 18.62, 18.17 |
| kvco_min, _max, _mid (MHz/V) | | 72, 88, 85.7 | 70.86, 89.43, 85.75 | 71.14, 89.78, 86.09 | 71.73, 89.43, 86.34 |
| drift_mid_mhz, drift_max_mhz | | +0.2, 3.1 | +0.01, 3.14 | +0.01, 3.15 | +0.26, 3.39 |
| lock_reach_v, kvco_lock_ratio | | 0.20, 1.18 | 0.205, 1.195 | 0.205, 1.195 | 0.208, 1.200 |
| cvctrl_ff (min to max) | | 1538 (1149 to 1959) | 1546 (1157 to 1960) | 1546 (1157 to 1960) | 1548 (1164 to 1961) |
| amplitude_v | | 0.558 | 0.558 | 0.558 | 0.558 |
| power_mw | | 5.17 | 5.20 | 5.20 | 5.22 |

Read the old way, fmin_ghz, fmax_ghz and overlap_min_mhz agree with doc/vco.md within its rounding,
and temp_hold_margin_mhz reads 0.17 MHz less (1 % of its margin). The figures without a row move
more here than at tt. The gain between points spreads by about 1.5 % at each end (72 to 88 MHz/V
before, 70.9 to 89.4 after), kvco_lock_ratio rises by about 0.015 to 1.195, against its aim of
1.25, and drift_mid_mhz falls by about 0.2 MHz.

### fast

| figure | limit | doc/vco.md | after, old reading | after | 20 ps trial |
|---|---|---|---|---|---|
| fmin_ghz | at most 1.925 | 1.863 | 1.8630 | 1.8652 | 1.8656 |
| fmax_ghz | at least 2.015 | 2.158 | 2.1577 | 2.1610 | 2.1617 |
| overlap_min_mhz | at least 1 | 30.3 | 30.23 | 30.34 | 30.12 |
| temp_hold_margin_mhz | at least 0 | 16.9 | 16.82 | 14.49 | 14.34 |
| kvco_band_n32, kvco_band_n31 | | 8, 4 | 8, 4 | 8, 4 | 8, 4 |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | | 72.6, 68.1 | 72.55, 68.05 | 72.84, 68.30 | 71.63, 67.29 |
| half_span_n32_mhz, half_span_n31_mhz | | 21.2, 19.5 | 21.29, 19.41 | 21.37, 19.49 | 21.68, 19.78 |
| kvco_min, _max, _mid (MHz/V) | | 66, 86, 82.6 | 66.74, 86.40, 82.38 | 67.00, 86.75, 82.71 | 64.68, 86.99, 82.79 |
| drift_mid_mhz, drift_max_mhz | | -0.5, 2.2 | -0.47, 2.18 | -0.48, 2.19 | -0.21, 1.75 |
| lock_reach_v, kvco_lock_ratio | | 0.19, 1.18 | 0.187, 1.177 | 0.187, 1.177 | 0.183, 1.195 |
| cvctrl_ff (min to max) | | 1829 (1300 to 2329) | 1812 (1310 to 2315) | 1812 (1310 to 2315) | 1813 (1310 to 2316) |
| amplitude_v | | 0.754 | 0.754 | 0.754 | 0.753 |
| power_mw | | 7.30 | 7.29 | 7.29 | 7.29 |

Read the old way, the rows after the change agree with doc/vco.md within its rounding, except
overlap_min_mhz and temp_hold_margin_mhz, which read 0.07 and 0.08 MHz less (below 1 % of their
margins).

## Repeating the runs

Build the netlists and run the bench at a corner from the project root, timing it:

```
make netlists
/usr/bin/time -f '%U %S %e' signoff sim signoff/pll.toml vco --corner tt
```

The waveforms stay in build/signoff/pll.sim.vco/spec/vco/CORNER. You can read them again with
`python3 -m benches.measure vco --folder FOLDER --vdd 1.2 --temp 27`, which is how the old and new
readings were compared on the same run.
