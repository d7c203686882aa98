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

Not tried: shortening the first frame by two prescaler cycles with a preload of P - 2 while
held. With the falling-edge synchroniser it would put the first edge about -0.4 to 1.7 ns past N
input periods at N = 32 and 0.4 to 2.8 ns at N = 31, because the two cycles removed are
divide-by-4 cycles while the wait during hold is a divide-by-5 cycle. Combined with attempt 1 the
estimate from the runs above is -1.4 to 1.5 ns at tt, slow and fast. It needs a static P - 2 on the p inputs, selected by
a second flip-flop that follows held on the falling edge of clk.
