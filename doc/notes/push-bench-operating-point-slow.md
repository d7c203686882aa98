# Push bench: no operating point at slow, and no held start at 125 °C

## Seen

With refbuf, the PFD and lockdet added to the push bench (2026-12-25), its band runs at the slow
corner, at 125 °C and at -40 °C, still found no operating point with either of the bench's aids (1 GΩ shunts, then
none), as before the change. KLU and then Sparse ran gmin stepping, source stepping and the
transient operating point, which stopped at "timestep too small" on the bias block's PNP
(xbias.xq0).

The model bench's chain deck gets past the same failure by finding one operating point with
10 MΩ shunts and holding the prescaler's and retime's nodes there by .ic (note 'Model bench: no
operating point for the chain deck at slow with the CML retime'). That was tried as a third aid of
the push bench, holding the nodes of the divider, the PFD, lockdet and the flip-flops on pre, in a
working copy that was never committed (`signoff sim signoff/pll.toml push --corner slow --at
temp=125 -j 1` and the same at tt, 2026-12-25, stopped by hand after the aid had failed). It did
not serve:

- At slow and 125 °C, the 10 MΩ operating point itself failed, on KLU and on Sparse. Hand runs
  of a copy of that start deck (band 8, 0.57 V) each failed after about 4 minutes of CPU, with
  10 MΩ shunts and gmin at 1e-10 S, with 1 GΩ shunts and gmin at 1e-10 S, with the divider's hold
  input high, and with a .nodeset of every other node from a converged point. With the divider
  cut out (a kit inverter on vin_div) the deck converged in 1 s.
- At tt and 125 °C the 10 MΩ operating point converged in 3 s, but the held transient stopped at
  0.1 ps on "timestep too small" at the varactor node xvco.xcva0.1. The power-up runs of the same
  corner go on.

## Cause

Not found. The push deck holds the whole divider (counters included) where the chain deck holds
only the prescaler and retime, and the operating point fails only with the divider in place. Why
the held transient at tt and 125 °C stops on a varactor, where the same corner's power-up runs and
the fast corner's runs at 125 °C from an operating point go on, was not looked into.

## Fix

None. The third aid was taken out again, so the bench is as it was apart from the reference
path, and it still powers up where no operating point converges. At slow and 125 °C the
oscillator then does not start within the bench's 250 ns wait (note 'Oscillator: slow to start
after a power-up at the slow process'), and at slow and -40 °C the power-up runs are still
settling when they are measured, so the push bench gives no clean figure at slow. refbuf's slope at slow with a
fixed-swing reference comes from the model bench's lock-point deck instead.
