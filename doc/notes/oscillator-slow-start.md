# Oscillator: slow to start after a power-up at the slow process

## Seen

The push bench finds no operating point at the slow corner and at the slow_cold and
slow_best_passives crossings (its deck holds the whole divider chain), so it powers the block up
from a 2 ns supply ramp. With the tank kicked at 2.5 ns, the swing died away at every one of them,
and a hand copy of the slow_cold band 8 deck, kicked at 8 ns and at 15 ns, died away too. vtemp was
at 6 mV 10 ns after the ramp and 96 mV at 55 ns at slow_cold, and 0.29 V at 129 ns at
slow_best_passives, still rising.

The start bench (benches/start.py) now times the start against the sequencer's wait. It ramps the
supply in 100 ns, raises en at 144 ns as the sequencer does, and measures from en until the
prescaler output stays within 1 % of its final frequency. With the sequencer's former wait of 64
reference cycles (1.02 µs), the start took 967 ns at slow and 921 ns at slow_best_passives, so the
band search would have counted with 57 and 103 ns in hand. The figures at every condition are in
the section 'Oscillator start' of 'Corner crossings'.

## Cause

At slow three nodes settle slowly after en, and the oscillator reaches its full swing only when the
last of them has. Hand runs of the start deck at slow with saved internal nodes (2026-12-24) showed:

- vcg, the gate of the tail cascode MTC, is pulled to vdd while en is low. After en only the
  regulator's few microamperes (MN4) bring it down across MTC's gate capacitance of about 12 pF, at
  about 0.6 mV/ns. Until it is near its level MTC is almost off and the tail starves.
- vtemp is filtered in the bias cell by Rtf (rppd, 0.5 by 190 µm) and Ctf (cap_cmim, 36.5 by
  36.5 µm). While vtemp is low the compensation pair is in inversion and loads the tank. With vcg
  held low (a modified vco) and vtemp on its filter, the oscillator ran from about 130 ns after en,
  but at a swing of 0.24 V and 1.4 % below its final frequency, for more than 150 ns.
- With vcg held low and vtemp precharged as well (a modified bias cell that shorted Rtf for a few
  hundred nanoseconds after en), vtemp was at 0.60 V 240 ns after en, and the oscillator still ran
  at 0.15 to 0.26 V of swing until about 1 µs after en, when it grew to its full 1.2 V. The start
  figure was 986 ns, no better than without either change. gc rising and MCL lifting vcg with it are
  the likely cause, and this was not pursued further.

The oscillator and loop benches start from an operating point, which sets every one of these nodes
at once, so they never saw it.

## Fix

The sequencer's wait (STARTUP_CYCLES in rtl/pll_sequencer.sv) is now 160 reference cycles
(2.56 µs) on an 8-bit timer, so that the start keeps at least half of the wait in hand at every
condition run. The real-number loop's cold starts on the typical parameters of the logic bench
(tests/cases/logic_tt.params) now lock in 13.8 and 16.0 µs at N = 32 and 31, against 12.5 and
15.2 µs with the former wait, well inside the specification's 25 µs. The cells are unchanged. The two modified cells above were hand runs only,
since together they did not shorten the start at slow.

The model bench runs the start deck at its own corner and adds the start to the real-number loop's
lock time, whose oscillator runs from en. Where the start is longer than the wait, or does not
settle, the bench prints no lock_time_us and says why, so the row fails.

## Runs

The start bench at tt, slow and fast at both temperature ends and at the four crossings, before and
after the change of the wait, is given in the section 'Oscillator start' of 'Corner crossings'.
The modified cells were run at tt (78 ns) and at slow (986 ns) on 2026-12-24 by hand, with the
start deck's circuit and netlists outside the project.
