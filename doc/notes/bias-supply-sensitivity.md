# Bias outputs followed the supply

## Seen

With the oscillator and its bias block on one supply, band 10 at tt pushed by -8.8 MHz/V, and by
-15.8 MHz/V with only the bias block held on a fixed supply. A DC sweep of the bias block showed
vtemp moving by 0.22 V/V and ibuf by 43 %/V, while vtail, held at a fixed voltage, moved by
0.04 %/V.

## Cause

The vtail sink was a single NMOS whose drain follows the oscillator's reference node, so its
current followed vdd at about 5 %/V. The constant-gm core's current followed vdd because M2's drain
moved with vdd, and vtemp is a copy of that current.

## Fix

The reference diode Mr and its copies to vtail and iref_cp got self-biased cascodes (Mrc and Rr),
and the core got cascodes on both mirrors, biased through R3 and Rn. vtemp now moves by 43 mV/V and
ibuf by 10 %/V, and the pushing at band 10, tt, fell to -4.2 MHz/V before the bank was widened. The
copies to iref_cp and vtail were set to 8 and 32 fingers, so they still give about 50 and 200 µA.

## Run

DC sweeps of the bias block at vdd 1.188, 1.2 and 1.212 V with its outputs held at 0.6 V, tt; hand
pushing runs of the oscillator bench circuit at band 10, tt.
