# Supply ripple: the tail current jumps at every supply edge

## Seen

The model bench took supply_dj from the oscillator's settled DC pushing, two runs 12 mV above and
below nominal, and passed it through the loop as a square. Run with the specified ripple on its
supply instead (bias, vco, capbank, coil_pi, both buffers, the prescaler and retime, vctrl through
lf, at the N = 32 lock point), the oscillator moves far more. After each rising edge its frequency
drops by 0.3 to 0.7 MHz and recovers over 20 to 60 ns, and after each falling edge it rises alike.
Over the rest of each half period it moves by 3 to 5 MHz/V at slow.

`signoff sim signoff/pll.toml model --corner slow` on the cells of a8b95ca with the ripple run
(commit f545fa7) gave supply_dj 13.87 ps against 8, of which the oscillator's part is 17.0 ps,
clkbuf's 3.5 ps and the lock point's 0.7 ps. Hand runs of the same ripple deck at tt (band 11,
0.624 V) and fast (band 8, 0.63 V), taken through the slow corner's loop, gave 22.7 and 38.5 ps.
The clean-clone CI run of 5843e53 (2026-12-26), each corner through its own loop, gave 20.9, 13.9
and 38.3 ps at tt, slow and fast.

## Cause

The tail MT runs at the edge of saturation, with 0.17 to 0.19 V across it, so its current moves by
about 0.8 % for each 10 mV of drain-source voltage, and its gain is about 16 /V. At a supply edge its
drain pc stays with the tank's common mode while the regulated cascode's gate vcg catches up over
20 to 60 ns. MT's drain-source voltage changes by about half the step, and through MT's gate-drain
capacitance the reference diode MD passes about 1 % more current for about 10 ns, which MT copies
23 times. The tail current rises by about 1 % after a rising edge. The tank runs current-limited,
and its frequency falls by about 0.45 MHz for each per cent of tail current (tt).

Hand runs with ideal elements in place of one device each, a 12 mV supply step at 400 ns into each
run, against the same run without the step:

| change | first 10 ns after the step, tt / fast (MHz/V) |
|---|---|
| none | -38 / -62 |
| ideal source in place of MT and MTC (step at 100 ns) | -3 / -4 |
| ideal source in place of MT alone | -1 / -3 |
| ideal cascode holding pc at x | -12 / -15 |
| ideal fast amplifier added to the regulator | -26 / -58 |

What sets the phase is the area of each transient, its height times its length. A low-pass filter
or a bypass capacitor that slows the regulator changes the shape and keeps the area. The bias
block adds a ring at 8 to 14 MHz through vtail, and at slow the switched-out bank plates and vtemp
give about +3 MHz/V over each half period.

## Attempts

Each was a hand copy of the cells' netlist, measured by 12 mV step runs and, for the third, by the
ripple deck itself (`build` copies only, no cell changed):

1. vcg bypassed to vdd by 3, 10, 20 and 40 pF of cap_cmim. The first 10 ns fell (tt -34 to -6 MHz/V
   at 40 pF), but the regulator slowed in proportion and the transient's area stayed; from the step
   runs, supply_dj at tt went from 19.9 to 15 to 25 ps.
2. MT's, ML's and MG's gates taken from vg through 2.5 k and 5 k and 15 k of rppd, so that their
   own gate capacitance to vdd filters the reference (50 to 300 ns). No better (-38 to -40 MHz/V
   at tt, -65 to -67 at fast), since the filter keeps the area, and the oscillator settles later.
3. The regulator eight times faster (MR1 and MR2 80 µm by 0.5 µm, MN3 and MN4 12 µm by 1 µm) with
   vtail bypassed to vdd by 30 pF. The ripple deck gave supply_dj 10.0, 15.7 and 26.5 ps at slow,
   tt and fast (slow corner's loop), against 13.9, 22.7 and 38.5 ps. Not kept: it misses the limit
   at every corner and raises the tail current by about 14 %.
4. The third attempt with MD, MT, ML and MG four times as long (2 µm) and four times as wide, so
   that MT's drain conductance falls. The step runs show the oscillator's own transient within the
   first 10 ns (osc part 5.2 and 6.0 ps at tt and fast), and the ripple deck gave 11.6, 5.3 and
   12.4 ps at slow, tt and fast. Not kept: slow and fast still miss, what is left there comes from
   the bias block's ring, the switched-out bank plates and vtemp, and MT's gate grows to about
   0.05 mm², which the 200 µA reference would charge for about a microsecond at each start.

## Status

No cell was changed. supply_dj is missed at every corner and stands on the pending list with its
best figure at slow, 10.0 ps from the third attempt. A tail that meets the row needs MT's current to stay within about 0.1 % through each
edge: a cascode that holds pc at x within a few nanoseconds, from an amplifier that draws nothing
from the reference branch, or a tail with enough headroom to run well into saturation. At slow and
fast the bias block's ring, the bank plates' bias at vdd and vtemp's supply slope must come down
as well.
