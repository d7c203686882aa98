# Oscillator: slow to start after a power-up at the slow process

Seen: the push bench finds no operating point at the slow corner and at the slow_cold and
slow_best_passives crossings (its deck holds the whole divider chain), so it powers the block up
from a 2 ns supply ramp. With the tank kicked at 2.5 ns, the swing died away at every one of them.
A hand copy of the slow_cold band 8 deck, kicked at 8 ns and at 15 ns, died away too. Saved with
vtail and vtemp, the slow_cold run showed vtemp at 6 mV 10 ns after the ramp and 96 mV at 55 ns,
still rising. At slow_best_passives it was 0.29 V at 129 ns and still rising.

Cause: vtemp is filtered in the bias cell by Rtf (rppd, 0.5 by 190 µm) and Ctf (cap_cmim, 36.5 by
36.5 µm), with the oscillator's own MOS capacitors on the same node. The time constant is some
hundreds of nanoseconds, and until vtemp is near its level the tail does not give the tank enough
gain to start. The oscillator bench and the loop bench start from an operating point, which sets
vtemp at once, so they never see it.

Fix in the bench: a power-up run of the push bench now kicks the tank at 100 ns and is measured
from 250 ns. That brought the slow_cold crossing up (band 14, 2.011 GHz, all six runs powered up),
and the tt corner at 125 °C. The slow corner and slow_best_passives still did not start within
that time, and a longer wait was not run.

Not fixed in the design: how long the oscillator takes to start after enable at the slow process
has not been measured, and no row covers it. The sequencer waits 64 reference cycles (1.02 µs,
STARTUP_CYCLES in rtl/pll_sequencer.sv) after enable before the band search counts, and a start
slower than that would give the search wrong counts. This stays on the pending list
(oscillator-start) until a power-up bench measures the start time at every corner against that
wait.
