# Model bench cost

Bench model_loop runs twelve times in CI (six corner conditions, and the same six again for the
fault lf_r1_doubled), and bench model three times. Both spend nearly all of their CPU time in
oscillator transients of about 3,800 time steps each. This note says what was cut from them, why
the figures stay, and what was looked at and kept.

## What was cut

With `--loop-only` the chosen bands now run at the three inner curve points (0.45, 0.6 and
0.75 V at 1.2 V) and at mid-window at the other temperature ends, as before. A window end (0.3 or
0.9 V) runs only where a lock point reads it. The bench finds the lock points on the inner points,
with each chosen band carried on in a straight line to its ends, and then asks for the ends in
the table below (`window_ends` in benches/blocks.py).

| lock or band | ends that run |
|---|---|
| lock between 0.45 and 0.6 V | none |
| lock between 0.6 and 0.9 V | the band's 0.9 V point |
| lock below 0.45 V | the band's 0.3 V point |
| band that holds no lock here | both ends of that band |
| band 0 or 15 chosen | the far end that the search counts again |
| lock in a band that was not run, a band error, or a mid level outside the inner points | every end of every chosen band |

Where the N = 32 lock lies beyond the inner points, the ends run before the lock runs, which need
its voltage. Otherwise they run beside the lock runs. After the ends have run, the lock points are
found once more, and an end that a moved lock now reads runs too. The ends that were carried on are listed in the Tuning result
(`estimated`) and in the parameter file's comments, should a loop-only measurement ever write one.
The full model bench still runs all five points of each chosen band, because the real-number loop
tracks vctrl across the whole window.

The basis bands now run as three decks side by side (the long band 8 point alone, the other five in
two decks) in the same pool as the filter, preset-level, pump, PFD and lock-detector decks. This
saves wall time only. The bench still runs at most `--jobs` ngspice processes at once.

## Why the figures stay

A lock point's gain is the slope of a parabola through the three curve points nearest to it
(`search.slope`), and its voltage is interpolated between the two points around it. The search
reads each band at vpre_mid, which lies between the inner points, and reads a window end only at
band 0 or 15. The rule above runs every point that these read, so bandwidth, phase margin, the lock
voltage and the capacitance at vctrl come from the same transients as before. The only figure that
moves is the printed worst miss of the bank fit, which has fewer points to fit. The curves of the
bands that were not run come from that fit, so a search that compares two of them at one count
boundary could in principle turn out differently. In the runs below the search picked the same
bands in every case.

## Verification runs

Each pair below was run one after the other on the schematic, before the change (commit ff4898f)
and after it. CPU time is user plus system time of the whole `signoff sim` command, from
`/usr/bin/time`. The machine was shared with two other helpers throughout (load average 4 to 14),
so wall time varies with the load and the CPU times are the better comparison.

| run | CPU before (min) | CPU after (min) | bench_minutes before | bench_minutes after |
|---|---|---|---|---|
| signoff sim model_loop at tt on the schematic, 2026-12-23 (-40 and 125 °C, two runs) | 14.20 | 12.01 | 6.91, 6.41 | 3.18, 2.96 |
| signoff sim model_loop at slow, -40 °C, on the schematic, 2026-12-23 | 6.30 | 5.59 | 3.64 | 2.37 |
| signoff sim model at tt on the schematic, 2026-12-23 | 13.25 | 13.81 | 7.29 | 6.91 |
| signoff sim model at slow on the schematic, 2026-12-23 | 11.80 | 12.39 | 6.23 | 6.69 |

The oscillator points that ran:

| run | fine and end points before | after |
|---|---|---|
| model_loop, tt, -40 °C (bands 7 and 11, N = 32 lock at 0.668 V) | 12 | 9 (band 11 at 0.9 V added) |
| model_loop, tt, 125 °C (bands 7 and 11, N = 32 lock at 0.671 V) | 12 | 9 (band 11 at 0.9 V added) |
| model_loop, slow, -40 °C (bands 10 and 13, N = 32 lock at 0.499 V) | 12 | 8 |

The fast corner and model_loop at slow, 125 °C, were not run. Figures from the schematic, the same
before and after in every run:

| run | bandwidth_mhz | phase_margin_deg | fit_cvctrl_pf | fit_lock_vctrl_v |
|---|---|---|---|---|
| model_loop, tt, -40 °C | 2.16892, 2.23488 | 63.9284 | 1.81668 | 0.668 |
| model_loop, tt, 125 °C | 2.0939, 2.1109 | 63.837 | 1.924 | 0.671 |
| model_loop, slow, -40 °C | 2.13816, 2.20313 | 67.6987 | 1.25303 | 0.499 |

| run | jitter_fs | supply_dj_ps | lock_time_us | bandwidth_mhz | phase_margin_deg | fit_cvctrl_pf |
|---|---|---|---|---|---|---|
| model, tt, 27 °C | 491.061 | 5.4021 | 15.376 | 2.16739, 2.17434 | 63.8844 | 1.86908 |
| model, slow | 675.371 | 9.25716 | 15.248 | 2.18248, 2.26159 | 66.2348 | 1.44424 |

The two model runs at each corner printed the same figures, all but bench_minutes. The model bench's
CPU time moves only with the load on the machine, since it runs the same transients as before.
supply_dj at slow stays above its 8 ps limit, as it was before this change, and stays on the
pending list.

## Looked at and kept

Each idea below was checked either by a hand ngspice run on a copy of the bench's deck, or by
reading the saved waveforms of the before runs again with another window. None of them went in.

| idea | how it was checked | what it showed |
|---|---|---|
| start each point with the oscillator's bias held where a 120 ns run left it, and count earlier | hand run, tt, -40 °C, bands 8, 11 and 15 | the count at 30 ns came only 1.9 MHz closer to the settled frequency, of a 6.3 MHz gap. In a cold run the slowest node, the tail cascode's gate (xvco.vcg), is pulled from 0.34 to 0.18 V by the start-up within 3 ns and then climbs to 0.53 V over about 100 ns |
| count from 20 or 25 ns instead of 30 ns, carried by the same time constant | waveforms of model_loop at tt, -40 °C | points moved by 0.5 to 1 MHz against each other, against 12 MHz between curve points, so the gain would move by several percent |
| a 20 ps largest time step on the oscillator points | hand run, tt, -40 °C | the same number of time steps (3,913 against 3,829), since the truncation error, not the largest step, sets them |
| end the vctrl step's run earlier than 16 ns after the step | waveforms of model_loop at tt | the capacitance at vctrl still grows, from 1.79 pF at 12 ns to 1.82 pF at 16 ns at -40 °C |
| read the band 8 reference at 100 to 120 ns instead of 120 to 140 ns | waveforms of model at tt and model_loop at tt, 125 °C | the frequency still creeps by about 70 kHz in 10 ns, which moves the settling gap by 3 to 5 % |
| shorter supply-stepped runs for pushing | waveforms of model at tt | pushing read from 20 ns windows ending at 100, 120 and 140 ns gave -5.8, -4.7 and -2.3 MHz/V, so it has not settled and any shorter run moves supply_dj |
| the divider chain runs ended at the count (37.6 ns) | waveforms of model at tt | too few retime edges. From 49 ns on, the sensitivity stays at -0.0785 ps/mV, which would save about 6 s |
| a 5 ps largest step in the impulse-sensitivity run | hand run, tt, 27 °C | about half the time, but the rms sensitivity moved by 2.4 % and its mean, which sets the flicker upconversion, by half |

The inner points could run in two stages as well, so that a band whose lock lies above 0.6 V skips
its 0.45 V point (band 11 at tt). That saves one point at some conditions for one more round of
wall time, and it was not done. Basis band 15 was kept without a run. It is the only point that overdetermines the bank bits at
mid-window, and leaving it out would move the fit of the upper bands that the search reads.

The full model bench therefore costs the same CPU time as before and saves only the wall time of
the side-by-side basis decks. In CI, with model_loop's twelve runs at about 0.7 to 1.1 CPU minutes
less each, the two benches together save about 10 CPU minutes.

## A leaner loop-only path, measured and kept out

A second cut was built on a branch and measured, and is not on main. It ended the band 8
reference run at 120 ns instead of 140 ns, ran each chosen band's mid-window point and the two
points around vpre_mid first and any other point only where the search or a lock reads it, and ran
only the pump's up and down copies. Runs of `signoff sim signoff/pll.toml model_loop --corner
CORNER --at temp=T` on 2026-12-23 (schematic) gave:

| run | time steps before | time steps after | bandwidth_mhz before | bandwidth_mhz after | phase_margin_deg before | after |
|---|---|---|---|---|---|---|
| tt, -40 °C | 78,262 | 72,437 | 2.16892, 2.23488 | 2.16893, 2.23494 | 63.9284 | 63.9282 |
| slow, 125 °C | 74,151 | 72,151 | 2.18248, 2.26159 | 2.18219, 2.26198 | 66.2348 | 66.2141 |

The time steps fell by 7.4 % and 2.7 %, about 4 CPU minutes over CI's twelve runs, for a second
measurement path in benches/blocks.py that had run at two of the six conditions. It was left out.
On that branch the fault lf_r1_doubled, applied to a copy, fitted R1 at 15.35 kΩ at slow and
125 °C and gave bandwidth_mhz 3.77 and 3.88 and phase_margin_deg 45.1.

These ideas were measured on the waveforms of the tt, -40 °C run or on hand runs of copies of its
decks, and each moved a figure:

| idea | what it showed |
|---|---|
| N = 32's gain from the stepped lock run against the flat one, without the lock's third curve point | 80.8 to 81.4 MHz/V against 85.4 from the curve, 4.7 % low, since the varactors have not drawn the whole step by then |
| one basis deck, the other basis bands switched in after the reference has settled | 0.5 to 1.4 MHz below the settled basis points, and band 15 still moving by 0.8 MHz over the last 6 ns of its window |
| every point counted from 15, 20 or 25 ns | points of one band move by up to 0.5 MHz against each other |
| the lock's flat run left out, its step taken back 16 ns later | capacitance at vctrl 1.75 pF against 1.82 and phase margin +0.35°, for 5 % less simulated time |
| KLU as the solver | the same frequency and about 5 % less CPU, within the spread of two runs side by side |

Each oscillator point spends 30 of its 37.6 ns starting up, and no start-up that is both shorter
and as repeatable was found. model_loop and model now print bench_cpu_minutes.

