# Loop bench cost

The loop bench took about 65 CPU minutes a corner, and three of its steps ran longer or measured
more than its rows need. This note says what was cut, why the rows do not depend on it, and what
the verification runs gave. The settling run, the ten reference cycles on transistors started in
lock and the loop model's comparison all still run, at every corner, and loop_n31 is unchanged.

## What was cut

| step | before | now |
|---|---|---|
| block measurements for the loop model | every block but the noise sources | the loop-only set, then the PFD overlap and the divider chain |
| free runs that set the cycle start | 136 ns each, five reference periods counted | 74 ns each, two periods counted |
| cycle run | to 10.5 reference periods after its first divider edge | to 10 periods and 4 ns after it |

## Block measurements for the model

The loop model runs the settling run's phase step (`+mode=step`) with no supply ripple and with
auto-relock off. Of the scalars in the parameter file, two do not act on that run:

- push enters only through the supply's ripple (model/rnm/vco.sv), which is zero in a step run.
- lockdet_delay only times the lock detector's sample. The sequencer flags lock with it and, with
  auto-relock off, goes back to locking on a loss, and neither leaves the pump, the detector or
  preset any different.

overlap sets the width of the detector's pulses, and div_delay delays every divider edge. The
bench therefore calls `blocks.measure(..., noise=False, loop_only=True)`, which skips the supply
steps (tuning_supply0/1), the divider chain and the PFD and lock detector decks. It then runs the
PFD deck and the chain deck itself (`step_timing()` in benches/loop.py), with the same points as
the full measurement, so overlap and div_delay come out as before. The parameter file carries
push = 0 and lockdet_delay = overlap + 1 ns, the same stand-in that the block measurements use
where a netlist has no lock detector, and its header says that both are stand-ins.

Hand runs of the loop model alone (model/rnm/, step of -2 ns at N = 32, bands 8 and 9, on
tests/cases/logic_tt.params) show which parameters move the response:

| change against logic_tt.params | largest change of the phase response |
|---|---|
| push -8.3 MHz/V to 0 | none |
| lockdet_delay 1.4 ns to 0.5 ns or 3 ns | none |
| div_delay 250 ps to 1 ps or 1 ns | 3.5 ps (0.17 % of the step) |
| overlap 372 ps to 200 ps | 38 ps (1.9 % of the step) |

If you use the loop bench's parameter file for anything other than the step, measure push and
lockdet_delay first with `python3 benches/blocks.py` or the model bench.

## Free runs

The two free runs, with the detector off, give the control voltage at which the whole loop runs at
N × 62.5 MHz. The start needs that frequency to within about 100 ppm over the ten cycles. An
error of 100 ppm moves the divider by 1.6 ps a reference period and 16 ps over the ten, and in the
verification run the tightest part of correction_ok, the second phase error against the first,
passed by 8.3 ps.

A run's trajectory does not depend on where it stops, since the maximum time step stays at the
deck's step. A hand run of the band 8 deck at tt to 30 ns matched the bench's own run of it to
50 ns in every time point and voltage up to 30 ns. A shorter run therefore reads the same clock
edges over the periods it still counts, and only the count's window changes.

Counted over 16 ns windows stepped by 2 ns, the clock's frequency stays within about 10 ppm of a
smooth curve, so two periods read it to a few ppm. What the window changes is the held
oscillator's remaining drift. In the verification runs the free runs still settled with a time
constant of about 21 ns.

| 16 ns window from | 8 ns | 24 ns | 40 ns | 56 ns |
|---|---|---|---|---|
| cycles_free0 (ppm from N × 62.5 MHz) | 2222 | 2483 | 2617 | 2676 |
| cycles_free1 (ppm) | -448 | -145 | 5 | 63 |

An exponential fitted to these windows puts the two-period count about 46 ppm below what the
five-period count read, and about 80 ppm below the mean over the cycle window, where the
five-period count was about 34 ppm below it. These are estimates from the fit, not runs. The
added 46 ppm moves the divider by 0.7 ps a reference period, which the checks above leave room
for. A power-up start, which holds nothing and drifts far more, keeps the five-period count and
the 16 ns tail. The bench now prints free_drift_ppm, the change from the first to the last
counted period, so that you can see the drift at every corner.

## Cycle run

The cycle run's figures use the divider edges up to the tenth period and the reference edges
before them. The first verification run's cycles.txt, which still ran half a period past the
tenth, gave the same count_errors, correction_ok, phase errors, kick and power_mw when cut 1 ns or
2 ns after the tenth period. The second run, which ends 4 ns after it, gave the same figures
again.

## Verification runs

Two runs were made, both signoff sim loop at tt on the schematic, 2026-12-23
(`signoff sim signoff/pll.toml loop --corner tt`). The first had the block and free-run cuts, and
the second is the committed bench, with the shorter cycle run as well. They are compared with the
earlier tt run on the schematic before the change. All three ran on 8 cores shared with other
simulations, so a run's wall time moves with the load by some tens of percent.

| run (wall, s) | before | first | second |
|---|---|---|---|
| band counts, six | 41 to 47 | 68 to 78 | 49 to 69 |
| fit runs, six | 67 to 89 | 81 to 110 | 102 to 111 |
| block measurements | 755 | 637 | 674 |
| cycles_start | 23 | 15 | 24 |
| oscillator | 137 | 122 | 134 |
| cycles_free0, cycles_free1 | about 500 each | 276, 260 | 312, 293 |
| settling run | 564 | 502 | 535 |
| cycle run | 787 | 666 | 644 |
| bench_minutes | 28.2 | 23.4 | 23.8 |
| bench_cpu_minutes | 65.5 | 50.1 | 50.8 |

The run lengths that the cuts remove account for about 11 of the 15 CPU minutes, about 7.5 in the
free runs, 3 in the block measurements and some 15 s in the cycle run. The rest is the difference
between runs on a shared machine, which these three runs cannot separate.

| figure | before | first | second |
|---|---|---|---|
| settled_error_ps | 26.65 | 26.65 | 26.65 |
| freq_error_ppm | 0.41 | 0.41 | 0.41 |
| lock_flag | 1 | 1 | 1 |
| model_error_pct | 18.21 | 18.21 | 18.21 |
| count_errors | 0 | 0 | 0 |
| correction_ok | 1 | 1 | 1 |
| power_mw | 15.12 | 15.12 | 15.12 |
| fit_cvctrl_ff | 1613 | 1613 | 1613 |

Every figure of the two runs after the change agrees to the last printed digit, timings aside.
The settling run, the fit and the parameters that act on the step come from the same decks as
before, and model_error_pct did not move. The cycle run started from 0.669 V with
free_drift_ppm = 58, and its phase error went from 149.9 ps to 141.6 ps after one period and
79.5 ps after ten. The earlier run's start voltage and phase errors are not on record, so they
cannot be compared.

Only tt was run. The slow and fast corners, loop_n31 and the power-up start were not run after
the change, and the drift of the held oscillator there is not known.

## Left as it was

- The band search counts six bands in two rounds where a serial search counts five. The sixth
  count costs about 45 s of CPU, and a serial search would add three rounds to the bench's wall
  time, ahead of everything else.
- The fit runs, the settling run, the oscillator run and the waits before the counts set figures
  that the rows judge, and their lengths and time steps are unchanged.
- Inside the block measurements, tuning_fine also runs the N = 31 band and both temperature ends,
  which the step does not use. Leaving them out needs a change in benches/blocks.py.

## Model step from the settling run's oscillator

A later change took the tuning out of the block measurements altogether. The step runs in one
band, and the settling run's fit already measures that band, so the parameter file now takes the
band's curve and its capacitance at vctrl from the fit runs and the divider's delay from the
settling run (`step_parameters()` in benches/loop.py). The bands that the step never reaches are
the fitted band shifted by the search counts' band spacing, and the file says so. The block
measurements are now the filter, the preset levels, the pump and the PFD overlap, 47 s at tt
against 452 s, and the basis, fine, end, lock and chain decks (tuning_basis0 to tuning_chain)
are gone from the loop bench. `step_timing()` went with them. The hand run is
`signoff sim signoff/pll.toml loop --corner tt --out build/loop-step` on 2026-12-23, and
model_error_pct fell from 18.21 % to 3.41 % (note 'Loop bench: model agreement closer to its
limit with the measured vctrl load'). Every other figure of the rows was unchanged.

