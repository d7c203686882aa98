# Up and down part at the top of the window at the slow corner

The first replica-trimmed pump (untrimmed sink reference a copy of iref through a PMOS as wide as
the reference diode) matched within 0.4 % over most of the window but reached -1.2 % at 0.84 V at
the slow corner (hand DC sweep of two static copies with out and mid held together). There the up
source's cascode is close to triode, so its current falls 2 % in the last 60 mV, and the replica
node sat 40 mV below mid. The trim amplifier's output is clamped by its tails, so its
transconductance per unit of trim range is fixed, and the loop gain through the replica node is
too low to pull the replica onto mid where the trim is far from its centre.

Fix: the sink reference copy (Mpx) is 4 % narrower than the reference diode, so the untrimmed sink
balances near the top of the window, where the source's slope makes an offset of the replica node
costly. The worst mismatch is now 0.77 % at slow, 0.43 % at tt and 0.26 % at fast (pump bench, with the
replica's off units of the hot-mismatch note).
