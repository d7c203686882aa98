# Feedback divider

The feedback divider divides the oscillator by N = 4P + S. It is made of the prescaler (the
divide-by-4/5 counter of the letter 'High-speed divide-by-4/5 counter for a dual-modulus
prescaler', Electronics Letters, 1997, Fig. 1), a program counter (pcounter), a swallow counter
(scounter) and a retiming cell (retime). The three counter cells are TSPC logic of their own
transistors and are joined to the prescaler in spice/divider.spice. The prescaler is described in
its own document. The frequency counter (fcount), which counts the prescaler output for the band
search, is described at the end of this page.

## Pulse swallowing

The prescaler output cycles are counted in frames of P cycles. While mc is high the prescaler
divides by 5, otherwise by 4. scounter holds mc high for the first S cycles of each frame, so a
frame lasts 5S + 4(P - S) = 4P + S input periods. pcounter marks the last cycle of every frame,
and retime turns that mark into one rising edge of div per frame. S must be smaller than P.

| channel | P | S | N | output at 62.5 MHz reference |
|---|---|---|---|---|
| 2.000 GHz | 8 | 0 | 32 | ÷4 for 8 cycles |
| 1.9375 GHz | 7 | 3 | 31 | ÷5 for 3 cycles, ÷4 for 4 |

## Clocking and the mc loop

Every flip-flop of the divider is the nine-transistor positive-edge TSPC flip-flop of 'High-speed CMOS circuit
technique' (IEEE Journal of Solid-State Circuits, 1989), with logic merged into its first stage
where the cell needs it. The counters and retime's frame flip-flop take their clock through one
inverter, so they switch on the falling edge of the prescaler output. Only retime's last
flip-flop runs on the oscillator clock. The prescaler samples mc through MCx = NAND(mc, out, out2)
when out2 rises while out is high, which is one input period after out rises. Out is low for 2
input periods in both modes, so mc has 3 input periods (1.25 ns at 2.4 GHz) from the falling edge
of out before it is sampled. On the rising edge it would have one input period (417 ps), which the counters cannot
meet at the slow corner.

The prescaler output cannot drive the 80 fF of estimated wire on the counters' clock net, so a
kit buffer (sg13g2_buf_4) in spice/divider.spice drives that net. The pre port carries the
prescaler output itself, with 20 fF of wire.

The margins below come from a hand run of spice/divider.spice at N = 31.

| timing at ss, 1.14 V, 125 °C, 2.4 GHz | value |
|---|---|
| shortest prescaler cycle (clock period of the counters) | 1.67 ns |
| mc edge after the falling edge of pre | 0.64 to 0.68 ns |
| mc edge before out2 rises into the sampling state | 0.35 to 0.42 ns |

## Program counter

pcounter counts down from P to 1 and loads P on the edge after the count reaches 1. The first
frame after a release loads P - 2 instead (see Hold and restart). Each count bit toggles when all
lower bits are 0 (the borrow chain), and the load multiplexer sits in stage 1 of the bit's
flip-flop as an AOI22 pull-down with the clock PMOS in series with its pull-up. The flip-flops hold
the complements cb0 to cb3, and one inverter per bit gives c0 to c3.

The terminal count tc is registered one cycle ahead by decoding state 2, so tc leaves a
flip-flop and reaches the four load multiplexers and load (scounter's load input) with no gate in
between. out, the frame mark for retime, comes from a second flip-flop (last) that decodes state 2
in the same way, so out is high during the last cycle of each frame. The two flip-flops differ only
while the divider is held (see Hold and restart). The sequence has P states for 2 ≤ P ≤ 15. Any
state at power-up counts down through 2, so the counter reaches its frame within 16 cycles.

## Swallow counter

scounter holds a 2-bit count s and a registered mc. On a cycle with load (pcounter's load) high it
takes s = S and mc = (S ≠ 0). Otherwise s counts down and stops at 0, and mc takes the value
s ≥ 2. Hence mc is high for exactly S cycles after each load, and S = 0 keeps it low. The
next-state logic of each bit sits in stage 1 of its flip-flop, and mc leaves its flip-flop through
a single inverter, because mc is the one timing-critical path.

## Retime

retime turns pcounter's out into one rising edge of div per frame, timed by divbuf's CML clock
alone. It holds two TSPC flip-flops and a master-slave pair of CML latches.

The frame flip-flop takes out (port d) on the falling edge of pre through its own clock inverter,
as the counters do. Its output, frame, is high during the first prescaler cycle of each frame.

The first retiming flip-flop is clocked by clk (divbuf's CMOS output, the prescaler's own clock)
through two inverters. Its first stage is a NAND of frame and pre, so the data that it samples is
high while pre is high in the first prescaler cycle of the frame. Both edges of that data are edges
of pre, which follow an input edge by the prescaler's delay alone. The counters, the kit clock
buffer and the frame flip-flop stay outside the timing of div, because frame changes while pre is
still low and has settled long before pre rises. The note 'Counter output too spread to sample on
the oscillator clock' gives the attempt that sampled out directly. The flip-flop's output r_q and
its complement r_qb are the data pair of the CML master.

The master is transparent while ckn is high and samples r_q at the rising crossing of ckp over
ckn. The slave opens on that crossing, so the div edge follows the crossing through the slave, the
CML-to-CMOS stage and one inverter, and neither the prescaler nor the first flip-flop reaches it.
The CML-to-CMOS stage is an NMOS pair with a PMOS mirror load, and its output c_o drives two
inverters: the div inverter, which carries only the PFD pin and its wire, and the copy inverter for
lockdet and the logic. Every CML tail takes nbias, divbuf's tail reference, which mirrors idiv
from the constant-gm core.

The first flip-flop is needed because the prescaler's delay spreads too far over the corners for
any fixed CML sampling phase. NAND(frame, pre) reaches the master 381 to 404 ps after the
rising crossing of divbuf's second stage at fast and 680 to 759 ps at slow, a spread of 378 ps
against the 417 ps period at 2.4 GHz. The first flip-flop's clock passes the same CMOS buffer
and two inverters, so its output tracks the corners far more closely (147 to 330 ps after ckp
rises), and the CML pair samples it in the middle of a period. The note 'CML retime: no fixed
sampling phase fits every corner' gives the runs.

div is high for 2 input periods at S = 0 and 3 otherwise, and its period is N input periods. The
div edge passes divbuf's three CML stages, the slave, the CML-to-CMOS stage and the div inverter.
How far it moves with the supply is given under Supply pushing in the clock buffers document.

### Timing margins

The divider testbench prints two windows, each as the least time from a sampling edge to the next
data edge (after) and from a data edge to the next sampling edge (before):

| window | data edges | sampling edges |
|---|---|---|
| first flip-flop (first_after_ps, first_before_ps) | edges of pre while frame is high, at half the supply | ck at half the supply |
| CML master (window_after_ps, window_before_ps) | crossings of r_q and r_qb | rising crossings of ckp over ckn |

Both are printed at 2.4 GHz over the two long runs (suffix _2g4) and from a short run at each
channel, 2.0 GHz at N = 32 (_2g0) and 1.9375 GHz at N = 31 (_1g94). The master samples r_q at the
rising crossing of ckp, so its window is set by the first flip-flop's clock-to-output delay
measured from ckp: the hold side is least at fast, the setup side at slow and 2.4 GHz.

## Hold and restart

The divider has a hold input, which the pll drives from preset, so the divider waits with the
filter and starts with the loop. While hold is high, pcounter reloads P - 2 and scounter reloads S
on every prescaler cycle, and div and copy stay low. The prescaler keeps running and divides by 4
when S is 0 and by 5 otherwise. The band search runs at S = 0, so fcount counts the oscillator
divided by exactly 4 while the divider is held.

hold is asynchronous to the counters' clock. pcounter samples it on the rising edge of clk in a
flip-flop of its own (held), and only held reaches the tc, first and last flip-flops, which take
the falling edge half a cycle later. A release that lands on a rising clock edge can leave held
between the logic levels for part of that half cycle, but held settles before tc samples it, so the
counters start either one cycle sooner or one cycle later, and always with a whole frame. held sets
tc, so the counters and scounter load on every edge, and clears last, so retime sees no frame mark
during hold nor on the last load after the release (note 'Divider running through the release').

The first frame after the release is two prescaler cycles short. A flip-flop (first) follows held
on the falling edge of clk, so it is still high on the last load that tc forces, and while first
is high the counter bits load P - 2 in place of P. The two cycles removed are divide-by-4 cycles,
so the first frame lasts N - 8 input periods. Every load during hold takes P - 2 as well, which
does no harm because held keeps tc high. P - 2 must not decode as state 2, so a restart needs
P ≥ 5 (N ≥ 20), which both channels meet (P = 8 and 7).

When hold falls, the first frame starts on the first falling edge of clk after the rising edge
that takes the release. The first div edge therefore comes N input periods after the release plus
a latency made of four parts, which are the wait for the next rising clk edge (up to one prescaler
period), half a prescaler period in the synchroniser, the delay from the load edge to div through
retime (about 1.7 ns at tt and 2.0 GHz), and the 8 input periods taken off the first frame. Every
later period is N input periods. The logic releases preset on a reference edge, so the first div
edge lies within the latency of the next reference edge, plus the logic's own delay to hold. The
latency was -1.4 to 1.5 ns in the runs below, far under half a reference period (8 ns), so the PFD
takes the error the short way.

| restart, hand runs | tt | slow | fast |
|---|---|---|---|
| first_edge_min_ns | -0.851 | -1.351 | -0.864 |
| first_edge_max_ns | 1.504 | 1.113 | 1.363 |
| first_edge at N = 32 | -0.851 to 0.649 | -1.351 to 0.148 | -0.864 to 0.636 |
| first_edge at N = 31 | -0.432 to 1.504 | -0.822 to 1.113 | -0.573 to 1.363 |
| largest error of the first period after the release | 0.1 ps | 1.3 ps | 0.5 ps |
| CPU time of the nine runs | 6.5 min | 6.1 min | 6.6 min |

first_edge is the time in ns from hold's fall (half the supply) to the first div rising edge, less
N input periods, over four releases a quarter of a prescaler period apart at each channel (N = 32
at 2.0 GHz, N = 31 at 1.9375 GHz). Within one corner and modulus it falls by the release's step
and jumps back by one prescaler period (2.0 ns at N = 32, 2.58 ns at N = 31) where the release
passes the deciding clk edge. The figures are hand runs from the schematics with wire-load
estimates and the extracted prescaler, made on 2026-12-24 by
`signoff sim signoff/pll.toml divider_restart --corner CORNER --out build/rs3-CORNER` on commit
f13a0b0. No release gave a div edge during hold or a short or lost frame after the first.

A finer sweep at tt and N = 32 moved the release in steps of 2 to 30 ps across the deciding clk
edge on the earlier circuit, whose synchroniser took the falling edge and whose first frame was
whole (hand runs of benches/divider_restart.py with `--moduli 32` and `--phases` on 2026-12-24,
commit 0249f68). Every run gave either the earlier or the later start, a whole first period of 32
input periods, and a first edge within 1 ps of the straight line through the other runs on its
side of the boundary. That sweep was not repeated on the present circuit, where held has half a
cycle to settle in place of a whole one.

### Restart testbench

benches/divider_restart.py is a command bench that no row reads, so signoff runs it only when you
name it, and its figures are hand runs. It powers up spice/divider.spice with hold high at N = 32
and 2.0 GHz for 120 input cycles (benches/divider_restart.sp, the divider bench's deck with hold
from a kit inverter), and then runs each release from that state with the run's own P and S bits.
The first release comes 30 ns into each run, after the held start has settled, and each run ends
24 input cycles after the second div edge is due. The bench fails when a run has a div rising edge
while hold is high, fewer than two div edges after the release, a first edge earlier than three
quarters of a divider period after the release, or a first period that differs from N input periods
by a quarter of an input period or more. The measurement is benches/measure/restart.py and its
tests are in tests/test_measure_restart.py.

```
signoff sim signoff/pll.toml divider_restart --corner tt --out build/rs-tt
```

`--phases` and `--moduli` choose other release times (in prescaler periods after 30 ns) and
moduli when you run benches/divider_restart.py by hand with the SIGNOFF_ variables of an earlier
run folder. The bench runs one simulation at a time in about 6.5 minutes of CPU time at tt.

## Frequency counter

fcount counts the prescaler output (clk) while gate is high. The logic raises gate for 128
reference cycles (2.048 µs), during which the prescaler divides by exactly 4, so the count is
1,024 at N = 32 and 992 at N = 31. clear zeroes the count before each window, and the logic reads
q only once the window has closed and the ripple has settled.

gate is timed by the reference and is asynchronous to clk. Two kit flip-flops (sg13g2_dfrbp_1)
clocked by clk synchronise it, and a kit latch-based clock gate (sg13g2_lgcp_1) passes clk to the
counter only while the synchronised gate is high. The latch follows the gate only while clk is
low, so the gated clock starts and stops with whole pulses. Opening and closing pass through the
same two flip-flops, so the count is the number of clk edges in a window of the gate's length,
give or take one where a gate edge meets a clk edge.

Bits 0 to 3 are TSPC toggle flip-flops, because bit 0 sees clocks up to 600 MHz. Each bit's stage 3
feeds its own stage 1, and an inverter on the output clocks the next bit, so each bit toggles when
the bit below falls (an up count). Bits 4 to 10 are kit flip-flops (sg13g2_dfrbp_1), each toggling
on the rise of the Q_N of the bit below, and they hold their state for as long as the window stays
shut. clear resets the kit bits through RESET_B. In each TSPC bit it cuts the precharge and pulls
stage 2 low, so stage 3 drives q to 0 whatever the clock level. The 11 bits hold counts up to
2,047, which covers the 1,008 counts of a window at 2.015 GHz.

| port | direction | function |
|---|---|---|
| clk | in | prescaler output (pre) |
| gate | in | count window, high for 128 reference cycles, from the logic |
| clear | in | high zeroes the count, from the logic |
| q10 to q0 | out | count, q0 least significant |
| vdd, vss | supply | 1.2 V ±5 % |

The TSPC bits keep their state on dynamic nodes once the window has closed. A hand run at the slow
corner (ss, 1.14 V, 125 °C) held a count of 1,024 (bits 0 to 3 at 0) unchanged for 1.0 µs after
the window with clk running and gate low, so the logic should read q within 1 µs of the window's
end. The hold of a 1 in the TSPC bits was not run.

## Dynamic nodes

Every TSPC node of the counters and retime is evaluated again on each prescaler cycle, and the
retiming flip-flop on each oscillator cycle. The longest that any node floats is the longest clock
phase, 3 input periods or 1.56 ns at 1.925 GHz, so no keepers are fitted. If the oscillator stops,
the count is lost, and the counters return to their frame within 16 cycles of the restart.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| pcounter | clk | in | prescaler output (buffered), falling edge active |
| pcounter | p3, p2, p1, p0 | in | P, static |
| pcounter | hold | in | high holds the counters at their load state, asynchronous to clk |
| pcounter | load | out | high in the last cycle of each frame and on every cycle while held, to scounter |
| pcounter | out | out | high in the last cycle of each frame, low while held, to retime |
| scounter | clk | in | as pcounter |
| scounter | load | in | pcounter's load |
| scounter | s1, s0 | in | S, static |
| scounter | mc | out | prescaler modulus control, high for S cycles after load |
| retime | d | in | pcounter's out |
| retime | pre | in | prescaler output, unbuffered |
| retime | clk | in | divbuf's CMOS output, clock of the first flip-flop, rising edge active |
| retime | ckp, ckn | in | divbuf's CML clock pair; the master samples at the rising crossing of ckp |
| retime | nbias | in | divbuf's tail reference, gate voltage of every CML tail |
| retime | q | out | div, to the PFD's div input alone |
| retime | copy | out | div from a second inverter, to lockdet and the logic |
| divider | in | in | divbuf's CMOS output |
| divider | ckp, ckn, nbias | in | divbuf's CML clock pair and tail reference, for retime |
| divider | p3 to p0, s1, s0 | in | P and S |
| divider | hold | in | high holds the counters and keeps div and copy low, from preset |
| divider | pre | out | prescaler output, for the frequency counter |
| divider | div | out | divided clock, to the PFD |
| divider | copy | out | divided clock, to lockdet and the logic |

Every cell also has vdd and vss. The port lists are:

| cell | ports, in order |
|---|---|
| pcounter | clk p3 p2 p1 p0 hold load out vdd vss |
| retime | d pre clk ckp ckn nbias q copy vdd vss |
| divider | in ckp ckn nbias p3 p2 p1 p0 s1 s0 hold pre div copy vdd vss |

retime keeps clk beside the CML clock pair, because its first flip-flop runs on the prescaler's
clock. The pll subcircuit keeps its ports: its div port is the divider's copy, the PFD takes
the divider's div on a net of its own (div_pfd), and preset drives the divider's hold. Every
other testbench that runs the divider holds hold low. fcount is not part of spice/divider.spice, and its
clk is the divider's pre.

## Sizes

All devices are sg13_lv at the least length of 0.13 µm unless given.

| element | NMOS W | PMOS W | reason |
|---|---|---|---|
| clock inverter, each counter cell | 1 µm | 2 µm | drives up to 5 flip-flops' clock gates |
| TSPC stage 1, plain | 0.5 µm | 1 µm | two PMOS in series |
| TSPC stage 1 with logic | 0.6 to 1.2 µm | 0.6 to 1.8 µm | NMOS stacks of 2 to 4 and PMOS stacks of 2 to 3, plus the clock PMOS |
| precharge (stage 2) | | 0.8 µm | node is high well within half a clock |
| evaluate (stage 2) | 1 µm each | | stage 2 discharges before stage 3 samples |
| stage 3 | 0.6 µm each | 1.2 µm | weaker than stage 2, so the output dips little at the clock edge |
| count inverters | 0.3 µm | 0.6 µm | two or three gate loads |
| AOI22 and NOR2 of the borrow chain | 0.3 to 0.6 µm | 1.2 µm | stacks of 2 |
| out, load and mc inverters | 1 µm | 2 µm | 20 fF of wire and the next cell |
| pcounter: tc stage 1 | 1.2 µm, held 1.2 µm | 0.9 µm | NAND4 stack with held in parallel, under three PMOS in series with the clock |
| pcounter: last stage 1 | 1.5 µm | 0.6 µm | NAND5 stack (state 2 and heldb), under two PMOS in series with the clock |
| pcounter: held and first flip-flops and inverters | 0.5 and 0.3 µm | 1 and 0.6 µm | plain TSPC stage 1, and each inverter drives two gates |
| pcounter: start value (P or P - 2) | 0.3 to 0.6 µm | 0.6 to 1.2 µm | static borrow chain on p3 to p1, sized as the count's own |
| retime: frame clock inverter and frame inverter | 0.5 µm | 1 µm | small loads at 600 MHz |
| retime: first and second clock inverters | 0.75 and 1.5 µm | 1.5 and 3 µm | a small load on divbuf's output, then six clock gates |
| retime: NAND stage 1 | 2 µm each | 1.5 µm each, 3 µm clock | clock PMOS next to vdd, so a data edge does not kick ck; pre at the output as the late input |
| retime: precharge and evaluate | 2.5 µm each | 1.5 µm | r_y falls before stage 3 pulls r_qb |
| retime: stage 3 | 1.8 µm each | 3 µm | weaker than stage 2, so div stays low at the clock edge |
| retime: first flip-flop's output inverter | 1 µm | 2 µm | r_q, one gate of the CML master's data pair |
| retime: CML latches | 2 µm data and hold pairs, 4 µm clock pairs, 6 µm by 0.5 µm tails | | 2.6 kΩ rppd loads (1 by 10 µm); a tail of 3 times divbuf's reference (about 160 µA at tt) gives 0.4 V of swing |
| retime: CML-to-CMOS stage | 6 µm pair, 16 µm by 0.5 µm tail | 12 µm mirror | about 425 µA at tt, so c_o falls fast on the tail current |
| retime: div inverter | 0.5 µm | 6 µm | the PFD pin and 20 fF of wire; the wide PMOS turns on while c_o still falls fast, and only div's rising edge is timed |
| retime: copy inverter | 1 µm | 2 µm | lockdet, the logic and 20 fF of wire |
| fcount: TSPC bits | 0.5 to 1 µm | 1 to 1.6 µm | as the counters, with a 1.6 µm clear cut-off in series with a 1.6 µm precharge |
| fcount: clear pull-down | 0.5 µm | | holds stage 2 low during clear |

The prescaler is simulated from its extracted layout (doc/prescaler.md). Until the other cells are
drawn, each carries 20 fF of wire load on each signal port and 1 fF on each inner node
(cparasitic), and spice/divider.spice adds 20 fF on each net between cells.
Device counts are 210 (pcounter), 63 (scounter), 55 transistors and 4 resistors (retime) and 60
transistors plus 11 kit cells (fcount). The CML devices in retime use 0.13 µm, except the tails at
0.5 µm.

## Testbench

benches/divider.py is a command bench. It runs six ngspice decks in folders of their own, two at
a time (`--jobs 2`, one thread each). One power-up run writes its last state, and the other five
start from that state with the supply already up and with their own P and S bits
(note 'Divider bench: CPU time'):

| run | deck | what it does |
|---|---|---|
| start | benches/divider.sp | P 8, S 0 at 2.4 GHz, powered up with uic from a 2 ns supply ramp, 144 input cycles |
| n32 | benches/divider.sp | P 8, S 0 at 2.4 GHz for 72 div periods |
| n31 | benches/divider.sp | P 7, S 3 at 2.4 GHz for 72 div periods |
| count | benches/fcount.sp | P 8, S 0 at 2.4 GHz, fcount cleared for 20 ns, then a gate window of 100 prescaler cycles from 40 ns, with fcount on its own supply |
| w2g0 | benches/divider.sp | P 8, S 0 at 2.0 GHz for 8 div periods, for the windows |
| w1g94 | benches/divider.sp | P 7, S 3 at 1.9375 GHz for 8 div periods, for the windows |

Each deck drives divbuf from two antiphase sines at 0.3 V peak on each side and a common mode of
0.6 V, about the oscillator's weakest swing, each through 50 Ω of rppd, so the skew between the
prescaler's clock and ckp and ckn is the circuit's own. divbuf's idiv goes to a stand-in for the
bias block, an NMOS mirror fed through rppd from the supply (about 50 µA). P, S and divbuf's en
come through one sg13g2_inv_1 each, and hold is tied to ground. Each deck runs at 25 steps an input
cycle. A sg13g2_inv_1 loads div (the PFD's clock pin) and two load copy (lockdet and the logic).
In the divider runs, pre is loaded by the transistors on the CLK pins of fcount's input stage (two sg13g2_dfrbp_1 and
one sg13g2_lgcp_1), with the gates behind them as 1.57 fF/µm of capacitance from a gate-charge run
at tt. In the count run, fcount itself hangs on pre, and gate and clear come through kit
inverters.

The measurement (benches/measure/divider.py) drops the first two div periods of each long run
and of each window run, while the counters settle. It counts a period as wrong when it differs from N times the mean input
period by a quarter of an input period or more, and reports the smaller of the two period counts
as periods_checked. The expected count is the number of rising edges of pre between the two
changes of fcount's first synchroniser stage (xfcount.gate1), because a gate edge can land on a
clock edge, and the synchroniser then decides which edge takes it. The measurement fails when that
number differs from the window's length by more than one cycle. Its tests are in
tests/test_measure_divider.py.

| figure | meaning |
|---|---|
| n32_errors, n31_errors | wrong div periods at each N |
| periods_checked | smaller number of judged periods |
| first_after_ps_F, first_before_ps_F | first flip-flop's window at F = 2g4, 2g0 and 1g94, as under Timing margins |
| window_after_ps_F, window_before_ps_F | CML master's window at the same frequencies |
| fcount_count, fcount_expected, fcount_error | count read from q at the end of the count run, rising edges of pre inside the synchronised window, and their difference |
| fcount_narrowest_ps | narrowest pulse of the gated clock, half the supply to half the supply |
| fcount_power_uw | mean power of fcount while the window is open |
| count_cycles | length of the window in prescaler cycles |

No row judges the windows. A window of a few tens of ps would still pass the period rows, so you
read them at every corner.

You run the bench at one corner, and the tests of its measurement, with:

```
make netlists
signoff sim signoff/pll.toml divider --corner slow
python3 -m pytest -v tests/test_measure_divider.py
```

The runs at tt, slow and fast took 18 to 26 minutes of wall time each on two cores, and the entry in
signoff/pll.toml allows 45 minutes. `python3 -m benches.measure divider --file N32 --file31 N31
--count-file COUNT --file-2g0 W2G0 --file-1g94 W1G94 --vdd VDD` judges the files of a run again.

## Measured results

Every figure is from the schematics with wire-load estimates and the extracted prescaler, from
`signoff sim signoff/pll.toml divider --corner CORNER --out build/div-CORNER` on 2026-12-24 with
hold tied low, on commits 0249f68 (tt) and c1339cb (slow, fast), which hold the same circuit.
The same command on commit f13a0b0, with the first frame's preload and held on the rising edge of
clk (section Hold and restart), gave every figure of the table again to the digit shown, except
periods_checked at tt, which was 69 (runs build/dv3-CORNER of 2026-12-24, 26 to 29 CPU minutes a
corner).

| figure | tt | slow | fast |
|---|---|---|---|
| n32_errors | 0 | 0 | 0 |
| n31_errors | 0 | 0 | 0 |
| periods_checked | 68 | 68 | 67 |
| first_after_ps_2g4, first_before_ps_2g4 | 191, 204 | 255, 94 | 133, 264 |
| first_after_ps_2g0, first_before_ps_2g0 | 192, 291 | 266, 218 | 134, 350 |
| first_after_ps_1g94, first_before_ps_1g94 | 197, 301 | 273, 222 | 137, 362 |
| window_after_ps_2g4, window_before_ps_2g4 | 220, 162 | 303, 37 | 159, 235 |
| window_after_ps_2g0, window_before_ps_2g0 | 219, 249 | 313, 139 | 159, 319 |
| window_after_ps_1g94, window_before_ps_1g94 | 219, 265 | 315, 155 | 158, 335 |
| fcount_count (expected) | 100 (100) | 100 (100) | 100 (100) |
| fcount_narrowest_ps | 771 | 713 | 801 |
| fcount_power_uw | 101 | 91 | 112 |
| CPU time of the five runs, one at a time | 26 min | 27 min | 30 min |

The least window is 37 ps before the master's sampling crossing at slow and 2.4 GHz, where the
first flip-flop's output arrives latest. The same bench at slow on commit 28e27f9, before the
hold was added, gave every figure of the slow column within 0.1 ps (window_before_ps_2g4 37.2 ps,
build/base/build/div-base-slow), so this window narrowed from the 60 ps of the earlier table before
the hold was added (the prescaler's P stage was resized in between), not with the hold. The two channels leave at least 134 ps on
either side at every corner. The CPU times were taken beside other simulations on a shared
machine, so they compare only roughly. The temperature ends of slow and fast and the crossings were
not run on this revision.

A hand run of fcount alone, clocked at 500 MHz (2.0 GHz divided by 4) through two kit inverters
and gated for 2.048 µs, counted exactly 1,024 at tt, slow and fast, so bit 10 is reached. A sweep
of the gate's phase over one period of a 600 MHz clk in 16 steps, with a 30 ns window, at the slow
corner counted 18 every time and gave no gated pulse narrower than 811 ps.

The power figures of pcounter and scounter come from an earlier hand run at tt (1.2 V, 27 °C), not from
signoff. Its deck held the four counter cells and the kit buffer with a separate supply for each
counter cell, ran N = 31 from a 2.0 GHz input, and averaged each supply current over one div
period. That deck is not part of the project, and it ran before retime was changed. The CML retime
has no power figure of its own yet. divbuf's third stage adds 0.45 mA to divbuf (about 0.54 mW at
tt) beyond the 1.5 mW of the buffer testbench.

| cell | power at tt | budget |
|---|---|---|
| pcounter | 0.080 mW | 0.6 mW |
| scounter | 0.045 mW | 0.4 mW |
| retime | not run; about 0.9 mW from its three CML tails (160, 160 and 425 µA at tt, estimate) | 0.8 mW |
| fcount, counting at 600 MHz (divider testbench) | 101 µW | 0.1 mW |

## Lock point's spread

The div edge and refbuf's edge reach the PFD through CML stages on alike tails, so most of their
supply slopes cancel, and the PFD and pump add a slope of their own (note 'Lock point's slope with
the supply'). Mismatch moves both parts, so the model bench's lock point decks can also be run
alone, with mismatch samples or at other temperatures, as the bench lock_point
(benches/lock_point.py). It runs the oscillator once at band 8 and mid-window, the model bench's
own reference point, stopped once its periods are counted, and takes the tank stand-in's swing and
common mode from that run at the corner, temperature and sample. Then the two PFD and pump decks
and the two path decks run at the supply 12 mV below and above nominal. The pump's output is held
at the parameter vlock, which you take from the model bench's fit_lock_vctrl_v at the same corner
and temperature. Without vlock the bench fails.

benches/lock_point.toml includes signoff/pll.toml and adds lock_point and two copies of the model
benches that run one ngspice at a time (model_serial and model_loop_serial). It is kept outside
signoff/, so CI does not run it, and no row reads these benches, so every figure in this section is
a hand run.

| figure | meaning |
|---|---|
| lock_ps_per_mv | lock point's slope, path plus PFD and pump; positive where the div edge reaches the PFD later as vdd rises |
| path_ps_per_mv | div path less refbuf path |
| pfd_ps_per_mv | PFD and pump part, from the zero-charge offset |
| div_path_ps_per_mv, ref_path_ps_per_mv | each path's own slope, tank to retime's div and reference source to refbuf's out |
| div_delay_ps, ref_delay_ps, pfd_zero_ps | the same delays and the zero-charge offset, mean of both supplies |
| tank_amplitude_v, tank_common_mode_v | tank stand-in's levels from the oscillator run |
| vlock_v | held pump output |

`make lock-point-spread` runs model_serial at slow unless its log is newer than the netlists, takes
fit_lock_vctrl_v from it, runs ten fixed-seed mismatch samples of lock_point at slow (seeds 1 to
10, one ngspice at a time) and prints each sample's slope by part with tools/lock_point_spread.py,
with their mean, standard deviation and the sample whose lock point slope lies farthest from zero.
The tool also rebuilds the model's loops from the model run's printout, checks that they give the
model's own supply_dj within 1 %, and then gives each sample's supply_dj by model/budget.py. Its
tests are in tests/test_lock_point_spread.py. A temperature end takes two runs, for example:

```
signoff sim benches/lock_point.toml model_loop_serial --corner tt --at temp=-40 -j 1 --out build/lp-loop-ttm40
signoff sim benches/lock_point.toml lock_point --corner tt --at temp=-40 --at vlock=0.668 -j 1 --out build/lp-ttm40
```

### Mismatch at slow

Hand runs on 2026-12-25 at commit 625b7bb, from the schematics with wire-load estimates and the
prescaler extracted from its layout (capacitance only). The model run at slow
(`signoff sim benches/lock_point.toml model_serial --corner slow -j 1`, 22.4 CPU minutes) ran just
before that commit on the same circuits, and its folder was moved to build/lock-point-model, where
`make lock-point-spread` found its log and reused it. It gave
fit_lock_vctrl_v 0.509 V, a lock point slope of -0.0247 ps/mV and supply_dj 3.862 ps, as the
model bench's slow row. lock_point at slow without mismatch and with vlock 0.509 gave the same tank
levels and every slope of the model run to the last digit printed. The ten samples took 3.6 to
4.6 CPU minutes each. All slopes are in ps/mV.

| sample | div path | refbuf path | path | PFD and pump | lock point | supply_dj (ps) |
|---|---|---|---|---|---|---|
| 1 | -0.234 | -0.244 | +0.0096 | -0.0329 | -0.0232 | 3.82 |
| 2 | -0.236 | -0.250 | +0.0137 | -0.0752 | -0.0614 | 4.85 |
| 3 | -0.188 | -0.242 | +0.0547 | -0.0781 | -0.0234 | 3.83 |
| 4 | -0.195 | -0.262 | +0.0669 | -0.0306 | +0.0363 | 4.24 |
| 5 | -0.246 | -0.255 | +0.0084 | -0.0123 | -0.0039 | 3.30 |
| 6 | -0.203 | -0.256 | +0.0529 | -0.0503 | +0.0026 | 3.37 |
| 7 | -0.228 | -0.257 | +0.0288 | -0.0822 | -0.0534 | 4.63 |
| 8 | -0.236 | -0.246 | +0.0103 | -0.0401 | -0.0298 | 4.00 |
| 9 | -0.193 | -0.254 | +0.0615 | -0.0642 | -0.0027 | 3.27 |
| 10 | -0.190 | -0.256 | +0.0666 | -0.0792 | -0.0126 | 3.54 |
| mean | -0.215 | -0.252 | +0.0373 | -0.0545 | -0.0172 | |
| standard deviation | 0.023 | 0.0065 | 0.0254 | 0.0247 | 0.0282 | |
| without mismatch | -0.244 | -0.264 | +0.0208 | -0.0455 | -0.0247 | 3.86 |

The worst sample is sample 2, at -0.0614 ps/mV. The supply_dj column was computed with the model
bench's budget of that time, which took the oscillator's settled DC pushing. The bench now takes the
oscillator's run under the ripple, which gives a far larger oscillator part (note 'Supply ripple:
the tail current jumps at every supply edge'), so only the slopes stand. The path part spreads mostly on the div side, and refbuf's own slope moves by a quarter as
much. The PFD and pump part is steepest where the pump needs the div edge earliest for zero charge
(sample 10's zero lies at -23.0 ps, sample 5's at +6.8 ps, against -9.2 ps without mismatch).

With the loops, pushing (+0.541 MHz/V) and clkbuf's slope (-0.116 ps/mV) of the model run at
slow, the budget of that time gave this supply_dj for a lock point slope:

| lock point (ps/mV) | +0.05 | +0.025 | 0 | -0.01 | -0.025 | -0.05 | -0.1 |
|---|---|---|---|---|---|---|---|
| supply_dj (ps) | 4.61 | 3.94 | 3.30 | 3.47 | 3.87 | 4.54 | 5.89 |

Beyond about 0.025 ps/mV either way it rises by 26.9 ps for each ps/mV, on a floor of 3.30 ps with
no lock point slope. Ten samples only estimate the tails: the mean plus or minus three standard
deviations (+0.067 and -0.102 ps/mV) would give 5.07 and 5.93 ps. The tool now takes the ripple
timing that the model bench writes beside its log (ripple_timing.txt), and these samples have not
been run again with it.

### Temperature ends

Each end took one model_loop_serial run for the lock voltage (4.0 to 4.9 CPU minutes) and then
one lock_point run (3.7 to 4.0 CPU minutes), on 2026-12-25 at commit 625b7bb, from the same
netlists as the samples and without mismatch. The rows at each corner's own temperature are the
model bench's (note 'Lock point's slope with the supply'). All slopes are in ps/mV.

| corner, temperature | vlock (V) | tank swing, common mode (V) | div path | refbuf path | path | PFD and pump | lock point |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 0.668 | 0.828, 0.435 | -0.0696 | -0.1241 | +0.0546 | -0.0483 | +0.0063 |
| tt, 27 °C (model) | | | -0.077 | -0.118 | +0.041 | -0.052 | -0.011 |
| tt, 125 °C | 0.671 | 0.703, 0.392 | -0.0974 | -0.1632 | +0.0658 | -0.0595 | +0.0063 |
| slow, -40 °C | 0.499 | 0.811, 0.449 | no figure | no figure | no figure | -0.051 | no figure |
| slow, 125 °C (model) | 0.509 | 0.687, 0.416 | -0.244 | -0.264 | +0.021 | -0.046 | -0.025 |
| fast, -40 °C (model) | | | -0.045 | -0.087 | +0.042 | -0.046 | -0.004 |
| fast, 125 °C | 0.636 | 0.719, 0.377 | -0.0638 | -0.1216 | +0.0578 | -0.0435 | +0.0142 |

At slow and -40 °C the PFD and pump decks ran, but the path decks found no operating point, so
the bench printed no slope there (note 'Lock point's path decks: no operating point at slow and
-40 °C'). Hand runs of those decks with other start shunts and ten reference edges put the div path
at -0.178 ps/mV and refbuf's path at -0.23 to -0.26 ps/mV, still settling, which would leave the
lock point between about 0 and +0.03 ps/mV.

The other ends stay within 0.015 ps/mV of zero, closer than the slow corner's -0.025 ps/mV at 125 °C
and well inside the spread of the mismatch samples. supply_dj itself was not computed at the ends,
since the model bench measures pushing and clkbuf's slope only at each corner's own conditions.

### Path decks' timing

The path decks read div and refbuf's out over their first 38 ns, while both delays still settle
by a few ps. In every mismatch sample and at tt and fast at 125 °C the div edges of the two supply
decks fall at the same times, and the slope between the last edges agrees with the slope of the
medians within 0.002 ps/mV (at tt and -40 °C, where seven of the edges pair up, -0.072 against
-0.070 ps/mV). In the slow deck without mismatch (the model bench's own) the prescaler starts in
another phase in each deck, so the two decks time different edges, and the medians' -0.244 ps/mV
for the div path compares early edges with later ones. Edges 0.5 ns apart near 21 and 23 ns give
about -0.21 ps/mV, as does the samples' mean of -0.215 ps/mV, so the path part at slow without
mismatch probably reads about 0.03 ps/mV low. refbuf's edge moves by about 2.5 ps over its three
edges at slow and 125 °C, but alike in both decks, so its slope changes by less than 0.01 ps/mV from
edge to edge.

## Drawn schematics

retime, fcount and divbuf are drawn with wires by the schematic drawing tool from
cells/drawing/retime.py, cells/drawing/fcount.py and cells/drawing/divbuf.py. fcount and the CMOS
retime were compared with their label-style sheets as below. divbuf was first drawn unchanged from
its label grid and compared with the netlist it replaced (build/check/divbuf_old.spice):

```
netgen -batch lvs "build/check/divbuf_old.spice divbuf" "build/netlist/divbuf.spice divbuf" \
  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/check/divbuf.out
```

which gave 40 devices and 27 nets on both sides and "Circuits match uniquely." (the 25 wire-load
capacitors are not counted). The third stage and the ports ckp, ckn and nbias were added to the
drawn description afterwards, and the CML part of retime was drawn into the same description, so
those two sheets are the simulated circuits themselves.

The earlier comparisons of the CMOS retime and of fcount were made by:
```
netgen -batch lvs "build/check/retime_simulated.spice retime" "build/netlist/retime.spice retime" \
  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/check/retime.out
```

and the same command with fcount.

| cell | devices (netgen) | nets | netgen final result |
|---|---|---|---|
| retime | 30 | 23 | Circuits match uniquely. |
| fcount | 71 (60 MOS, 11 kit cells) | 61 | Circuits match uniquely. |

The kit's netgen setup ignores cparasitic devices, and the tool's own instance comparison found
every wire-load capacitor on the same net with the same value.
