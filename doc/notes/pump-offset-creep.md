# Phase offset creeps for a microsecond after settling

In the loop bench's settling run at tt the phase offset moved from -21 to -36 ps between 1.1 and
2.1 µs, after the 2 ns step had settled, while vctrl moved 1.2 mV. The dummy's follower was the
first suspect.

A pump-and-filter loop was run by hand at tt: the first-cut pfd, cp and lf on transistors, 1 pF on
vctrl and a phase-domain oscillator of 75 MHz/V at N = 32, started with every filter node at 0.6 V
and no phase error. The offset moved 33 ps between 1.0 and 2.0 µs as well. Over the same time the
follower held the dummy node within 0.4 mV of its final offset from vctrl, and nref, vcasp and
vcasn stayed within 50 µV. The node that moved was mid: mid - vctrl fell from 6.4 mV at 1.0 µs to
0.3 mV at 2.0 µs, on the time scale of R1 · C1 (485 ns in the first cut).

Cause: the creep is the loop's own slow pole next to the zero at fc/6. After a step, or from a
start that is not the locked state, the charge on C1 settles through R1 over several R1 · C1, and
the static offset settles with it. No node of the pump is slow.

Fix: none in the pump. The same loop with the new pfd, cp and lf (`signoff sim signoff/pll.toml
pump_loop --corner tt`, 4 µs) creeps the same way until about 2.7 µs (mid - vctrl 3.6 mV at
1.0 µs, below 0.2 mV after 2.7 µs) and then holds the offset at 25 to 26 ps, div ahead of ref,
over the last microsecond, with vctrl within 0.1 mV. A settling run must run for about five R1 · C1
(2.4 µs) after its step, or start with mid at vctrl, before its static offset is read.
