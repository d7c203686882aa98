# Prescaler: glitch on node A at the fast corner

Seen: with the first-cut HT register (N stage 0.6 µm / 0.13 µm), `signoff sim signoff/pll.toml prescaler_order --corner fast` gave mc0_ok = 0 and mc1_ok = 0. Node A dipped to 0.610 V (vdd 1.26 V) at every input rise in divide-by-4, so the order check counted a fall of A where the letter says the register is not affected.

Cause: the N stage sees in high while CKx is still high for the 40 ps the domino gate needs to discharge, so A starts to fall at every input rise, not only in the held period.

Fix: the N stage transistors (MNA1, MNA2) are 0.3 µm / 0.26 µm. A still falls within half an input period when CKx is held, and its lowest level in divide-by-4 is 0.836 V at the same corner. The same run then gives mc0_ok = 1 and mc1_ok = 1.
