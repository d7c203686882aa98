# Oscillator: gain falls at the bottom of the window when slow and cold

Seen: at the slow_cold crossing (ss, 1.14 V, -40 °C, worst-case passives) the oscillator bench
gives kvco_lock_ratio = 1.67, against at most 1.25 where lock can fall. Every other figure of the
bench meets its limit there. The band that the search picks for N = 32 (band 13) runs at 2.0169,
2.0089, 1.9980, 1.9859 and 1.9741 GHz at vctrl 0.300, 0.435, 0.570, 0.705 and 0.840 V, so its
segment gains are 59.6, 80.5, 89.5 and 88.0 MHz/V. The bench's cubic through those points gives
54 MHz/V at the lower end of the lock reach (0.34 V) and 91 MHz/V at 0.70 V. Band 10 (N = 31)
has the same shape (58.1 to 85.7 MHz/V). At the slow corner, which has the same process, supply
and passives at 125 °C, the oscillator's document gives a ratio of 1.18 and segment gains of 72 to
88 MHz/V. The run is `signoff sim benches/crossings.toml vco --corner slow_cold,... -j 2` on the
merged schematics, and the curve was read from its vco_t-40 file with the bench's own sweep
function.

Likely cause: each varactor segment adds its capacitance where vctrl passes its offset plus a
threshold. At ss and -40 °C the sg13_lv threshold is at its highest, so every step moves up the
window, and the lowest segment (offset 0 V) no longer covers the bottom of it. The gain near 0.3 V
then comes mostly from the tail of that one segment. The lock reach at slow_cold is also the
widest of any condition (0.23 V), because the weaker-half gain that divides it is lower.

Fix: none made here, since the crossings change no design. The segment offsets are fixed against
ground, so a smaller offset for segment 0 (or one that tracks the NMOS threshold, as gc does for
the compensation pair) would move the lowest step back into the window when cold. Note that the
slow corner's own oscillator run already holds this condition in its -40 °C file, but the bench
judges the gain at the corner's own temperature only, and the loop model's rows run the slow
corner at -40 °C as well.
