# Cycle run lost at its operating point

On the reworked cells at tt, both free runs of the whole loop found their operating point with a
1 GOhm shunt (vctrl 0.682 V and 0.718 V), and the cycle run from 0.717 V, with the same shunt,
stopped with "Transient op failed, timestep too small" at the bias cell's PNP. The bench then
started over with the next convergence aid, which costs two more free runs (25 minutes at tt).
At the slow corner the reworked loop's operating point failed with every aid, also with nodesets
taken from the oscillator deck's operating point.

Cause: the divider. With the divider and fcount left out, the same slow deck found its operating
point in 3 s, and with fcount alone left out it still failed. The counters' dynamic nodes leave
the operating point close to singular, so whether it converges changes with a millivolt of
vctrl, and a run that converges can find the counters in another state and move every divider
edge. A 10 MOhm shunt (`rshunt=1e7`) found the slow operating point in 8 s.

Fix: the cycle runs begin with a one-step run that finds an operating point, with the 10 MOhm
shunt where no other aid converges. Each run records its first time point (`wrnodev` after a
one-step transient), and the next run holds the divider's and fcount's nodes there by `.ic`, so
the strong shunt never loads the counters during a run and every run starts with the counters in
the same state. A hand run of the reworked cells at tt held at a find run's start, with vctrl 1 mV
lower and the reference moved, put the clock edges within 6 ps and the divider edges within 5 ps
of the find run's after 37 ns. The same start taken with `uic` instead moved the divider edges by
2.5 ns.

Only the counters are held. Holding every node stopped the first time step at the oscillator's
varactor coupling node (xvco.xcva0) or at vtemp, in runs at tt. The block measurements'
oscillator runs stopped at the same node at tt.

## Power-up start at the slow corner

The power-up start (`uic`) is the last resort, and on the reworked cells at slow it is too slow to
serve. After a supply step the oscillator ran only from about 240 ns, also when the tank started
from a 0.6 V differential `.ic`, and with a 2 ns supply ramp it had not started by 120 ns, with the
tank kicked at 0.1, 3 or 30 ns. A free run whose window falls before the oscillator starts is now
refused, since the clock must span its window.
