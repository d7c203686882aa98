# Loop bench: free runs paired by edge count at fast

## Seen

In the clean-clone CI run of commit 2541474 (2026-12-23), the first on the extracted prescaler
with its 2.5 µm P stage, the loop bench at fast stopped with "the free runs' divider edges after
40 ns are 15.6 ns apart", so the cycle run never started and six loop rows had no value at fast.
tt and slow were met.

Both free runs start from one held operating point, at 0.593 V and 0.653 V on vctrl. The run at
0.593 V gave one extra divider edge at 3.1 ns (edges at 3.1, 19.11, 35.09, 51.07 ns), and the run
at 0.653 V did not (18.65, 34.68, 50.70 ns). The bench paired the two runs' edges by their count
after 40 ns, so it compared 51.07 ns with 66.72 ns.

Commit 11a2de2 paired the edges by time instead (paired_edges). Its hand run,
`signoff sim signoff/pll.toml loop --corner fast --out build/loop-fast-fix` (2026-12-23), got past
the free runs and met every loop row at fast but lock_cycles_correction. The cycle run started
with the divider 86 ps ahead of the reference, where the bench aims at the reference 150 ps ahead.
The edges of the same divider period were 0.37 ns apart against about 0.04 ns from the runs'
frequencies alone, so the start edge interpolated between them was off by about 240 ps.

## Cause

The held start is the whole loop's operating point, found with the oscillator still. The divider's
nodes are held there, and that state is not one that a running divider passes through. Three
nodes matter at fast (start run of the bench, 1.26 V, -40 °C):

| node | held at | a running divider |
|---|---|---|
| scounter's mc | 1.26 V | low at S = 0 |
| prescaler's out (pre) and inner nodes (y2, n2x) | 1.04 V, 0.59 V, 0.77 V | at the rails |
| retime's frame | 1.26 V | high only in the first prescaler cycle of a frame |

As the tank's swing builds over the first 1.5 ns, the prescaler's first cycle starts from those
mid-rail nodes with mc still high, which asks for a divide-by-5 (mcx falls at 1.37 ns at 0.583 V
and 1.39 ns at 0.603 V, while out2 and node a still sit at 0.65 to 0.75 V). In some runs that
first cycle lasts one input period longer. out2 then stays high until 2.07 ns instead of 1.71 ns,
pre first rises at 2.11 ns instead of 1.75 ns, and every later edge of the run is one oscillator
period (0.50 ns) late. Which runs do so depends on a few tens of millivolts in those nodes, that is
on how fast the oscillator starts at each vctrl. The hand runs do not tell whether the stale mc or
the mid-rail nodes alone set the outcome. The late pre pulse also meets frame still held high, so
retime's first flip-flop gives a pulse on r_q, and div falls at 2.57 ns and rises again at
3.10 ns. The extra edge and the lost cycle are therefore one event.

Hand runs of the free runs' first 22 ns at fast, held at one start run at 0.623 V, with probes on
the divider's nodes, showed it (benches/loop.py's functions through a configuration outside
signoff/, 2026-12-24, schematic cells and the extracted prescaler):

| vctrl | extra div edge | first pre rise | first div edge after the start |
|---|---|---|---|
| 0.583 V | 3.102 ns | 2.110 ns | 19.099 ns |
| 0.593 V | none | 1.782 ns | 18.608 ns |
| 0.603 V | none | 1.753 ns | 18.616 ns |
| 0.653 V | none | 1.753 ns | 18.655 ns |

The outcome also turns on the held start itself. The run at 0.593 V lost the cycle in the CI run
and in the bench run below, and the hand run at 0.593 V did not, its start run being a fraction
of a millivolt of vfit away from theirs. A free run at one voltage thus cannot tell which count a
run at another voltage will take.

## Fix

The race itself is left in the start. Removing it would take a held state with every dynamic
node of the divider at a logic level and mc low, which the operating point with the oscillator
still does not give, and that was not tried. benches/loop.py instead finds where the race parted the runs and then times the start on a run
that took the same path as the cycle run:

- The time between the free runs' paired edges is compared with what their frequencies over the
  window explain. The rest, in whole oscillator periods, is the cycles by which the runs parted
  (parted_cycles, printed as free_parted_cycles).
- Where it is not zero, a third free run at the start voltage, from the same held state, runs to
  the interpolated edge plus 4 ns, and its own edge nearest the interpolated one is the start
  edge. Runs that did not part are interpolated as before.
- The reference stays low for the first 8 ns of every run of the chain. In the free runs its first
  edge used to come at 1 ns, inside the race, and would have given the cycle run other time steps
  there than the run that placed it.
- The cycle run checks its own first divider edge against the placed one. Where the two are
  further apart than half the lead (75 ps), it runs once more from its own edge, which the resting
  reference leaves where it was (start_missed_ps and cycle_attempts are printed).

tests/test_loop_bench.py checks the interpolation, the parted cycles of runs with and without an
extra early edge (the CI run's edges give -1), the third run's edge and the reference's delay,
each against a known answer, and that a frequency that is not finite or an edge more than 2 ns
away fails.

## Runs

`signoff sim signoff/pll.toml loop --corner fast --out build/loop-fast` (2026-12-24, commit
dc12f67, schematic cells with the extracted prescaler, capacitance only) searched band 8 and fitted
2.0 GHz at 0.623 V. Its free runs at 0.593 V and 0.653 V parted by one cycle again (div edges after
40 ns at 51.076 ns and 50.706 ns, the low run with its extra edge at 3.104 ns), so the third run at
0.624 V placed the start at 50.645 ns. Interpolation would have put it at 50.882 ns, 237 ps late.
The cycle run's own edge came 0.16 ps from the placed one, so it ran once.

| figure at fast | value | limit |
|---|---|---|
| correction_ok (first, second and tenth offset) | 1 (150.2, 139.3, 53.6 ps) | 1 |
| first kick | -26.6 mV | |
| count_errors | 0 of 10 periods | 0 |
| settled_error_ps | 22.7 ps | 50 ps |
| freq_error_ppm | 0.038 ppm | 20 ppm |
| lock_flag | 1 | 1 |
| model_error_pct | 4.29 % | 20 % |
| power_mw | 17.4 mW | 36 mW |

The bench took 49.4 minutes of wall time and 70.4 CPU minutes beside other helpers' simulations
(load average 10 to 12 on 8 cores). The third free run took 371 s of that wall time, and it runs
only where the free runs part. That the cycle run's edge lies within 0.2 ps of the third run's
shows that, with the reference resting, both runs took the same path through the start.

At tt, benches/loop.py with `--band tt:11 --no-model` ran through a configuration kept outside
signoff/ that includes signoff/pll.toml (`signoff sim CONFIG loop_fixed --corner tt`, 2026-12-24,
commit dc12f67, the band from the CI run's search), so it is a hand run that no row judged. Its
free runs at 0.608 V and 0.668 V did not part, the interpolated start missed the cycle run's own
edge by 0.09 ps, and the cycle run gave count_errors 0 and correction_ok 1 (offsets 149.9, 141.6
and 79.7 ps, first kick -19.1 mV, 15.1 mW), with settled_error_ps 26.6 ps and lock_flag 1 from the
settling run. It took 30.4 minutes of wall time and 49.8 CPU minutes. The slow corner was not run
on this change.
