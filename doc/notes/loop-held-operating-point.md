# Cycle run lost at its operating point

On the reworked cells at tt, both free runs of the whole loop found their operating point with a
1 GOhm shunt (vctrl 0.682 V and 0.718 V), and the cycle run from 0.717 V, with the same shunt,
stopped with "Transient op failed, timestep too small" at the bias cell's PNP. The bench then
started over with the next convergence aid, which costs two more free runs (25 minutes at tt).

Cause: the counters' dynamic nodes leave the whole loop's operating point close to singular, so
whether it converges changes with a millivolt of vctrl. A run that converges can also find the
counters in another state and move every divider edge.

Fix: each free run records its first time point (`wrnodev` after a one-step transient), and the
next run holds every node there by `.ic`, with only the filter's nodes moved to the new start
voltage. A hand run of the reworked cells at tt held at a find run's start, with vctrl 1 mV lower
and the reference moved, converged and put the clock edges within 6 ps and the divider edges
within 5 ps of the find run's after 37 ns. The same start taken with `uic` instead moved the
divider edges by 2.5 ns, so the hold keeps the operating point solve.

## Slow corner, still open

At the slow corner the reworked loop's operating point fails with every aid (the same PNP), and
also with nodesets taken from the oscillator deck's operating point. The power-up start then
fails in another way: after a supply step with `uic` the oscillator runs but the divider never
switches (div stays below 0.25 V for 270 ns), and after a 2 ns supply ramp the oscillator does not
start, with the tank kicked at 0.1 ns or at 3 ns. The cycle rows at slow have no figure on the
reworked cells until one of these starts works.
