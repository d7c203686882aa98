# Program counter stuck at one state

Seen: in a hand run of pcounter, scounter and retime at ss, 1.14 V, 125 °C, clocked at 600 MHz
from a PULSE through two sg13g2_inv_1, the count bits stayed at 7 and out never rose.

Cause: bit 0 took its next value from an inverter on cb0, which is c0 itself, so bit 0 held its
value and the borrow chain above it never moved.

Fix: bit 0 takes cb0 directly as its down-count input. The same hand run then counted 7, 6, ... 1,
loaded P again and held mc high for three cycles after each load (P 7, S 3).
