# Lock point's slope with the supply

The model bench now feeds budget.py the slope of the lock point, not the divider chain's slope
alone. The lock point moves when the div edge and the reference edge reach the PFD at times that
shift apart with the supply, and when the PFD and pump need a different edge offset for zero net
charge. Both parts are measured with the supply 12 mV below and above nominal, and their sum is
the lock point's slope (`lock_sensitivity` in benches/blocks.py). A positive slope means that the
div edge reaches the PFD later as vdd rises.

## How it is measured

| part | deck | what is held or stood in |
|---|---|---|
| path (`path_sensitivity`) | lock_path_plus, lock_path_minus: bias, divbuf, prescaler, retime and refbuf on transistors; retime's div into the PFD's div input and its copy into lockdet and a kit inverter for the logic; refbuf's out into the PFD's ref input and its copy into lockdet | tank stand-in at 2.0 GHz (antiphase sines at the oscillator's measured swing and common mode through 50 Ω of rppd); retime's data toggled every 1.1 ns in place of pcounter; reference 0 V to the nominal supply, 62.5 MHz, 100 ps edges, through 50 Ω |
| PFD and pump (`pfd_sensitivity`) | lock_pfd_plus, lock_pfd_minus: pfd, cp (code 3, its own bias) and lf on transistors | pump output held at the lock voltage by a source; ref and div from two alike kit inverter pairs, so their delays cancel |

The path part is the delay of div (from the tank's rising crossing) less the delay of refbuf's out
(from the reference edge), per volt. The prescaler and retime are held at an operating point found
with 10 MΩ shunts, as in the chain deck.

The PFD part runs the div edge 25 ps before and 25 ps after the reference edge, integrates the
current into the held node over two reference cycles after the first, and interpolates the charge
per cycle to zero. The charge must fall with the div edge's delay at about the pump's 800 µA, or
the run fails, since a rising line means that up and dn are swapped. A zero-charge offset that
grows with the supply acts like an earlier div edge, so it enters the sum with a minus sign. The
held node's current rings from step to step under trap, and the ringing integrates out over a
cycle.

Without refbuf in the netlist the path part is not run, and the bench prints the PFD part but no
supply_dj_ps.

## Results

Runs of `signoff sim signoff/pll.toml model --corner CORNER --out build/mdN` on 2026-12-24, at
commit 3bd77ce (the refbuf cell merged), schematics with wire loads. All slopes are ps/mV.

| corner | div path | refbuf path | path | PFD and pump | lock point | divider chain (oscillator deck) | supply_dj (ps) |
|---|---|---|---|---|---|---|---|
| tt | -0.077 | -0.118 | +0.041 | -0.052 | -0.011 | -0.078 | 3.63 |
| slow | -0.243 | -0.264 | +0.021 | -0.046 | -0.025 | -0.219 | 3.86 |
| fast | -0.045 | -0.087 | +0.042 | -0.046 | -0.004 | -0.043 | 2.96 |

supply_dj is met at all three corners. At slow it fell from 9.09 ps (divider chain alone) to 3.86 ps,
with the oscillator's pushing at +0.54 MHz/V and clkbuf at -0.116 ps/mV. At tt the pushing was
-2.34 MHz/V and clkbuf moved -0.062 ps/mV, and at fast +1.89 MHz/V and -0.043 ps/mV. jitter
(493 fs at tt, 678 fs at slow, 385 fs at fast) and lock_time (16.7, 17.8 and 16.2 µs) stayed met.
The slow and fast runs overlapped for about ten minutes.

refbuf's delay moves slightly more with the supply than the div path does, so the path part is
positive. The PFD and pump part is about -0.05 ps/mV, somewhat more than the 0.02 to 0.04 ps/mV
that was estimated for it, and it is now the larger part of the lock point's slope. The delay
figures in the table are each path's own, from its source to the PFD's input.

These figures have no mismatch. The spread and the temperature ends are below; they were run on
commit 625b7bb, whose refbuf is the built one.

A gate load on refbuf's a_p (commit cd26e5c, reverted) gave at tt -0.125 ps/mV for the refbuf
path, +0.048 for the path, -0.004 for the lock point and 3.79 ps of supply_dj in a hand run of the
model bench, and at slow the path deck at vdd - 12 mV then found no operating point in the CI run
of fc81acf (note 'refbuf: edge 22 % faster than retime's at ss with best-case passives').

Hand runs of the decks on a stand-in for refbuf (kit inverters) before the cell was merged gave
the div path at -0.067 ps/mV at tt and -0.222 ps/mV at slow, and the PFD and pump part at -0.051
(tt, 0.6 V) and -0.053 ps/mV (slow, 0.57 V). These are hand runs that no row uses.

## Spread and temperature ends

The lock point's decks also run alone as bench lock_point (benches/lock_point.py, configuration
benches/lock_point.toml, which CI does not run), with the lock voltage as the parameter vlock and
the tank stand-in's levels from the oscillator's band 8 reference point at the run's own corner,
temperature and sample. Without mismatch at slow it gives the model bench's slopes to the last
digit printed. The document 'Feedback divider', section 'Lock point's spread', has the commands,
each sample and the ends. All of these are hand runs of 2026-12-25 at commit 625b7bb on the
schematics with the extracted prescaler.

`make lock-point-spread` ran ten fixed-seed mismatch samples at slow (vlock 0.509 V from the model
bench there). In ps/mV:

| part | mean | standard deviation | least | greatest |
|---|---|---|---|---|
| path | +0.037 | 0.025 | +0.008 | +0.067 |
| PFD and pump | -0.054 | 0.025 | -0.082 | -0.012 |
| lock point | -0.017 | 0.028 | -0.061 | +0.036 |

The worst sample's -0.061 ps/mV gives supply_dj 4.85 ps by budget.py with the slow corner's loops,
against 3.86 ps without mismatch and the 8 ps limit. budget.py gives 3.30 ps with no lock point
slope and adds 26.9 ps for each ps/mV beyond about 0.025 ps/mV either way. The mean plus or minus
three standard deviations would give 5.07 and 5.93 ps, an estimate from ten samples. The path part
spreads mostly on the div side (standard deviation 0.023 ps/mV, against 0.0065 for refbuf's path).
The PFD and pump part, which mismatch moves as much, is steepest where the pump's zero-charge offset
lies furthest before the reference edge.

| corner, temperature | path | PFD and pump | lock point |
|---|---|---|---|
| tt, -40 °C | +0.055 | -0.048 | +0.006 |
| tt, 125 °C | +0.066 | -0.059 | +0.006 |
| slow, -40 °C | no figure | -0.051 | no figure |
| fast, 125 °C | +0.058 | -0.044 | +0.014 |

At slow and -40 °C the path decks find no operating point (note 'Lock point's path decks: no
operating point at slow and -40 °C'). The slow deck without mismatch times different div edges in
its two supply decks, so its path part probably reads about 0.03 ps/mV low (document 'Feedback
divider', section 'Path decks' timing').
