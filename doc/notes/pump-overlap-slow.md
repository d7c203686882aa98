# Overlap above 450 ps at the slow corner

The reset path is a single sg13g2_a21oi_1 between the two sg13g2_dfrbp_1 outputs and their
RESET_B, with no added delay. The overlap is 379 ps at tt and 524 ps at the slow corner
(`signoff sim signoff/pll.toml pump --corner slow`). The flip-flops' own reset-to-Q delay sets
most of it, so a shorter delay cannot come from the reset gate. It was left open in the first cut.

The aim is now 0.4 to 0.6 ns, and the reset path also has to keep RESET_B low for 1.5 times the
flip-flop's minimum pulse width at slow. With one sg13g2_buf_1 added for that, the overlap is
391 ps at tt, 554 ps at slow and 287 ps at fast (pump bench), so only the fast corner is below
the aim. A shorter spread across the corners needs a flip-flop of the project's own.
