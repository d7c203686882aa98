# Counter output too spread to sample on the oscillator clock

Seen: with retime sampling pcounter's out directly on the oscillator clock, hand runs of
spice/divider.spice at 2.4 GHz, N = 31, put the edges of out 650 ps (fast), 914 ps (tt) and
1,294 ps (slow) after the input edge that launched them. Modulo the 417 ps input period these
land at 198 to 233 ps, 37 to 80 ps and -10 to 44 ps after an input rising edge, so each corner
could be given a sampling edge clear of its own data, but no single edge suits a condition
between the corners. At 2.0 GHz the same delays land elsewhere again.

Cause: the path from the input to out passes the prescaler, the kit clock buffer and the
counter's flip-flop and inverter. Its delay changes by 644 ps from fast to slow, which is more
than one oscillator period.

Fix: retime now holds a frame flip-flop that takes out on the falling edge of pre, and the
retiming flip-flop's first stage is a NAND of that frame marker and pre itself. Both edges of
the data that reaches the oscillator-clocked stage are edges of pre, which follow an input
edge by 193 to 421 ps over the three corners. The frame marker changes 99 to 255 ps after pre
falls, while pre is still low, and has settled at least 574 ps before pre rises. The div edge
keeps the path divbuf, two clock inverters and one flip-flop.
