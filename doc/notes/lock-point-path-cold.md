# Lock point's path decks: no operating point at slow and -40 °C

Seen: `signoff sim benches/lock_point.toml lock_point --corner slow --at temp=-40 --at vlock=0.499
-j 1 --out build/lp-slowm40` (commit 625b7bb, 2026-12-25, schematics with the extracted prescaler)
ran the tank point and both PFD and pump decks (zero-charge offsets -7.27 and -8.50 ps, so the PFD
and pump part is -0.051 ps/mV), and then stopped at lock_path_plus_start. The operating point with
10 MΩ shunts failed through gmin and source stepping, and the transient operating point stopped at
'timestep too small' on xdivbuf.enb. So the bench printed no slope at slow and -40 °C. The model
bench never runs these decks there, since it runs at each corner's own conditions only.

Tried by hand on a copy of that start deck: 100 MΩ shunts, and 1 GΩ shunts with gmin at 1e-10 S,
failed on the bias block's PNP (xbias.xq0), and 10 MΩ with that gmin failed on xprescaler.y2. With
500 kΩ, 1 MΩ, 2 MΩ and 3 MΩ shunts the operating point converged.

Those starts do not give a figure yet. With a 1 MΩ start the two path decks ran, but refbuf's
delay fell by 8 and then 5 ps over the three reference edges that the deck reads, and with a 3 MΩ
start its first edge came 12 ps earlier. Over ten reference edges (a hand copy of the decks, 150 ns)
both starts end at the same delay in the deck 12 mV above nominal (275.6 ps), but the deck 12 mV
below is still settling at the tenth edge, by 0.2 to 0.4 ps an edge. refbuf's path then reads -0.257
ps/mV from the 1 MΩ start and -0.234 ps/mV from the 3 MΩ start, and the div path -0.178 ps/mV
from both. Likely cause: not settled. At -40 °C refbuf's delay settles over far longer than the
three reference edges that the deck waits, so the operating point that each start leaves shows
through.

Fix: none yet. A start shunt of 1 or 3 MΩ would let the bench print a slope, but one that depends
on the start, so the bench keeps failing there. The path decks need a longer run, timed from their
last edges, before they serve at slow and -40 °C.
