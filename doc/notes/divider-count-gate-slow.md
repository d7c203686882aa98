# Divider bench: count window opened before the prescaler ran evenly at slow

Seen: the whole CI run of 2026-12-23 on commit ff4898f stopped the divider bench at slow with "the
synchroniser kept 98 clock edges of a 100-cycle gate window", so divider_n32, divider_n31 and
divider_periods had no figure at slow. `signoff sim signoff/pll.toml divider --corner slow` gave
the same error by hand.

Cause: the count run opened its gate 26 ns after the supply ramp. At slow and 2.4 GHz, with the
bench's time step at 25 steps an input cycle, divbuf starts at about 25 ns and the prescaler's first
three periods are 2.5 to 2.8 ns long instead of 1.67 ns, so the synchroniser took the gate at 28 ns
and its window held two periods fewer than the gate's 100. The same start shows in the N = 32 run
(first even period at about 33 ns) and does not touch its rows, which skip the first periods. At
50 steps a cycle divbuf started earlier, so the earlier runs passed.

Fix: the gate now opens at 40 ns (GATE_OPEN in benches/divider.py), which adds 14 ns to a 203 ns run.
