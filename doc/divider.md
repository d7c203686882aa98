# Feedback divider

The feedback divider divides the oscillator by N = 4P + S. It is made of the prescaler (the
divide-by-4/5 counter of the letter 'High-speed divide-by-4/5 counter for a dual-modulus
prescaler', Electronics Letters, 1997, Fig. 1), a program counter (pcounter), a swallow counter (scounter) and a
retiming flip-flop (retime). The three counter cells are TSPC logic of their own transistors and
are joined to the prescaler in spice/divider.spice. The prescaler is described in its own document.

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

Every flip-flop is the nine-transistor positive-edge TSPC flip-flop of 'High-speed CMOS circuit
technique' (IEEE Journal of Solid-State Circuits, 1989), with logic merged into its first stage
where the cell needs it. Each cell
clocks its flip-flops through one inverter, so the whole divider switches on the falling edge of
the prescaler output. The prescaler samples mc through MCx = NAND(mc, out, out2) when out2 rises
while out is high, which is one input period after out rises. Out is low for 2 input periods in
both modes, so mc has 3 input periods (1.25 ns at 2.4 GHz) from the falling edge of out before it
is sampled. On the rising edge it would have one input period (417 ps), which the counters cannot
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

pcounter counts down from P to 1 and loads P on the edge after the count reaches 1. Each count
bit toggles when all lower bits are 0 (the borrow chain), and the load multiplexer sits in stage 1
of the bit's flip-flop as an AOI22 pull-down with the clock PMOS in series with its pull-up. The
flip-flops hold the complements cb0 to cb3, and one inverter per bit gives c0 to c3.

The terminal count tc is registered one cycle ahead by decoding state 2, so tc leaves a
flip-flop and reaches the four load multiplexers and out with no gate in between. Out is high
during the last cycle of each frame. The sequence has P states for 2 ≤ P ≤ 15. Any state at power-up
counts down through 2, so the counter reaches its frame within 16 cycles.

## Swallow counter

scounter holds a 2-bit count s and a registered mc. On a cycle with load (pcounter's out) high it
takes s = S and mc = (S ≠ 0). Otherwise s counts down and stops at 0, and mc takes the value
s ≥ 2. Hence mc is high for exactly S cycles after each load, and S = 0 keeps it low. The
next-state logic of each bit sits in stage 1 of its flip-flop, and mc leaves its flip-flop through
a single inverter, because mc is the one timing-critical path.

## Retime

retime is one TSPC flip-flop with its own clock inverter. It samples pcounter's out on the next
falling edge of the prescaler output, so the div edge follows the prescaler, the clock buffer and
one flip-flop, and none of the counter logic.

## Dynamic nodes

Every TSPC node is evaluated again on each prescaler cycle. The longest that any node floats is
the longest clock phase, 3 input periods or 1.56 ns at 1.925 GHz, so no keepers are fitted. If
the oscillator stops, the count is lost, and the counters return to their frame within 16 cycles
of the restart.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| pcounter | clk | in | prescaler output (buffered), falling edge active |
| pcounter | p3, p2, p1, p0 | in | P, static |
| pcounter | out | out | high in the last cycle of each frame |
| scounter | clk | in | as pcounter |
| scounter | load | in | pcounter's out |
| scounter | s1, s0 | in | S, static |
| scounter | mc | out | prescaler modulus control, high for S cycles after load |
| retime | d | in | pcounter's out |
| retime | clk | in | as pcounter |
| retime | q | out | div, to the PFD |
| divider | in | in | oscillator clock from divbuf |
| divider | p3 to p0, s1, s0 | in | P and S |
| divider | pre | out | prescaler output, for the frequency counter |
| divider | div | out | divided clock |

Every cell also has vdd and vss.

## Sizes

All devices are sg13_lv at the least length of 0.13 µm.

| element | NMOS W | PMOS W | reason |
|---|---|---|---|
| clock inverter, each cell | 1 µm | 2 µm | drives up to 5 flip-flops' clock gates |
| TSPC stage 1, plain | 0.5 µm | 1 µm | two PMOS in series |
| TSPC stage 1 with logic | 0.6 to 1.2 µm | 0.6 to 1.8 µm | NMOS stacks of 2 to 4 and PMOS stacks of 2 to 3, plus the clock PMOS |
| precharge (stage 2) | | 0.8 µm | node is high well within half a clock |
| evaluate (stage 2) | 1 µm each | | stage 2 discharges before stage 3 samples |
| stage 3 | 0.6 µm each | 1.2 µm | weaker than stage 2, so the output dips little at the clock edge |
| count inverters | 0.3 µm | 0.6 µm | two or three gate loads |
| AOI22 and NOR2 of the borrow chain | 0.3 to 0.6 µm | 1.2 µm | stacks of 2 |
| out, mc and q inverters | 1 µm | 2 µm | 20 fF of wire and the next cell |

Until the cells are drawn, each carries 20 fF of wire load on each signal port and 1 fF on each
inner node (cparasitic), and spice/divider.spice adds 20 fF on each net between cells. Device
counts are 125 (pcounter), 63 (scounter) and 13 (retime).

## Testbench

benches/divider.sp drives the divider from a 2.4 GHz sine squared by sg13g2_inv_1 and
sg13g2_inv_4, and sets P and S from DC sources through one sg13g2_inv_1 each. A sg13g2_inv_1
loads div (the PFD's clock pin) and another loads pre (the frequency counter). It runs N = 32 for
950 ns, then changes the bits with alterparam and reset and runs N = 31 for 920 ns, at 50 steps
an input cycle. Each run writes the input and div to divider_n32.txt or divider_n31.txt in the
run folder.

`python3 -m benches.measure divider` drops the first two div periods of each run while the
counters settle. It counts a period as wrong when it differs from N times the mean input period
by a quarter of an input period or more, and reports the smaller of the two period counts as
periods_checked. Its tests are in tests/test_measure_divider.py.

You run the bench at one corner, and the tests of its measurement, with:

```
make build/netlist/prescaler.spice build/netlist/pcounter.spice build/netlist/scounter.spice build/netlist/retime.spice
signoff sim signoff/pll.toml divider --corner slow
python3 -m pytest -v tests/test_measure_divider.py
```

Note that the bench runs for about 36 minutes at the slow corner (20 for N = 32, 16 for N = 31)
and longer at the fast corner (20 minutes for N = 31 alone),
because each PSP device costs about 13 µs an iteration and the deck holds about 260 of them. Its
entry in signoff/pll.toml therefore needs `minutes = 75`.

## Measured results

| figure | corner | value | command |
|---|---|---|---|
| divider.n32_errors | slow | 0 | run 1 |
| divider.n31_errors | slow | 0 | run 2 |
| divider.periods_checked | slow | 67 | runs 1 and 2 |
| divider.n31_errors | fast | 0 (67 periods) | run 3 |
| divider.n32_errors | fast | not run | |
| every figure | tt | not run | |

Run 1 is `signoff sim signoff/pll.toml divider --corner slow`. It wrote divider_n32.txt after
about 20 minutes and was stopped during the N = 31 half, which would have passed the bench's
30-minute time-out. Run 2 is `ngspice -b run.sp` on a copy of the deck that run 1 wrote, with the
N = 32 transient and its wrdata line removed, and took 16 minutes. Both files were judged by
`SIGNOFF_VDD=1.14 python3 -m benches.measure divider --file N32_FILE --file31 N31_FILE`. Run 3
is run 2 with the model, temperature and supply lines of signoff's fast corner (ff, 1.26 V,
-40 °C, best-case passives), and took 20 minutes. Its file was judged by the same period check.

The power figures come from a hand run at tt (1.2 V, 27 °C), not from signoff. Its deck held the
same four cells and buffer with a separate supply for each counter cell, ran N = 31 from a 2.0 GHz
input, and averaged each supply current over one div period. That deck is not part of the
project.

| cell | power at tt | budget |
|---|---|---|
| pcounter | 0.080 mW | 0.6 mW |
| scounter | 0.045 mW | 0.4 mW |
| retime | 0.016 mW | 0.2 mW |

Hand runs of spice/divider.spice at tt with a 2.4 GHz input also gave div periods of 19 input
periods at P 4, S 3 and 61 at P 15, S 1, and a hand run at ff (1.26 V, -40 °C) gave 31 at P 7,
S 3. These checks are not part of the testbench.
