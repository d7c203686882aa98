# Retime's clock kicked by its own data

Seen: a hand sweep of a pre edge across one sampling edge of a lone retime cell, at the slow corner
and 2.4 GHz, showed the clock-to-div delay growing by 5 ps once pre rose within 145 ps of the
sampling edge, and by 11 ps at 110 ps. The bench puts that edge 119 ps ahead of the sampling edge
at this corner, so the prescaler's own timing, and its supply sensitivity, reached div.

Cause: most of the growth was in ck itself, which rose 4 ps later. Stage 1 had the clock PMOS
between the data PMOS pair and the output node r_x. When pre rose while ck was low, r_x and the
node above it fell together through that PMOS, and its channel charge pulled on ck. The 1 µm
NMOS stack also left r_x still falling when ck rose.

Fix: the clock PMOS (3 µm) sits at the top of stage 1, next to vdd, and the data PMOS pair (1.5 µm
each) below it, so a data edge no longer swings the clock PMOS's channel. The NMOS stack is 2 µm.
The same sweep then gave a growth of 3 ps at 122 ps and 5.9 ps at 93 ps, with ck moving by less
than 1 ps.
