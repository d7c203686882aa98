# Loop bench: no operating point at slow with refbuf

Seen: with refbuf wired into the top level, the cycle chain's start run at slow (the whole loop on
transistors, 20 ps) found no operating point with a 1 GΩ shunt or with the 10 MΩ shunt that had
served the slow corner before, on KLU or on Sparse. Gmin stepping, true gmin stepping and source
stepping all failed, and the transient's operating point stopped with too small a time step
(`signoff sim signoff/pll.toml loop --corner slow`, 2026-12-25). The settling run at the same
corner, which has refbuf, the bias and divbuf but neither the oscillator nor the divider on
transistors, converged at once.

Hand runs of the start deck from that run folder showed what moves it:

| start deck at slow | operating point |
|---|---|
| top level before refbuf, 10 MΩ shunt | found |
| top level with refbuf, 10 MΩ shunt | failed |
| the same with .nodeset on every refbuf node from the settling run's operating point | failed, with 1 GΩ and with 10 MΩ |
| the same with 10 MΩ and itl1 = 1000, 50 gmin and 50 source steps | failed |
| top level with refbuf, 1 MΩ shunt | found |
| a free run held at that start's divider and counter state, 1 GΩ shunt | found |

Cause: not isolated. The whole loop's operating point was already close to singular because of
the counters' dynamic nodes (note 'Cycle run lost at its operating point'), and refbuf adds another
node that only leakage sets at dc, the tail of its held latch's hold pair, whose switch is off.
The runs above show only that refbuf's cell tips the slow corner's start, not which node does.

Fix: the start run, which only supplies the divider's and counter's state that every later run
holds, now tries a 1 MΩ shunt where the 1 GΩ one fails, in place of the 10 MΩ one
(START_AIDS in benches/loop.py). The bench's first run with both in turn spent about 20 minutes
of wall time on the two failed 10 MΩ tries (KLU, then Sparse) before 1 MΩ converged in 11 s. The free runs and
the cycle run keep the 1 GΩ shunt, so the counters' dynamic nodes are loaded by it alone while the
loop runs.
