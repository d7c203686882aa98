# Oscillator bench: CPU time

## Summary

The oscillator bench (benches/vco.sp with `python3 -m benches.measure vco`) ran longer than its
readings need. It now takes 20 ps steps in place of 10 ps, and every dwell is shorter. Every band,
vctrl point, temperature and figure is kept. The measurement now undoes the trapezoidal rule's
frequency warping, so the figures are the tank's frequency and no longer follow the step. At tt the
bench took 15.1 CPU minutes before the change and 11.5 after.

## What was cut

| item | before | after |
|---|---|---|
| largest time step | 10 ps | 20 ps |
| first reading after the kick | 162 ns | 160 ns |
| dwell of a band | 12 ns | 10 ns |
| dwell of the band after the band3 toggle | 36 ns | 28 ns |
| dwell of the first band after a vctrl step | 48 ns | 40 ns |
| simulated time at tt (27, -40 and 125 °C) | 3114 ns | 2648 ns |
| time points written at tt | 311,651 | 180,200 |

The step is limited by the truncation error for much of the run, so the 20 ps step gives a mean
step of 13 to 18 ps rather than 20 ps.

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
110 ns and reads 0.14 MHz high at 130 ns.

### Time step

The trapezoidal rule reads an LC tank low by tan(π f_n h) = π f h, which is 0.13 % at 10 ps and
0.53 % at 20 ps for 2 GHz. The bench's measurement did not undo this, so its frequencies were about
2 to 3 MHz low at 10 ps. The measurement now undoes it with the time-weighted rms of the steps
between the counted crossings, as the model bench already did (see the note 'Model bench').

Undoing the warping moves the figures of the 10 ps run itself. On the same waveforms, fmin_ghz
rises by 1.9 MHz, fmax_ghz by 3.1 MHz, and temp_hold_margin_mhz from 13.4 to 15.5 MHz at tt,
because the search now picks band 10 for N = 32 at both temperature ends where it picked band 11.
The counts of the search use the tank's frequency in silicon, so the new reading is the right
one.

### Averages over the window

Two averages were taken over samples, which is right only for a fixed step. The supply current
for power_mw is now averaged over time. The charge for cvctrl is now taken between the mean charge
over the reading window before the step and the mean over the window after it, because the charge
ripples at the tank frequency by a few percent of what a step delivers. With point values,
cvctrl_min_ff moved by 3 % when the dwell was shortened.

## Runs

All runs are on the schematic with wire loads, one ngspice thread each, on a machine shared with
other simulations. CPU is user plus system time of `signoff sim` and its ngspice run.

| run | deck | time points | CPU | wall |
|---|---|---|---|---|
| signoff sim vco at tt on the schematic, 2026-12-23 | before | 311,651 | 908 s (15.1 min) | 909 s |
| signoff sim vco at tt on the schematic, 2026-12-23 | after | 180,200 | 690 s (11.5 min) | 690 s |
| signoff sim vco at slow on the schematic, 2026-12-23 | after | 118,422 | 459 s (7.6 min) | 460 s |
| signoff sim vco at tt on the schematic, 2026-12-23 | after, with 10 ps steps | 264,623 | 786 s (13.1 min) | 785 s |

The run with the new dwells and 10 ps steps separates the two cuts. The shorter dwells saved
122 s and the 20 ps step a further 96 s. A time point cost 2.9 to 3.0 ms in the runs with 10 ps
steps and 3.8 ms with 20 ps, so a longer step costs more, most likely in iterations and rejected
steps, which were not counted. The step therefore saves less than its count of points suggests. The machine ran about four simulations during the run
before the change and about eight during the others, which made no clear difference to the cost
of a time point.

No run before the change was made at slow or fast. For slow, the figures of doc/vco.md (cells of
commit 9ea9cad, which are the cells of this run, and the same deck) are the reference.

## Figures

### tt

The first column is the run before the change as the old measurement read it, and the second is
the same run read by the new measurement. The third is the run with the new dwells and 10 ps
steps, and the fourth the run after the change. The last three use the new measurement.

| figure | limit | before, old measurement | before, new measurement | new dwells, 10 ps | after |
|---|---|---|---|---|---|
| fmin_ghz | at most 1.925 | 1.8110 | 1.8129 | 1.8130 | 1.8131 |
| fmax_ghz | at least 2.015 | 2.1137 | 2.1168 | 2.1166 | 2.1171 |
| overlap_min_mhz | at least 1 | 25.57 | 25.66 | 25.62 | 25.59 |
| temp_hold_margin_mhz | at least 0 | 13.37 | 15.54 | 15.53 | 15.85 |
| band_step_min_mhz, band_step_max_mhz | | 14.55, 20.67 | 14.60, 20.76 | 14.58, 20.64 | 14.59, 20.63 |
| kvco_band_n32, kvco_band_n31 | | 10, 7 | 10, 7 | 10, 7 | 10, 7 |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | | 78.20, 74.50 | 78.51, 74.77 | 78.49, 74.73 | 78.53, 74.43 |
| half_span_n32_mhz, half_span_n31_mhz | | 21.93, 20.55 | 22.02, 20.62 | 22.06, 20.56 | 22.08, 20.58 |
| kvco_min, _max, _mid (MHz/V) | | 69.16, 87.24, 84.81 | 69.44, 87.59, 85.14 | 69.24, 87.75, 85.15 | 69.49, 87.57, 85.38 |
| drift_mid_mhz, drift_max_mhz | | -0.33, 2.41 | -0.32, 2.42 | -0.31, 2.43 | -0.16, 2.49 |
| lock_reach_v, kvco_lock_ratio | | 0.184, 1.143 | 0.184, 1.142 | 0.184, 1.144 | 0.186, 1.148 |
| cvctrl_ff (min to max) | | 1647 (1219 to 2106) | 1643 (1210 to 2114) | 1643 (1212 to 2109) | 1646 (1217 to 2111) |
| amplitude_v | | 0.677 | 0.677 | 0.677 | 0.676 |
| power_mw | | 6.13 | 6.13 | 6.13 | 6.14 |

Read with the same measurement, the rows of the run after the change differ from the run before
it by at most 0.34 MHz. That is fmax_ghz, 0.3 % of its margin. temp_hold_margin_mhz moves by
0.31 MHz (2 % of its margin), fmin_ghz by 0.18 MHz and overlap_min_mhz by 0.07 MHz. The shorter
dwells alone move no row by more than 0.16 MHz, and the step moves fmax_ghz by 0.5 MHz, the most.
Of the figures without a row, drift_mid_mhz (0.16 MHz) and kvco_mid_mhz_per_v (0.3 %) move most,
both with the step.

### slow

The first column is the slow column of doc/vco.md, read by the old measurement at 10 ps. The
second is the run after the change, and the third is the same run with its frequencies warped back
to 10 ps steps, which is what the old measurement would have read.

| figure | limit | doc/vco.md, old measurement | after | after, read as 10 ps |
|---|---|---|---|---|
| fmin_ghz | at most 1.925 | 1.758 | 1.7594 | 1.7576 |
| fmax_ghz | at least 2.015 | 2.063 | 2.0657 | 2.0628 |
| overlap_min_mhz | at least 1 | 19.5 | 19.54 | 19.48 |
| temp_hold_margin_mhz | at least 0 | 16.9 | 15.62 | 16.73 |
| kvco_band_n32, kvco_band_n31 | | 13, 10 | 13, 10 | 13, 10 |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | | 80.2, 75.8 | 80.58, 76.37 | 80.26, 76.08 |
| half_span_n32_mhz, half_span_n31_mhz | | 18.7, 18.0 | 18.62, 18.17 | 18.55, 18.10 |
| kvco_mid_mhz_per_v | | 85.7 | 86.34 | 86.00 |
| kvco_lock_ratio | | 1.18 | 1.200 | 1.200 |
| drift_mid_mhz, drift_max_mhz | | +0.2, 3.1 | +0.26, 3.39 | +0.26, 3.38 |
| cvctrl_ff (min to max) | | 1538 (1149 to 1959) | 1548 (1164 to 1961) | 1548 (1164 to 1961) |
| amplitude_v | | 0.558 | 0.558 | 0.558 |
| power_mw | | 5.17 | 5.22 | 5.22 |

Read as 10 ps, the rows agree with doc/vco.md within the rounding of that table, except
temp_hold_margin_mhz, which reads 0.2 MHz less. With the warping undone, temp_hold_margin_mhz
reads 15.6 MHz, 1.3 MHz less than before, because the band's range moves up against the fixed
target. drift_max_mhz reads 0.3 MHz more, kvco_lock_ratio 0.02 more and power_mw 1 % more than
doc/vco.md. The first two stay below their aims (4 MHz and 1.25), and none of the three has a row.
The run at tt does not show these differences, so part of them may come from the rounding and from
the earlier run.

The fast corner was not run after the change.

## Repeating the runs

Build the netlists and run the bench at a corner from the project root, timing it:

```
make netlists
/usr/bin/time -f '%U %S %e' signoff sim signoff/pll.toml vco --corner tt
```

The waveforms stay in build/signoff/pll.sim.vco/spec/vco/CORNER. You can read them again with
`python3 -m benches.measure vco --folder FOLDER --vdd 1.2 --temp 27`, which is how the old and new
measurements were compared on the same run.
