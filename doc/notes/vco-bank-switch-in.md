# Bank pair switched in slowly

## Seen

In the band sweep, band 4 after band 12 read up to 15 MHz high at slow, and a hand run showed the
frequency still 36 MHz off 12 ns after band3 went low and within 0.1 MHz only after 45 ns.

## Cause

A pair is switched in when its plates fall from vdd to vss through their bias resistors, and the
switch conducts only once the plates are well below its gate. The plates hung on the band input, so
the kit inverter driving band3 had to sink about 0.5 mA and held the line up.

## Fix

Each bit now has a buffer inside capbank that drives the plate resistors, and two small NMOS
pull-downs (1/20 of the switch) ground the plates while the bit is low. A pair switches in within
5 ns. A pair switched out still settles with the resistors' time constant (about 8 ns for band3),
so the bench gives the band after the band3 toggle 36 ns.

## Run

Hand runs of the bench circuit switching band 12 to band 4 at 300 ns, tt and slow.
