# Trim disturbed for several cycles after acquisition

With 8 ns of phase error the pump output rails, because 800 µA through R1 is several volts. In the
first replica-trimmed pump the sink reference nref then swung by 34 mV and was still 2.2 to 2.9 mV
off its settled value one cycle after the error ended at tt (pump bench, acquisition case), which
is 3 to 5 % of the sink current.

Cause: the follower's tails (Mat, Mbt) hang on nref and iref, and the shared cascode gates hang on
vcasn and vcasp. When out and the dummy node rail, those devices go into triode and their gate
charge kicks the bias lines. The replica sits on the same lines, so its node moves far from mid and
the trim amplifier, whose output is clamped to a few microamperes, needs several cycles to bring
it back.

Fix: the follower tails take their gates through 49 kΩ and 1 pF, and vcasn and vcasp carry 4 pF
each. The trim, read as the current that the amplifier adds to the sink reference, never reaches
its clamp in the acquisition case. One cycle after the error it is still up to 1.2 % of the sink
from its settled value at the three corners, and within 0.9 % a cycle later (pump bench). That
remainder is left open: it comes mostly from the replica node following mid during the error, and
neither a smaller capacitor on rep nor a larger replica reduced it.

## Attempts at the fast process and 125 °C

Each attempt below is a hand run of the pump bench's own deck at the fast process and 125 °C (the
deck that `signoff sim signoff/pll.toml pump --corner fast --at temp=125` writes, run by ngspice with
the cp netlist edited), on the schematic, 2026-12-24, from commit fc53ed9. The trim figures are
taken from the settled trim, one cycle after the 8 ns error ends, for the leading and the lagging
case. Every run after the first carried the wider trim mirrors of the note 'Up and down part at 125 °C'.

| change | trim span during the error (%) | one cycle after (%) | two cycles after (%) | worst mismatch (%) |
|---|---|---|---|---|
| none (fc53ed9) | 6.3 / 2.5 | -1.68 / -1.14 | -0.52 / -0.43 | 2.00 |
| wider trim mirrors alone (kept) | 5.8 / 2.4 | -1.72 / -1.11 | -0.73 / -0.48 | 1.76 |
| trim tails doubled (Mtp, Mtn 1.2 µm) | 11.1 / 3.4 | -3.18 / -1.40 | +0.29 / -0.10 | 1.37 |
| tails doubled and Crep 0.76 pF | 7.1 / 3.5 | -1.60 / -1.74 | -0.32 / -0.63 | 1.37 |
| Crep tied to mid instead of vss | 5.8 / 1.8 | -2.06 / -0.58 | -0.95 / -0.34 | 1.76 |
| tails doubled and Crep tied to mid | 11.0 / 3.1 | -3.46 / -1.04 | +0.21 / -0.03 | 1.37 |

Doubling the tails returns the trim faster, so it is closer after two cycles, but the wider clamp
lets the bias kicks of the railed output through and the first cycle gets worse. Tying Crep to mid
lets rep follow mid's ramp without trim current, which halves the lagging case, but the leading
case (out railed low from near the top) gets worse, so that case is set by the kicks on nref and
not by mid's ramp. None of these was kept. A hold of the trim while the PFD's pulse is long, which
needs a control input on cp, was not tried.
