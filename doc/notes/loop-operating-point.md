# Loop decks stalled at the operating point

The oscillator fit of the loop bench hung for over six minutes at vctrl = 0.81 V at tt, a later
attempt stopped with "Transient op failed, timestep too small" at 0.39 V, and the whole loop's
operating point failed after 300 s. At the slow corner the first fit point then hung for 15
minutes with the setting that had cured tt.

Cause: the operating point. Gmin and source stepping failed, and ngspice fell back to its
transient operating point, which crawled or gave up. The dynamic nodes of the prescaler and the
counters have no path to a supply at dc, and an `.ic` on the tank nodes made it worse. Which
setting converges changes from deck to deck and corner to corner: a 1 GΩ shunt on every node
(`rshunt=1e9`) cured the whole loop at tt, and no shunt at all cured the slow fit point.

Fix: the tank is started by a 200 µA, 200 ps current kick instead of an `.ic`, and benches/loop.py
runs each deck with the first of a short list of convergence settings that ends cleanly within the
deck's time limit (`rshunt=1e9`, none, `rshunt=1e10`, then `rshunt=1e9` with looser abstol and
vntol). The log names the setting that each run used. A 1 GΩ shunt draws 1 nA at 1 V, which moves
the lock point by well under 0.1 ps through the filter's three nodes.

At the slow corner the whole loop's operating point then failed with all four settings in the CI
run of a clean clone, so the cycle runs fall back to a power-up start: `uic`, with the filter's
nodes and its plates' inner nodes held at the settled control voltage, and the divider edge taken
after 90 ns so that the oscillator has started. A hand run of that path at slow counted 32 in
every one of ten divider periods, but the oscillator was not yet at its settled frequency, so the
phase error grew (150 ps to -305 ps) and the correction check failed. That item is on the pending
list.

## Time limits with runs side by side

In the first run of the bench with its runs side by side at slow, one of the six fit runs (0.51 V)
hung at its operating point with the 1 GΩ shunt until its limit of 8 minutes of wall time, and
then ran in 64 s with no shunt. Because the bench now shares the machine with its own runs and
with other benches, a wall-time limit either fires on a loaded machine or wastes minutes on an idle
one. Each run is therefore limited in CPU time (`ulimit -t` in the shell that starts ngspice), and
the wall time allowed is six times as long, which only catches a run that stops using the CPU.
