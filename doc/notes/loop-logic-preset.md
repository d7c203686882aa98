# Filter not held before the logic's first event

The first settling run with the logic in the loop (d_cosim, stand-in logic) started with vctrl at
0.03 V instead of the preset level, and the filter was still charging towards it when the logic
released the loop at 52 ns, so the phase step began from the wrong control voltage.

Cause: the logic drove preset through a dac_bridge. At the operating point, before Icarus has
produced its first event, the bridge's output is low, so preset was low and the filter floated
with the pump off.

Fix: the logic's wrapper sends preset inverted, and one kit inverter turns it back. The bridge's
low output before the first event (and out_undef = 0 for an unknown state) now holds the filter
at the preset level from the operating point on. pfd_en and the lock flag are low in that state
as they must be.
