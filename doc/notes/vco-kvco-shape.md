# Oscillator gain falls across the control window

## Seen

At tt the oscillator gain of band 9 is 92 MHz/V between vctrl 0.3 and 0.4 V and 8 MHz/V between
0.8 and 0.9 V, about 11:1 where the aim is 1.25:1. Offsetting the three varactor segments
(0.81, 0.86 and 0.91 V) changed the shape little.

## Cause

For the frequency to rise with vctrl, each sg13_lv_nmos varactor has its gate coupled to the tank
and biased from a ground-referenced ladder, and its source and drain on vctrl. Its capacitance
steps down where vctrl passes the gate bias less a threshold of 0.4 to 0.5 V. A ladder fed from a
cascoded PMOS copy cannot rise above about 0.95 V and still hold at 1.14 V, so every step falls in
the lower half of the window and the tank swing (about 0.4 V a side) only smears it upwards a little.
Moving the steps down with lower offsets makes the shape worse.

## Fix

None within the agreed polarity. A hand run with the varactor turned round (gate on vctrl, source
and drain coupled to the tank and biased at 0.1, 0.3 and 0.5 V) gave 54 to 67 MHz/V from 0.4 to
0.9 V at band 8, which meets 1.25:1 there, but its frequency falls as vctrl rises. That needs the
pump's up and down outputs swapped at the top level, so it is left to the loop owner.

## Run

`signoff sim signoff/pll.toml vco --corner tt` (kvco_min_mhz_per_v, kvco_max_mhz_per_v), and hand
runs of the prototype deck at band 8 for the turned-round varactor.
