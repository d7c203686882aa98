# CML retime: no fixed sampling phase fits every corner

Seen: hand copies of benches/divider.sp with the plan's retime (the frame flip-flop, then
NAND(frame, pre) and its complement straight into a CML master-slave pair clocked by divbuf's
second stage, divbuf driven from the tank stand-in at 0.3 V a side). The data pair crossed
this long after the rising crossing of divbuf's second stage (o2p over o2n):

| corner | 2.4 GHz, N = 31 | 2.0 GHz, N = 32 |
|---|---|---|
| fast | 381 to 404 ps | 381 to 401 ps |
| tt | 529 to 559 ps | 517 to 558 ps |
| slow | 680 to 742 ps | 682 to 759 ps |

The parts at slow were 139 to 160 ps from o2 to divbuf's CMOS output, 405 to 450 ps through the
prescaler and 119 to 151 ps through the NAND and its inverter (100, 224 to 241 and 56 to 74 ps
at fast).

Cause: the data spreads 378 ps over the corners, against a 417 ps period at 2.4 GHz, and the
sampling crossing moves with the period when it is taken on the other phase. Trying every CML
delay from 0 to 500 ps in 10 ps steps against the three frequencies, with 40 ps kept on both
sides, left the sampling on ckp's falling crossing needing at most 80 ps of delay at fast and at
least 180 ps at slow, and on ckp's rising crossing at most 120 ps at slow and at least 190 ps at
tt. A CML delay does not change by a factor of two or more between the corners.

Fix: retime keeps its TSPC retiming flip-flop on the prescaler's own clock (clk through two
inverters), whose delay tracks the prescaler over the corners, and the CML master samples that
flip-flop's output r_q at the rising crossing of ckp. r_q crossed 147 to 167 ps (fast), 209 to
241 ps (tt) and 295 to 330 ps (slow) after ckp rose in the same hand copies, so one phase leaves
room on both sides at every frequency. The div edge still comes from the CML clock alone. The
divider testbench prints both windows at 2.4, 2.0 and 1.9375 GHz.
