# refbuf: edge 22 % faster than retime's at ss with best-case passives

Seen: at the slow_best_passives crossing (ss, 1.14 V, 125 °C, rppd, cap_cmim and hbt bcs), `signoff
sim benches/crossings.toml refbuf --corner slow_best_passives` (schematic, 2026-12-24, commit
366ef35) gave a 20 to 80 % rise of 108.6 ps at refbuf's CML-to-CMOS input against 138.5 ps at
retime's, a ratio of 0.78. The falling edges matched (121.3 against 120.8 ps). Every other corner
and crossing gave a rise ratio between 0.85 and 1.04.

Cause: the two edges are made differently. retime's slave opens on divbuf's ckp crossing, so its
edge follows divbuf's third stage, whose 1 kΩ loads are lowest with best-case passives. refbuf's
latch is held open and follows the comparator, which steers fully on a rail-to-rail reference.
The ratio therefore moves with the passives and the process, and the rise ratio over the seven
conditions spans 0.78 to 1.04, centred about 11 % below 1.

Fix: none yet. Slowing refbuf's rising edge by about 10 % (for example on the comparator's
outputs) is expected to centre the spread within 20 %, and it has not been tried.
What the mismatch costs in the lock point's supply slope is for the lock-point deck to measure.
