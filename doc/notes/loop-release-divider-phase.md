# Loop release with the divider at any phase

## What was seen

The logic releases preset and raises pfd_en on the same reference edge, and the feedback divider
used to run on through the band search at whatever phase the search left it. Runs of the loop bench
on main with `--step 2e-9` (divider 2.1 to 2.2 ns late at the release) at slow and fast, which
were not repeated on this branch, gave these figures:

| figure | slow | fast |
|---|---|---|
| vctrl after the release | driven up to 1.02 V | driven up to 1.19 V |
| largest phase error | 5.2 ns | 7.2 ns |
| lock flag | 2.66 µs (1.33 µs with the step early) | 2.77 µs (1.38 µs) |
| freq_error_ppm after 4 µs | 33.6, against 20 | |
| model_error_pct | 331 % | 358 % |

In both runs the loop slipped a whole reference cycle before it locked. The model's PFD took the
step the right way, hence the large model error.

## Cause

A divider edge that lags the release edge reaches the PFD first, because the PFD was not enabled
at the release edge itself. The PFD reads it as the divider leading the next reference edge by
nearly a period, and the pump drives vctrl the wrong way for most of that period. The earlier
workaround (note 'Settling run that slipped cycles') only moved the bench's step to the early
side, where the fault does not show. The logic cannot choose the divider's phase, so any release
could meet it.

## Fix

preset now holds the feedback divider as well as the filter. The counters stay at their start and
give no div edge while preset is high, and they restart when preset falls, so the first div edge
comes N oscillator cycles after the release plus the divider's restart latency (between about 0
and 3 ns on the cells). That edge lies within a few nanoseconds of the reference edge one period
after the release, and the PFD takes the error the short way whatever phase the divider had. The
prescaler runs on, so fcount still counts during the search. No RTL change was needed, and the
document 'Logic and loop model', section Sequence, now says what preset holds.

The loop model's divider takes its hold from preset and restarts at preset's fall with its first
edge N cycles and restart_latency after it. restart_latency is an optional line of the parameter
file (1.5 ns when left out), and `+restart_ps` sets it for one run. The logic bench's cases
release_00 to release_15 release with the reference moved over the whole period against the
oscillator and with latencies of 0 to 3 ns. All 16 pass, and with the hold taken out of the model
(tests/faults/divider_hold_ignored.patch) 50 of their 80 checks fail.

The settling run's behavioural divider stands still while preset is high and restarts at its fall.
The bench's `--step` is now the first divider edge after the release, measured from the reference
edge one period after it, positive with the divider late. The deck places it from the release, so
the measured step (step_ps) also holds the release's own delay after the reference edge (about
150 ps), the divider buffer's delay (div_delay_ps) and the oscillator's offset from N × 62.5 MHz at
the preset level. At tt these added 425 ps to a nominal 2 ns step. The loop model's step run
repeats the measured step through the restart latency it is given.

## Runs

The loop bench's settling run was run by hand on 2026-12-24 with the step late and early at tt,
slow and fast, without the cycle runs (document 'Corner crossings', section Loop release). Every
run met the lock rows' limits, none slipped a cycle, and vctrl moved the right way at once. The late step
flagged lock later at every corner, so it is now the bench's default. With the divider late the
lock flag rose 1.41, 1.54 and 1.43 µs into the run at tt, slow and fast, against 2.66 and 2.77 µs at
slow and fast on main, and model_error_pct was 4.23, 1.82 and 4.78 %.

`signoff sim signoff/pll.toml logic --out build/logic` gave failures = 0, checks = 271 and
band_miss_flagged = 1 with the release cases in.
