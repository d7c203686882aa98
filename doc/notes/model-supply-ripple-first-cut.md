# Supply ripple on the first-cut cells

The model bench on the first-cut cells at tt (`signoff sim signoff/pll.toml model --corner tt`,
a dry run before the reworked cells) gave supply_dj of 114 ps against the 8 ps limit. The
oscillator, run with the bias block in place of the bench's fixed 200 µA, pushed about -75 MHz/V at
its lock point (band 9, 0.63 V), ten times the -8.3 MHz/V that the oscillator bench measured with
an ideal tail reference, and fifty times the 1.5 MHz/V of the ripple budget. The bias block's
vtail current and the first-cut varactor ladder both follow the supply. The rework refers the tail
and the varactor offsets to the constant-gm core, as the ripple budget asks. Working copies of the
reworked oscillator, bias, pump and filter pushed -3.4 MHz/V in a hand run of the same bench at tt
(blocks.measure on their netlists, before they were merged).

The divider chain (divbuf and the first-cut retime on divbuf's clock) measured -0.43 ps/mV in the
same hand run, five times the 0.08 ps/mV of the budget. Through the loop it is the larger part of
the 15.8 ps that the hand run gave. The reworked retime was not in that run.
