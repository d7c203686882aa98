# refbuf: edge 22 % faster than retime's at ss with best-case passives

Seen: at the slow_best_passives crossing (ss, 1.14 V, 125 °C, rppd, cap_cmim and hbt bcs), `signoff
sim benches/crossings.toml refbuf --corner slow_best_passives` (schematic, 2026-12-24, commit
366ef35) gave a 20 to 80 % rise of 108.6 ps at refbuf's CML-to-CMOS input against 138.5 ps at
retime's, a ratio of 0.78. The falling edges matched (121.3 against 120.8 ps). Every other corner
and crossing gave a rise ratio between 0.85 and 1.04. The same run on commit 2ef884f gave the same
figures.

Cause: the two edges are made differently. retime's slave opens on divbuf's ckp crossing, so its
edge follows divbuf's third stage, whose 1 kΩ loads are lowest with best-case passives. refbuf's
latch is held open and follows the comparator, which steers fully on a rail-to-rail reference.
The ratio therefore moves with the passives and the process, and the rise ratio over the seven
conditions spans 0.78 to 1.04, centred about 11 % below 1.

The comparator's own rising edge is also the faster one. On ref's rise, Ma1 charges the tail node
(at) from 0.21 to 0.64 V as a source follower, and that current pulls a_n down at once, while a_p
rises through its 2.6 kΩ load. A probe of the deck above at slow_best_passives gave a 20 to 80 %
time of the comparator's differential output of about 52 ps on the rising edge and 76 ps on the
falling edge.

Fix: none kept. Attempt 1, an NMOS gate of 1 µm by 0.8 µm (about 10 fF) from a_p to vss, met the
ratio at every condition but was reverted, because with it the model bench's lock-point path deck
found no operating point at slow (below). a_p rises through its load on the rising edge and is
pulled down by the pair on the falling edge, so a load there slows the rising edge about 1.5 times
as much as the falling edge. A load on a_n does the reverse. The least cap_cmim (7 µm by 7 µm,
about 74 fF) would slow both edges far too much.

## Sizing

The load was sized on hand-run copies of the slow_best_passives deck of the run above, stopped at
23 ns (so without the parking checks), with the load added to refbuf's netlist and run with `ngspice
-b` on 2026-12-25, cells of commit 2ef884f. The ideal capacitors were used in these copies only, to
size the load.

| load added | condition | rise_ratio | fall_ratio |
|---|---|---|---|
| none | slow_best_passives | 0.784 | 1.004 |
| 10 fF on a_p | slow_best_passives | 0.849 | 1.058 |
| 20 fF on a_p | slow_best_passives | 0.928 | 1.125 |
| 10 fF on a_n | slow_best_passives | 0.855 | 1.212 |
| NMOS gate 1 µm by 0.5 µm on a_p | slow_best_passives | 0.823 | 1.036 |
| NMOS gate 1 µm by 1 µm on a_p | slow_best_passives | 0.866 | 1.071 |
| none | slow | 0.949 | 1.090 |
| NMOS gate 1 µm by 1 µm on a_p | slow | 1.057 | 1.159 |
| none | fast_hot_low | 1.036 | 0.942 |
| NMOS gate 1 µm by 1 µm on a_p | fast_hot_low | 1.168 | 0.972 |

The copies without a load gave the full bench's figures. The 1 µm gate raised the rise ratio by
10 to 13 % and left 0.03 of margin at fast_hot_low, so the gate was shortened to 0.8 µm to leave
about 0.05 at each end.

## Attempt 1: 1 µm by 0.8 µm NMOS gate on a_p

The description gained Mag, and the sheet was drawn against the old netlist with that one device
added (`python3 tools/schematic/draw.py draw refbuf --reference build/check/refbuf-attempt1.spice`,
netgen "Circuits match uniquely"). The runs are on the schematic with wire loads, commit cd26e5c,
2026-12-25, one at a time, and the seven took 14 minutes:

    signoff sim signoff/pll.toml refbuf --corner CORNER -j 1 --out build/a1-CORNER
    signoff sim benches/crossings.toml refbuf --corner CROSSING -j 1 --out build/a1-CROSSING

| condition | vth_v | steering, ref high / ref low (%) | rise, refbuf / retime (ps) | rise_ratio | fall, refbuf / retime (ps) | fall_ratio |
|---|---|---|---|---|---|---|
| tt | 0.637 | 99.99 / 100.0 | 117.5 / 124.7 | 0.94 | 133.8 / 127.0 | 1.05 |
| slow | 0.623 | 99.98 / 100.0 | 140.3 / 135.8 | 1.03 | 152.7 / 133.5 | 1.14 |
| fast | 0.646 | 99.99 / 100.0 | 106.6 / 122.0 | 0.87 | 124.0 / 128.5 | 0.96 |
| slow_cold | 0.639 | 99.99 / 100.0 | 128.3 / 143.9 | 0.89 | 157.3 / 137.2 | 1.15 |
| fast_hot_low | 0.634 | 99.58 / 100.0 | 131.5 / 115.3 | 1.14 | 114.3 / 118.6 | 0.96 |
| slow_best_passives | 0.619 | 99.98 / 100.0 | 117.5 / 138.5 | 0.85 | 127.7 / 120.8 | 1.06 |
| fast_worst_passives | 0.646 | 99.99 / 100.0 | 130.4 / 148.4 | 0.88 | 153.1 / 156.4 | 0.98 |

Both ratios are within 0.8 to 1.2 at all seven conditions (rise 0.85 to 1.14, fall 0.96 to 1.15),
and both parking cases held at every one. vth, steering and retime's edges are unchanged. refbuf's
delay from ref to out grew by 5 to 10 ps on the rising edge and 9 to 15 ps on the falling edge.

## Lock point at tt with the change

The model bench was run once at tt on the same commit (schematics with wire loads and the extracted
prescaler, 2026-12-25), with one ngspice at a time. For that, a hand configuration kept in build/
(model-j1.toml) included signoff/pll.toml and added a bench model_serial with the model bench's
cells and the command `python3 benches/model.py --jobs 1`. The run took 21.7 CPU minutes:

    signoff sim build/model-j1.toml model_serial --corner tt -j 1 --out build/md-tt

The slopes are in ps/mV, and the row before is the tt row of the note 'Lock point's slope with the
supply' (commit 3bd77ce).

| run | div path | refbuf path | path | PFD and pump | lock point | supply_dj (ps) |
|---|---|---|---|---|---|---|
| before, commit 3bd77ce | -0.077 | -0.118 | +0.041 | -0.052 | -0.011 | 3.63 |
| with the gate load, commit cd26e5c | -0.077 | -0.125 | +0.048 | -0.052 | -0.004 | 3.79 |

refbuf's delay from the reference now moves 0.007 ps/mV more with the supply, so the lock point's
slope moved from -0.011 to -0.004 ps/mV. supply_dj rose by 0.16 ps because the lock point's term
had cancelled part of clkbuf's slope (-0.062 ps/mV) and now cancels less. It stays within its
8 ps. jitter (493 fs) was unchanged, and lock_time was 15.9 µs. The slow and fast corners of the
model bench were not run with the change.

## Attempt 1 reverted

The clean-clone CI run of commit fc81acf (2026-12-25, empty HOME, 8 cores), which had the gate
load, gave no jitter, supply_dj or lock_time at slow: the model bench stopped at slow because the
operating point of lock_path_minus_start (the path deck at vdd - 12 mV, found with the 10 MΩ start
shunts) did not converge. The same deck had converged at slow in the CI run of ee045a1 and in the
hand runs of the lock point's bench on commit 625b7bb, neither of which had the gate load. The
load was therefore reverted (refbuf's sheet is again that of 2ef884f), and the rising edge at
slow_best_passives is again 0.78 of retime's.

A load that slows refbuf's rising edge is still the fix in view. It can be taken again once the
lock point's path deck no longer depends on one operating point found with a strong shunt, for
example with the longer path runs that start from a settled divider frame.
