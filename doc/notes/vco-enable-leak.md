# Enable left part of the tail on

## Seen

With en low, the operating point at tt still had about 180 µA in the tail and the tank nodes near
0.37 V.

## Cause

One 2 µm PMOS pulled the mirror gate towards vdd against the 200 µA reference sink, which held the
gate at 0.83 V. The 736 µm tail device still conducts at that gate voltage.

## Fix

The enable device was widened to 4 µm and a second 4 µm PMOS pulls vtail (the cascode gates) to
vdd when en is low. The tail current is then below the resolution of the operating point, and the
tank nodes sit at 0.09 V.

## Run

Operating point of the bench deck at tt with the enable input driven low.
