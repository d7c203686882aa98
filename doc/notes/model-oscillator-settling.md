# Oscillator counts taken before the bias settled

The model bench counts the oscillator's periods from 30 ns after the kick. A 250 ns hand run of the
reworked oscillator at tt (band 11, vctrl 0.6 V, bias, bank, coil and both buffers) read 1.9966 GHz
at 30 ns, 2.0005 GHz at 60 ns, 2.0027 GHz at 100 ns and 2.0038 GHz at 200 ns, so a 30 ns count
was about 7 MHz low, close to half a band step. The oscillator's bias nodes (vtail, vtemp and the
varactor network) settle with a time constant of about 38 ns after the start.

Counting every point from 140 ns would cost about four times as much. The bench therefore runs one
point of the basis (band 8, mid-window) to 140 ns, takes the gap between its 30 ns count and its
settled frequency, and divides it by the drift rate at the count to get the time constant. Every
other count is then moved by its own drift rate times that constant. The bench prints the gap
(fit_settle_gap_mhz), the constant (fit_settle_time_ns) and the drift left at 140 ns
(fit_settling_mhz_per_us), and it stops where the gap and the drift disagree in sign.

Pushing needs the settled frequency itself, since a 1.5 MHz ripple leaves the bias 333 ns to follow
each edge, and the carried counts of two runs 24 mV apart differ by less than the carry's own error.
The two supply-stepped runs at the lock point therefore run to 140 ns as well, and pushing is taken
from their last 20 ns.
