# Prescaler: OUT too late at the slow corner

Seen: the first-cut sizes divided correctly at ss, 1.14 V, 125 °C, but the order check failed in both modes. In a hand run of benches/prescaler_order.sp with the kit's ss models (wcs passives), OUT fell 11 ps after the next input rise, more than one input period after the rise that started it. OUT2 switched 145 to 160 ps after CKx fell and OUT 206 ps after OUT2 fell.

Cause: both toggle flip-flops evaluate through two series PMOS, and OUT2 carries the second flip-flop clock, the NAND and its own feedback (about 15 fF), so its edges were slow and the second flip-flop slower still into the 40 fF on out.

Fix: the precharge device, the PMOS stacks of both flip-flops and their output NMOS were widened (table in doc/prescaler.md), with several fingers on the wide devices. The same hand run then gave mc0_ok = 1 and mc1_ok = 1, with OUT falling 27 ps before the next input rise. Power at tt rose from 0.22 to 0.36 mW.
