# Divider running through the release

Seen: on main, the logic drops preset and raises pfd_en on the same reference edge, while the
divider keeps the phase that the band search left. In the loop runs where the divider's edge came
2.1 to 2.2 ns after that reference edge, the tristate PFD took it as leading the next reference
edge by nearly a period. vctrl moved the wrong way, the phase error grew to 5 to 7 ns and the loop
slipped a whole reference cycle. About half of all release phases start this way.

Cause: the divider had no way to start with the loop. Its counters ran on through the search and
the release, so the first div edge after the release could fall anywhere in the reference period.

Fix: the divider has a hold input, driven by preset in spice/pll.spice. While hold is high,
pcounter reloads P on every prescaler cycle, scounter reloads S, and no frame is marked, so div and
copy stay low. When hold falls, the first frame starts within two prescaler cycles, and the first
div edge comes one divider period after the release plus the divider's latency, which puts it a
few ns after the next reference edge. The PFD then takes that error the short way.

hold comes from the reference domain and is asynchronous to the counters' clock. A first version
that let the terminal-count flip-flop take hold directly was not built. A release close to a
clock edge could then leave tc between the logic levels for a cycle, and the four count bits,
which choose between P and P - 1 on that level, could each resolve differently. pcounter
therefore samples hold in a flip-flop of its own (held) and lets only held reach the tc and out
flip-flops. This costs one prescaler cycle of latency. out gets its own flip-flop, cleared by
held. If out followed tc, retime would mark a frame on every cycle of the hold and once more on
the last load after the release, which is the edge that the release must not produce.

Result: hand runs of the restart bench on 2026-12-24 (`signoff sim signoff/pll.toml
divider_restart --corner CORNER`, commits 0249f68 and c1339cb, schematics with the extracted
prescaler) gave no div edge during hold, a first div edge 3.6 to 6.9 ns past N input periods after
the release at tt, slow and fast (N = 32 at 2.0 GHz and N = 31 at 1.9375 GHz), and a first full
period within 1.3 ps of N input periods. A release swept in 2 ps steps across the deciding clk edge
at tt gave either the earlier or the later start and never a short or lost frame. The divider rows
with hold low were run again at tt, slow and fast (divider document, Measured results).

The latency's largest part is the synchroniser's cycle and the wait for the next clk edge. Clocking
held on the rising edge of clk would give it half a cycle to settle and save about 1 ns, which was
not tried.

## Restart latency against the settling run's step

Seen: the first div edge after the release comes 3.6 to 6.9 ns past N input periods, while the
loop bench's settling run places it 2 ns late by default. A settling run at 6.6 ns at slow locked
but left 16.55 ppm after 4 µs against the 20 ppm limit (corners document, section Loop release).

Cause: the latency is the wait for the next falling clk edge (up to one prescaler period), one
prescaler period in the held synchroniser, and about 1.7 ns from the load edge through retime.
Only the first two can be cut in the counters, and the retime part alone is close to 2 ns.

Attempt 1: held clocked on the rising edge of clk. The held flip-flop took clk in place of clki,
so held falls half a cycle ahead of the falling edge on which tc and last sample it. Hand run of
the restart bench on 2026-12-24 from the schematics with the extracted prescaler, on the working
tree of commit fc53ed9 with that change, `signoff sim signoff/pll.toml divider_restart --corner
tt,slow,fast -j 2 --out build/rs1` (two corners at once, one simulation each, to fit the time):

| first_edge, attempt 1 | tt | slow | fast |
|---|---|---|---|
| first_edge_min_ns | 3.149 | 2.649 | 3.136 |
| first_edge_max_ns | 5.633 | 5.242 | 5.492 |
| largest error of the first period after the release | 0.2 ps | 1.3 ps | 0.5 ps |
| CPU time of the nine runs | 4.0 min | 3.7 min | 4.0 min |

The worst case fell by about 1.3 ns, as expected for half of the prescaler's period during hold
at N = 31 (2.58 ns), and no release gave a short or lost frame. The latency is still far above
2 ns, so this alone does not meet the aim. The change was reverted, because the divider and logic
benches, which a kept change must pass at tt, slow and fast, could not be run in the time left.

Attempt 2: the first frame loads P - 2. A second flip-flop (first) follows held on the falling
edge of clk, so it is still high on the last load that tc forces after the release. While first
is high, the counter bits load P - 2 in place of P, which a static borrow chain on p3 to p1 forms
(bit 0 is the same in both). The first frame is then two prescaler cycles shorter, which removes
8 input periods, since the prescaler divides by 4 in the last cycles of a frame. Every load during
hold takes P - 2 as well, which does no harm because held keeps tc high. P - 2 must not decode as
state 2 on the first count, so the restart needs P of 5 or more (the channels use 7 and 8). The
schematic was drawn from the description and checked against a hand-edited netlist by the drawing
tool (`--reference`). Hand run of the restart bench on 2026-12-24 from the schematics with the
extracted prescaler, on the working tree of commit e21bc1c with that change,
`signoff sim signoff/pll.toml divider_restart --corner tt --out build/rs2`:

| first_edge at tt, attempt 2 | N = 32 | N = 31 |
|---|---|---|
| range of the four releases (ns) | 0.149 to 1.649 | 0.859 to 2.794 |
| largest error of the first period after the release | 0.1 ps | 0.1 ps |

The bench took 5.8 CPU minutes. Every first edge moved by 8 input periods (within 1 ps) from the runs
before the change (4.0 ns at N = 32 and 4.13 ns at N = 31), and no release gave a short or lost
frame. The N = 31 releases still reach 2.8 ns, because the wait during hold is a divide-by-5 cycle.
The change was kept as the base of attempt 3 but not run at slow and fast, because the tt run
already left the aim, and the time went to attempt 3 and its divider runs.

Attempt 3: attempt 2 with attempt 1. held takes the rising edge of clk as in attempt 1, and first,
tc and last still sample it on the falling edge, half a cycle later. Hand runs of the restart bench
on 2026-12-24 from the schematics with the extracted prescaler, one corner at a time, on commit
f13a0b0 (tt and slow on the same files before they were committed),
`signoff sim signoff/pll.toml divider_restart --corner CORNER --out build/rs3-CORNER`:

| first_edge, attempt 3 | tt | slow | fast |
|---|---|---|---|
| first_edge_min_ns | -0.851 | -1.351 | -0.864 |
| first_edge_max_ns | 1.504 | 1.113 | 1.363 |
| first_edge at N = 32 | -0.851 to 0.649 | -1.351 to 0.148 | -0.864 to 0.636 |
| first_edge at N = 31 | -0.432 to 1.504 | -0.822 to 1.113 | -0.573 to 1.363 |
| largest error of the first period after the release | 0.1 ps | 1.3 ps | 0.5 ps |
| CPU time of the nine runs | 6.5 min | 6.1 min | 6.6 min |

The first edges lie between 1.36 ns before and 1.51 ns after N input periods, so the aim is met
at tt, slow and fast. No release gave a div edge during hold or a
short or lost frame after the first, and each first period was within 1.3 ps of N input periods.
The figures follow the estimate from attempts 1 and 2 within 0.1 ns. The fine sweep of the release
across the deciding clk edge was not repeated, so a release within a few ps of the rising edge,
where held now has half a cycle to settle, was not simulated.

The divider bench ran one corner at a time with hold low, on commit f13a0b0,
`signoff sim signoff/pll.toml divider --corner CORNER --out build/dv3-CORNER`:

| divider, attempt 3 | tt | slow | fast |
|---|---|---|---|
| n32_errors | 0 | 0 | not run |
| n31_errors | 0 | 0 | not run |
| periods_checked | 69 | 68 | not run |
| least first or window margin (ps) | 162.1 | 37.2 | not run |
| CPU time of the five runs | 28.6 min | 26.2 min | not run |

At tt every margin and the fcount figures round to the values in the divider document's table
(section Measured results). periods_checked is 69 against 68 there. The cause of the extra judged
period was not looked into, and the row needs 64. At slow every figure rounds to the table's, and
the least margin is the same 37.2 ps before the master's sampling crossing at 2.4 GHz. The bench
took 26 to 29 CPU minutes a corner rather than the 20 that were planned, so the fast run and the
logic bench (which must run after restart_latency changes in the model) did not fit before the
deadline, and the change was reverted (commits f13a0b0 and 218fa5c, reverted by 1f8c003). Reverting
1f8c003 brings back the circuit, its documents and a model restart_latency of 1.5 ns. The change
can be kept once the divider bench passes at fast and the logic bench passes. The corners
document's Loop release section and the settling runs at 6.6 ns describe the divider before the
change and need their note only when it is kept. The loop bench, whose cycle run contains the
divider, was not run.

Kept after the merge. The divider bench at fast on the same circuit (`signoff sim signoff/pll.toml
divider --corner fast --out build/dv3-fast`, 2026-12-24, 27.9 CPU minutes) gave n32_errors 0,
n31_errors 0, 67 periods and every margin within 0.1 ps of the divider document's table, and
the logic bench with restart_latency at 1.5 ns (`signoff sim signoff/pll.toml logic --out
build/lg3`) met its rows (271 checks, band miss 1). The loop bench, whose cycle run holds the
divider, was run at tt, slow and fast on the merged tree (`signoff sim signoff/pll.toml loop
--corner CORNER --out build/lp-CORNER`, 2026-12-24, schematic, with bias's new vth output); its
figures are in the corners document's Loop release section.
