# Spur bench: edge offset noisy at a 100 ps step

The first spur runs allowed steps of up to 100 ps in the loop deck. At tt with mismatch (sample 3)
the edge offset at the PFD moved by 11 ps rms from one reference cycle to the next, and the ripple
at 62.5 MHz read over eight-cycle windows ran from 179 to 777 µV. The worst half of the last 32
cycles gave 88 µV, which would have reported a spur 8 dB better than the settled loop.

Cause: the detector's edges and the soft divider edge fell on a coarse time grid, so every pump
pulse carried a few femtocoulombs of numerical charge that the loop then corrected.

Fix: the largest step is 50 ps. The same sample then moves by 0.18 ps a cycle, settles at 51 ps,
and reads 221 µV (230 µV and 45 ps at a 25 ps step). The loop deck costs about 60 s of CPU in
place of 38 s.
