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
