# Prescaler: divide-by-6 in the divider at slow on the extracted cell

Seen: the first whole run on the extracted prescaler (clean-clone CI of commit babc1d8, 2026-12-23)
missed divider_n31 at slow with 62 wrong periods of 62. Every div period was 34 input periods,
because each divide-by-5 prescaler period took 6. divider_n32 and the other corners were met, and
so was the prescaler bench at slow, whose input comes from kit inverters. The prescaler bench at
slow already failed divide-by-5 at 2.75 GHz on the extracted cell, against 3.0 GHz on the schematic.

Cause: in divide-by-5, B must rise in the held low half of in so that CKx is released through the
B leg at the next input rise. The drawn cell puts 4.1 fF of wire on b and 12.4 fF on ckx, against
the schematic's 1 fF estimates. An order run at slow with a 2.75 GHz input showed B rising 142 ps
after the input fall and CKx falling 115 ps after the input rise, about 70 ps later than the
unheld edges. The first flip-flop then missed that short CKx low phase, so a second input period
was swallowed. In the divider, divbuf's slower input edges at slow take the rest of the margin
at 2.4 GHz.

Fix: the HT register's P stage (MPB1, MPB2) goes from 1.5 µm to 2.5 µm in the schematic and the
layout script. The divider bench at slow then gives 0 wrong periods at N = 32 and N = 31 (68
periods each), and the order rows hold at every corner and crossing. The extracted prescaler bench
at slow still fails divide-by-5 at 2.75 GHz, so the highest working input there stays 2.5 GHz.
The ckx wire, which runs from the domino gate over the HT register to the first flip-flop, is the
next thing to shorten if more speed is needed.
