# Bank switches set the supply pushing

## Seen

After the tail and bias fixes, band 10 at tt still pushed by -4.2 MHz/V, and the swing rose by
1.3 mV for each 24 mV of supply. Band 0 pushed by -6.7 MHz/V and band 15 by -2.1 MHz/V.

## Cause

The switch gates are driven from vdd, so a switched-in pair's resistance falls as vdd rises. At
the first cut's widths the switches took about half the tank's loss, so the swing and with it the
frequency followed vdd.

## Fix

The switches were made twice as wide (20 to 160 µm). Band 10 now pushes by -0.4 MHz/V at tt. The
rest is not removed: a switched-in pair still pushes negatively, and a switched-out pair, whose
plates sit at vdd, pushes positively through its junction capacitance, so band 0 gives -3.3 MHz/V
and band 15 +2.9 MHz/V. Both effects come through the bank's own supply, which is the only
reference the bank has.

## Run

Hand runs of the bench circuit at one band and mid-window, vdd stepped by ±12 mV with the bias block
on the same supply, tt.
