# Divider bench: CPU time

The divider bench (benches/divider.py) runs divbuf, the prescaler, both counters and retime
on transistors at N = 32 and N = 31 with a 2.4 GHz input, plus a count run with fcount and two short
window runs at 2.0 and 1.9375 GHz. In the CI run of 2026-12-23 it took 64 CPU minutes over the three
corners. This note gives what was measured while cutting that time, and what the bench does now.

## Where the time goes

On commit 77f977a, `signoff sim signoff/pll.toml divider --corner tt --out build/div_base_tt`
(2026-12-23, schematic) took 24.7 CPU minutes:

| run | length | seconds |
|---|---|---|
| n32 | 975 ns | 564 |
| n31 | 950 ns | 534 |
| count | 217 ns, fcount on pre | 254 |
| w2g0 | 130 ns | 69 |
| w1g94 | 130 ns | 61 |

ngspice's `rusage all` on a 30 ns piece of the N = 32 deck at tt showed that device loading takes
91 % of the time, at about 4.2 Newton iterations per time step. Each run takes exactly one step per
25th of an input cycle, so the step cap sets the number of steps.

## What was tried

| idea | measured or worked out | result |
|---|---|---|
| fcount's input stage on pre (two sg13g2_dfrbp_1 and one sg13g2_lgcp_1, 88 transistors) reduced to the transistors on each CLK pin, with the gates behind them as capacitance | the same 30 ns held run at tt, both decks side by side: 22.2 s and 17.2 s of analysis; pre's edges moved by at most 0.6 ps (0.15 ps on average), and both windows by under 0.02 ps | taken |
| every run after the first started from the state at the end of one 60 ns power-up run (`wrnodev`, then `.ic` and uic) | at tt the first div edge came 18 ns into a held run and the windows matched a power-up run within 0.1 ps. At slow pre stopped for about 16 ns after a held start and then ran 2.5 to 3 ns periods until about 27 ns, and the first div edge came 46 ns in | taken, with lengths set by the slow corner |
| both moduli in one run, switching P and S after the first half | worked out from the held runs: a held run starts within 46 ns, so one run would save one start of about 4 div periods against two runs side by side, and it would double the bench's wall time | not taken |
| the count folded into the N = 32 run | fcount holds 388 transistors against about 350 in the divider deck, and the long run is five times the count run | not taken |
| looser tolerances (vntol 1e-4, or abstol 1e-10) | the same 30 ns held run at tt: 2 % and no fewer iterations | not taken |
| 20 steps an input cycle in place of 25 | the same 30 ns held run at tt: 13 % fewer iterations, and the CML master's window before its crossing 1.5 ps smaller | not taken, since it changes the window figures |

The cause of the dead time after a held start at slow was not found. The held state holds every
node that `wrnodev` writes for the divider, divbuf, the tank resistors and the shared nets, but
not the transistors' own internal nodes, and a run at tt shows div at 0.31 V in its first point
where the held value is 0 V.

## The bench now

One power-up run (start, 144 input cycles at N = 32) writes its last state. The long runs, the
count run and the window runs start from that state with the supply already up and with P and S
at their own values. The long runs last 72 div periods and drop two, the window runs last 8 div
periods and drop two, and the count run clears fcount for 20 ns while it powers up and opens its
100-cycle gate at 40 ns, as before. The two intermediate settings that failed at slow are kept
here because they show why the lengths are what they are:

| setting | run at slow | result |
|---|---|---|
| long runs of 69 div periods, count gate at 8 ns | build/div_new_slow | 63 periods judged, the count's synchroniser kept 93 clock edges of 100 |
| long runs of 72 div periods, count gate at 20 ns | build/div_new2_slow | 66 periods judged, the synchroniser kept 98 clock edges of 100 |

## Results

Runs of `signoff sim signoff/pll.toml divider --corner CORNER --out build/NAME` on 2026-12-23,
schematic, before (commit 77f977a) and after (this revision). The CPU times were taken beside the
simulations of two other sessions on the same 8 cores, and the same 30 ns run gave 12 to 22 s of
analysis at different moments, so they compare only roughly.

| figure | tt before (div_base_tt) | tt after (div_new3_tt) | slow before (div_base_slow) | slow after (div_new3_slow) |
|---|---|---|---|---|
| n32_errors, n31_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| periods_checked | 66 | 69 | 65 | 66 |
| first_after_ps, first_before_ps at 2.4 GHz | 209.7, 183.0 | 209.7, 182.9 | 247.2, 109.3 | 247.2, 109.1 |
| window_after_ps, window_before_ps at 2.4 GHz | 230.5, 150.4 | 230.5, 150.4 | 313.0, 59.7 | 313.1, 59.8 |
| first_after_ps, first_before_ps at 2.0 GHz | 216.1, 268.6 | 216.1, 268.6 | 272.1, 185.1 | 272.0, 185.0 |
| window_after_ps, window_before_ps at 2.0 GHz | 230.2, 239.1 | 230.2, 239.1 | 328.2, 125.3 | 328.2, 125.3 |
| first_after_ps, first_before_ps at 1.9375 GHz | 237.6, 278.4 | 237.7, 278.2 | 299.7, 192.4 | 299.7, 192.3 |
| window_after_ps, window_before_ps at 1.9375 GHz | 229.3, 256.2 | 229.3, 256.2 | 330.1, 142.3 | 330.1, 142.3 |
| fcount_count (expected) | 100 (100) | 100 (100) | 100 (100) | 99 (99) |
| fcount_narrowest_ps | 701 | 702 | 566 | 573 |
| fcount_power_uw | 101.7 | 101.6 | 93.4 | 93.3 |
| bench_cpu_minutes | 24.7 | 21.1 | 24.6 | 19.1 |
| bench_minutes | 13.2 | 12.1 | 13.2 | 10.8 |

Every divider row is met, and every window moves by under 0.2 ps. The slow count after the change
found 99 edges in its synchronised window and counted 99, as an earlier slow run in the divider
document did, which the measurement allows when a gate edge meets a clock edge. The fast corner
was not run on this revision. The cut is 15 % at tt and 23 % at slow, short of the 30 % aimed at. Most of what
is left is the 64 judged periods at each N, which the row divider_periods needs, at 4.2 iterations
a step.
