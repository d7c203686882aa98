# Divider bench lost at the operating point

The first whole sign-off run gave no divider figures at tt and fast: ngspice stopped with
"Transient op failed, timestep too small" at the N = 31 half at tt and at the start at fast, while
slow ran through.

Cause: the TSPC counters' dynamic nodes have no path to a supply at dc, so the operating point of
the divider is close to singular, and whether gmin or source stepping finds it changes with the
corner and the P and S codes. Operating points of the same deck by hand, with and without shunt
resistors, converged in some cases and ran past 90 s in others.

Fix: the bench skips the operating point. Both halves start with `uic` from a 2 ns supply ramp,
which is a power-up, and the measurement drops the first four divider periods instead of two. A
120 ns run from power-up at tt and at fast divided by 32 from the first divider edge at 28 ns.
