# Oscillator bench read the frequency before the bias had settled

## Seen

With the turned-round varactors, a single-band run at tt gave 1.9670 GHz when read 15 ns after the
kick, 1.9688 GHz at 25 ns, 1.9691 GHz at 40 ns and 1.9692 GHz at 60 ns. A staircase of vctrl steps
12 ns apart gave gains that differed by up to 15 % from single runs at each point.

## Cause

The tank's common mode falls by about 0.15 V when the oscillation builds up, and every node coupled
to the tank through a capacitor follows it and then recovers through its bias resistor. The bank
plates recovered through 21 kΩ and up to 1.7 pF (35 ns), and the varactor bias network through
21 kΩ and 1.5 pF (30 ns). Later, the gate bias gc of the compensation varactor, the offset taps and
the regulated tail cascode each took 100 to 200 ns from the operating point.

## Fix

The bank plates are biased through 5 kΩ (8 ns) and the varactor sources and drains through 2 kΩ
(4 ns). The offset ladder and the gc stack run at about 150 µA and 45 µA, so that their taps
recover within a few tens of nanoseconds. The bench now starts the oscillator once per temperature,
waits 200 ns, and then walks every band and vctrl point in one transient, 25 ns after a band change
and 10 ns after a vctrl step, so that only small steps have to settle.

## Run

Hand runs of a single band with reads 15 to 90 ns after the kick at tt; then
`signoff sim signoff/pll.toml vco --corner tt` against single-band runs with 15 ns steps after a
200 ns start (bands 3 and 4 at slow).
