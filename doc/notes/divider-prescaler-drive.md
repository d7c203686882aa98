# Prescaler output too weak for the counters' clocks

Seen: with the prescaler's out wired straight to the clk ports of pcounter, scounter and retime,
out reached only 0.78 V at tt and 0.93 V at ss, 1.14 V, 125 °C. At ss the prescaler divided by 6
and 7 instead of 4 and 5, and div never rose. The runs were hand runs of spice/divider.spice at
2.4 GHz, N = 31.

Cause: out is a TSPC output stage with two PMOS in series. Each counter cell carries a 20 fF wire
load on its clk port until it is drawn, and the divider adds 20 fF on the net, so out saw about
80 fF plus three clock inverters. Out is also an input of the prescaler's own second flip-flop
and NAND, so its slow edges broke the division itself.

Fix: an sg13g2_buf_4 in spice/divider.spice takes out and drives the counters' clock net. The
same hand run at ss then gave four periods of 4 and three of 5 in each 31-period frame. The bench
input stage was raised from sg13g2_inv_2 to sg13g2_inv_4 at the same time, because the weaker
inverter reached only 1.08 V of 1.14 V at 2.4 GHz with 97 ps edges.

A stronger out stage in the prescaler would let the buffer go.
