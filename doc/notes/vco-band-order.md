# Band order reversed

## Seen

The first band sweep gave its highest frequency at band 0 and its lowest at band 15.

## Cause

Each bank switch was driven by its band bit, so band 15 switched every capacitor pair in.

## Fix

Each switch gate is driven by the inverted bit from an inverter inside capbank, and the pull-up
resistors of the capacitor plates go to the bit itself. Band 0 now has every pair switched in and
is the lowest band.

## Run

Hand band sweep of the prototype deck at tt (bands 0, 8 and 15, vctrl 0.3 to 0.9 V).
