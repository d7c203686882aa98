# CI cost above its aim

Seen: a clean clone's `bash .ci/run` with an empty HOME on 8 cores took 4,521 s of wall time and
496 CPU minutes on commit ff4898f (2026-12-23, after the model_loop split and the benches' runs
placed side by side), and 3,801 s and 439 CPU minutes on commit 85798f2 the same day. The aim is
60 minutes and 300 CPU minutes, and 120 minutes on a 2-core machine hold only about 200.

## What costs the most

| bench | CPU minutes in the second run | what sets it |
|---|---|---|
| loop, three corners | 181 | the cycle run (ten reference cycles of the whole loop on transistors, about 10 CPU minutes), the settling run (4 µs with the PFD, pump and filter on transistors, about 8), the two free runs, the fit and band runs and the block measurements |
| model_loop, six runs and six more for the fault | about 72 | the basis bands, the fine tuning points and the two lock-point runs of the oscillator; the fault reruns every run of its row |
| divider, three corners | 64 | 64 periods at N = 32 and N = 31 (about 1 µs each) at 25 steps an input cycle, the count run and the two window runs |
| model, three corners | about 40 | the supply-stepped oscillator runs, the chain deck and the noise decks |
| vco, three corners | about 31 | one deck of about 2.6 µs of the oscillator a corner |
| loop_n31 | 24 | the settling run at N = 31 |

## Attempts

1. The lock's rows were ordered with the longest benches first, the loop bench's runs were placed
   side by side, and the model bench's six temperature-end runs became model_loop, which measures
   only what the loop equations use. The wall time fell, and the CPU time did not, because the
   CML retime's cells and the new fault came in at the same time (first run above).
2. The divider bench went from 50 to 25 steps an input cycle (42 to 23 CPU minutes at tt, note
   'Divider testbench exceeds the 30-minute run limit'), and its count gate moved to 40 ns (note
   'Divider bench: count window opened before the prescaler ran evenly at slow').
3. The loop bench measures only the model step's parameters and counts its free runs over two
   reference periods (65.5 to 46.4 CPU minutes at tt, note 'Loop bench cost'); model_loop runs the
   window's end points only where a lock point reads them (about 12 % less, note 'Model bench
   cost'); the oscillator bench dwells less on each band (about 12 % less, note 'Oscillator bench:
   CPU time'). Together with 2, these gave the second run above.

4. The loop bench's model step takes the settling run's own oscillator, so its block measurements
   are the pump, filter, preset levels and overlap (452 s to 47 s at tt, note 'Loop bench cost').
   The divider bench starts five of its six runs from one power-up run's state and loads pre with
   the CLK-pin transistors of fcount's input stage (19 to 21 CPU minutes a corner alone, against
   about 25, note 'Divider bench: CPU time'). A leaner loop-only path of model_loop cut its time
   steps by only 3 to 7 % and was left out (note 'Model bench cost'). The clean-clone CI run of
   commit 3a419d6 on 2026-12-23 then took 76.7 minutes and 534 CPU minutes: every bench took more
   CPU time than before under a load of 13 to 25 on 8 cores, the loop bench 66 to 72 CPU minutes a
   corner against 59 to 61 in the run of 85798f2.

5. The benches off the loop benches' path run fewer simulations at once: divider one (from two),
   model and model_loop two (from three). The clean-clone run of commit babc1d8 on 2026-12-23 took
   73.9 minutes and 437 CPU minutes (435.5 user, 2.0 sys), against 76.7 and 534 for 3a419d6. Its
   load stood at 13 to 22 while the loop benches ran and fell to 2 to 6 for the last half hour, when
   the divider, started late by the row order, ran its six runs one after another and set the end
   of the run with the faults. That run also carried the extracted prescaler and missed
   divider_n31 at slow (note 'Prescaler: divide-by-6 in the divider at slow on the extracted
   cell'), so its figures are the cost of the work, not a sign-off.
   The run of commit 2541474 (the prescaler mended) took 71.6 minutes and 442 CPU minutes, the
   loop bench 57 and 59 CPU minutes at tt and slow; its loop bench at fast stopped before the cycle
   run (note 'Loop bench: free runs paired by edge count at fast').

6. Every transient deck runs on KLU, and .noise stays on Sparse, since KLU breaks it. ngspice
   takes `option klu` in the control block before each transient, so one deck can mix both. The
   command benches run each deck through one runner (benches/decks.py), which runs a deck that
   aborts or runs out of CPU time on KLU once more on Sparse. The bias deck stays on Sparse, because
   KLU stopped its 100 µs ramp at 118 µs with too small a time step at tt. The model's loop-only
   runs and the loop bench's step measurements leave out the pump's noise analysis, which only
   the jitter budget reads. The lock now lists the divider's rows right after the logic's flow, so
   its three runs start in the first wave.

   One deck or bench per bench was run on each solver side by side at tt on 2026-12-24, on a
   machine that carried other runs at the same time, so the times are good to a few per cent:

   | bench | what was run | CPU s, Sparse | CPU s, KLU | figures |
   |---|---|---|---|---|
   | vco | the bench | 1029 | 976 | every printed figure the same |
   | buffer | the bench | 22.0 | 19.2 | the same |
   | prescaler | the bench (schematic) | 48.9 | 48.5 | the same |
   | prescaler_order | the bench (schematic) | 13.1 | 12.6 | the same |
   | model_loop and model | one oscillator point at the lock (54 ns) | 30.5 | 29.7 | waveforms within 62 nV |
   | loop and loop_n31 | one fit run at fast (81.5 ns, whole oscillator and buffers) | 123.3 | 111.2 | waveforms within 20 nV |
   | divider | the N = 32 run at tt | 650 | 624 | waveforms within 10 nV |
   | bias | the bench | 9.3 | failed at 118 µs | stays on Sparse |
   | lockdet (no row) | the bench | 237 | 216 | the same |
   | lockdet_slide (no row) | the bench | 251 | 247 | the same |
   | pump (no row) | the bench | 205 | 173 | within 0.006 % |
   | pump_loop (no row) | the bench | 262 | 256 | vctrl within 1.2 mV, offset 25 ps on both |

   The earlier measurement of the whole transistor loop (a 74 ns free run at tt, 277 s of CPU on
   KLU against 337 s, edges within 1e-5 ps) is where KLU pays most. vco, buffer, prescaler and
   prescaler_order, which signoff runs directly with no second try, were also run on KLU at slow
   and fast, and gave their rows' figures as before.

   The clean-clone CI run of commit 55854c6 on 2026-12-24 then took 55.7 minutes and 378 CPU
   minutes, against 86 and 521 for 599a2c2, with the loop bench at 43 to 47 CPU minutes a corner.

7. The logic's OpenROAD flow (7.1 CPU minutes with its DRC and LVS) and the spur bench (30
   mismatch samples at tt, about 1.5 CPU minutes each) were added. The clean-clone CI run of commit
   d327f48 on 2026-12-24 took 69.2 minutes and 469 CPU minutes. The spur samples run last, since the
   lock lists their rows last, and add about 6 minutes of wall time on 8 cores.

8. The CPU minutes of the CI run of d327f48 were attributed by bench from the command benches'
   bench_cpu_minutes. For the deck benches, which run one ngspice each, the wall time between the
   run's start and its log is given, which is an upper bound. The logic bench's figure is the sum
   of its cases' times, since its cases run one after another.

   | bench | tt | slow | fast | CPU minutes |
   |---|---|---|---|---|
   | loop | 43.1 | 52.6 | 49.0 | 144.7 |
   | divider | 21.5 | 20.4 | 22.3 | 64.2 |
   | model | 20.2 | 22.1 | 20.1 | 62.4 |
   | spur, 30 samples at tt | 1.30 to 1.77 each | | | 43.6 |
   | fault lf_r1_doubled, model_loop's six runs again | 5.8, 5.2 | 5.9, 5.5 | 6.7, 6.5 | 35.6 |
   | model_loop, at -40 and 125 °C | 6.4, 5.7 | 5.0, 4.7 | 5.8, 5.4 | 33.0 |
   | loop_n31 | 20.1 | | | 20.1 |
   | vco, wall time | 13.9 | 10.1 | 10.2 | at most 34.2 |
   | logic and the two logic faults | | | | about 16.2 |
   | logic_flow | | | | 7.1 |
   | prescaler, prescaler_order and its fault, buffer, bias, coil, the tests and the builds | | | | about 8, by difference |

   The fault lf_r1_doubled costs as much as model_loop itself, because a fault reruns its row at
   every condition and loop_bandwidth_high is read at six. Every other row that reads the filter
   (phase margin, jitter, the lock rows) sits on a bench that costs as much or more, so the fault
   was left as it is.

   The spur bench was timed by hand, one sample at a time, on 2026-12-24 at commit e21bc1c on a
   machine shared with other runs (load about 4.5):
   `signoff sim signoff/pll.toml spur --corner tt --samples 2 -j 1 --out build/sp0`. Samples 1 and
   2 gave the same figures as the CI run of d327f48 (sample 1 -67.2074 dBc, sample 2 -69.4218 dBc)
   and took 1.47 and 1.59 CPU minutes, of which the gain deck took 20 and 18 s of wall time and the
   loop deck 68 and 78 s. ngspice's own counts for sample 1, rerun from the CI run's decks, show where
   the time goes:

   | deck | simulated | time points | iterations | CPU s |
   |---|---|---|---|---|
   | gain, two oscillators | 48.5 ns | 4,891 at the fixed 10 ps step | 15,520 | 24.3 |
   | loop, bias, PFD, pump and filter | 900 ns | 18,118 at the 50 ps largest step | 49,626 | 84.7 |

   The loop deck's step is held at its largest value almost throughout, so its cost follows the
   run's length, which the 24 settling and 32 read cycles fix. Three ways to cut the gain runs were
   tried or weighed, and none was kept:

   - Swapping at 16 ns and reading from 6 to 16 ns and from 22 to 32 ns (stop at 32.5 ns), run by
     hand on the CI run's gain decks, took 16.9 s of CPU for sample 1 against 21.1 s for the
     bench's 48.5 ns. The gain moved by -0.24 to
     -0.57 dB over samples 1, 14, 18, 26 and 29. Each copy still drifts by 2 to 3 MHz between 6
     and 24 ns, and the two copies do not drift alike, so the swap cancels only part of it.
   - Reading the late window from 34 to 41 ns only and stopping at 41.5 ns (commit d30684e, reverted
     in 0972eb5) changes nothing before 41.5 ns. Applied to the CI run's waveforms of all 30
     samples, it moved the gain by -0.027 to -0.091 dB and the lock voltage by at most 0.33 mV. The
     bench was then rerun (`signoff sim signoff/pll.toml spur --corner tt -j 1 --out build/sp1`,
     stopped after 10 samples). The spur moved by -0.70 to +0.41 dB against the CI run on the same
     seeds, sample 5 from -73.84 to -74.54 dBc, because its ripple fell from 257 to 238 µV. The
     samples that have not settled within the read cycles follow their start that closely. The
     saving would have been about 3 s of CPU a sample (1.5 CPU minutes a run), below the noise of
     the bench's own CPU figure on a shared machine (1.94 and 2.00 CPU minutes for samples 1 and 2
     at a higher load than the first timing).
   - One gain for the corner in place of each sample's would move the spur by up to 1.0 dB, since
     the sample gains span -101.2 to -87.7 MHz/V. It would also be a stored figure that no longer
     follows the oscillator.

   Replacing the loop deck's bias block (163 instances) by its operating-point outputs would have
   cut that deck more. It was not tried, because the kit's mismatch parameters are agauss draws
   taken in netlist order from the sample's seed. In a hand-run deck of two transistors at sample
   1's header, one transistor placed ahead of them gave the first the draw that the second had
   before. Without the bias the pump and detector would draw other values, and no sample could
   then be compared with its earlier figure.

   Lowering --jobs of model and model_loop from 2 to 1 was weighed against the CI run's own
   figures and not made. The spur samples ran while model and vco still held about 11 ngspice runs
   on the 8 cores (from the times of the bench folders) and took 1.30 to 1.77 CPU minutes each.
   Samples 1 and 2, run one at a time by hand on the same seeds, took 1.47 and 1.59, so no load
   penalty larger than the timing's noise shows in that run. model_loop's six runs took 33.0 CPU
   minutes while the loop benches ran and 35.6 in the fault's rerun at a lighter load (with R1
   doubled). A lower --jobs would lengthen those benches' chains for a saving that these runs do
   not show. This work had one core, so the two settings could not be compared side by side, which
   needs a whole CI run.

   No bench's cost falls with this entry. The spur bench's cost is set by its loop deck, whose
   length the row's read and settling cycles fix, and the largest terms remain the loop, divider
   and model benches above.

## What stands in the way

Every row's run is still needed at every corner the specification names, and the largest terms
are transistor transients whose length the rows fix: ten reference cycles of the whole loop, a
settling run long enough to settle, 64 divider periods at each N. The oscillator's time step
stays at 10 ps, because 20 ps moved its gain figures at fast by 3.5 %. A run's CPU time also grows
by about a third when the cores are oversubscribed, as they are in a whole run.

What is left to try: a loop bench that reuses one corner's oscillator fit for its free runs, the
block measurements' fine tuning runs limited to the band and temperature that the step uses, and
a divider bench that judges both moduli in one longer run with one start-up. The prescaler's
extracted runs, the logic's flow and the spur bench's 30 samples are still to come and will add
to the cost, so the whole-run figure stays on the pending list (item ci-cost).

The fourth attempt shows that a whole run's CPU time on this machine follows the load as much as
the work. The next lever is fewer runs at once: signoff starts one command bench a core, and each
bench starts three or four ngspice runs, so lower --jobs in the benches that are not on the loop
bench's path (divider, model, model_loop) would cut the oversubscription, at some cost in wall
time, which the loop bench's chain of about 60 minutes sets anyway.
The run of d327f48 shows no such penalty larger than the timing's noise (eighth attempt), so
this lever needs a whole CI run with the lower settings before it is taken.


## Ninth entry: the run with the lock point's decks

The clean-clone CI run of commit ee045a1 on 2026-12-24 took 88.9 minutes and 621 CPU minutes
(618.3 user, 3.1 sys). The new lock-point decks of the model bench add about 5 CPU minutes a
corner. The loop bench took 56.5, 74.5 and 62.3 CPU minutes at tt, slow and fast, against 51.2 at
tt in a hand run of the same decks earlier the same day on a lighter load, and the divider 92
against 64 over its three corners with one changed cell (pcounter's first-frame preload, 53 more
MOS devices). The tt comparison points at the load, but the rise of the other benches was not
traced, so it is not explained.

## Tenth entry: the run with the oscillator under the ripple

The clean-clone CI run of commit 5843e53 on 2026-12-26 took 98.4 minutes and 664 CPU minutes (661.7
user, 2.4 sys), with `signoff run signoff/pll.toml` ending SIGNOFF OPEN on supply_dj alone. The
model bench took 44.9, 46.9 and 47.0 CPU minutes at tt, slow and fast, against 30.0 to 32.7 for
ee045a1, about 15 more a corner. Its run of the oscillator under the 1.5 MHz ripple, which replaced
the DC pushing runs, took 1347 to 1476 s of wall time a corner; how much of the rise it accounts for
after the pushing runs it replaced was not traced. The loop bench took 59.5, 62.9 and 75.8, loop_n31
32.7, the divider 29.5 to 31.9 a corner and the spur bench 48.5 over its 30 samples. No change to
the cost was tried.
