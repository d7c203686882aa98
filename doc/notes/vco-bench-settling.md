# Oscillator bench read the frequency before the bias had settled

## Seen

With the turned-round varactors, a single-band run at tt gave 1.9670 GHz when read 15 ns after the
kick, 1.9688 GHz at 25 ns, 1.9691 GHz at 40 ns and 1.9692 GHz at 60 ns. Later, a staircase of
vctrl steps 10 ns apart read band 12 at slow up to 1.4 MHz away from one with 40 ns steps, and the
first bands after a band3 toggle read 2 to 15 MHz off.

## Cause

The tank's common mode falls by about 0.15 V when the oscillation builds up, and every node coupled
to the tank through a capacitor follows it and then recovers through its bias resistor. The bank
plates recovered through 21 kΩ and up to 1.7 pF (35 ns), and the varactor bias network through
21 kΩ and 1.5 pF (30 ns). Later, the gate bias gc of the compensation varactor, the offset taps and
the regulated tail cascode each took 100 to 200 ns from the operating point.

## Fix

The bank plates are biased through 5 kΩ from a buffer and pulled down while switched in, and the
varactor sources and drains through 2 kΩ (4 ns). The offset ladder and the gc stack run at about
150 µA and 45 µA, so that their taps recover within a few tens of nanoseconds. The bench starts the
oscillator once per temperature and holds vctrl at each point while it walks every band, so that
vctrl steps only four times a run. It reads the first band 150 ns after the kick, each band 12 ns
after it is selected (36 ns after the band3 toggle) and each vctrl point 48 ns after its step.

## Run

Hand runs of a single band with reads 15 to 90 ns after the kick at tt; staircases with 10, 20 and
40 ns steps at band 12, slow; `signoff sim signoff/pll.toml vco --corner slow` against those.
