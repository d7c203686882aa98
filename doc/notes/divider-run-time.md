# Divider testbench exceeds the 30-minute run limit

Seen: `signoff sim signoff/pll.toml divider --corner slow` finished the N = 32 run (950 ns) after
about 20 minutes, with every period right. The N = 31 run would have ended near 40 minutes, past
the 30-minute default time-out of a bench, so the run was stopped by hand after the N = 32 file
was written.

Cause: each PSP device costs about 13 µs an iteration, at about 3.2 iterations a time step. The
deck holds about 260 devices (prescaler 37, clock buffer 4, pcounter 125, scounter 63, retime 13
and 20 in the bench), and 64 periods at each N need about 1.8 µs at 50 steps an input cycle. A
hand run of 20 ns at tt took 26 s, which puts the whole deck near 40 minutes at tt as well.
Loosening reltol, vntol and abstol saved 7 % and KLU saved nothing. A sine source in place of the
pulse saved a fifth, because it sets no breakpoints.

Fix: the bench is now a command bench (benches/divider.py) that runs N = 32 and N = 31 as two
ngspice runs at once, each on one thread, and the frequency count run after the shorter of the
two. The number of judged periods and the time step are unchanged, so the wall time is about that
of the longer run plus the count run.

Later, to bring CI's CPU time down, the bench's time step was doubled to 25 steps an input cycle.
Two runs of `signoff sim signoff/pll.toml divider --corner tt` on the CML retime's cells gave the
same rows (0 errors at N = 32 and 31, 66 periods) and retime windows within 2 ps of each other
(230.7 and 151.8 ps around the sampling edge at 2.4 GHz with 50 steps, 230.5 and 150.4 ps with 25),
in 42 and 23 CPU minutes.
