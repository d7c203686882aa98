# Compensation varactor disturbed vtemp at start-up

## Seen

With the compensation varactor's source and drain coupled to the tank and biased from vtemp through
a resistor, vtemp read 57 mV low 160 ns after the kick at -40 °C (0.289 V against 0.346 V), and the
drift it was meant to cancel could not be measured in a short run.

## Cause

The tank's common-mode step at start-up reached vtemp through the coupling capacitors and the bias
resistors, and vtemp's own filter (about 120 kΩ and 2 pF) takes microseconds to recover.

## Fix

The varactor was turned so that its source and drain sit directly on vtemp and its gate is coupled
to the tank and biased from gc (two diode-connected NMOS devices) through 2 kΩ. The common-mode
step now lands on gc, which recovers quickly, and only the varactor's own small capacitance couples
to vtemp. vtemp stays within 2 mV of its operating point through the start-up.

## Run

Single-band hand runs of the oscillator with the bias block at tt, -40 and 125 °C.
