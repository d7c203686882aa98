# Preset string shorted the pump reference

## Seen

After vpre was added, the bias block's operating point at tt gave iref_cp = 161 µA and vtail = 629 µA
instead of about 52 µA and 200 µA, and a 5 µs transient from that point stayed there.

## Cause

The bottom node of the new resistor string was named qb, which is also the emitter node of the four
pnp devices in the pump reference. The string's en switch then loaded the reference, and the
amplifier settled with its output at the rail.

## Fix

The string's nodes were renamed pr1, pr2, pr3 and prb. The operating point and the start-up bench
give 52.0 µA and 213 µA again.

## Run

Operating point of the bias block with consumer diodes on iref_cp, vtail, ibuf and idiv, tt.
