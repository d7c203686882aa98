# Overlap above 450 ps at the slow corner

The reset path is a single sg13g2_a21oi_1 between the two sg13g2_dfrbp_1 outputs and their
RESET_B, with no added delay. The overlap is 379 ps at tt and 524 ps at the slow corner
(`signoff sim signoff/pll.toml pump --corner slow`). The flip-flops' own reset-to-Q delay sets
most of it, so a shorter delay cannot come from the reset gate. It is left open. A faster reset
needs a flip-flop of the project's own.
