# Clock buffers

Two buffers take the oscillator tank nodes (lp, ln) to CMOS levels. clkbuf drives the 150 fF
sampling-switch load of the converter, and divbuf drives the divide-by-4/5 counter of the
prescaler. Both cells have the same topology and differ only in sizing.

## Design

Each tank node is AC-coupled through a cap_cmim into the gate of an NMOS pair. A pair
cannot sit on the tank common mode (0.55 to 0.65 V) because the sg13_lv threshold leaves no room
for a tail. The gates are biased at about 0.8 V through 10 kΩ of rppd, from a node set by 25 µA
over an rppd and an NMOS diode.

Two CML stages with rppd loads follow. Their tails mirror an NMOS diode that carries a copy of the
50 µA that the bias block sinks from the diode-connected PMOS at ibuf (clkbuf) or idiv (divbuf).
The CML delay depends on the load resistors and capacitance, not on the supply, and the stages
move by less than 0.01 ps/mV.

The second stage drives a pre-driver inverter whose two gates are AC-coupled separately. The NMOS
gate is biased from an NMOS diode (ground-referenced) and the PMOS gate from a PMOS diode
(vdd-referenced), each carrying 25 µA. The gate overdrive, and with it the slew current of the
pre-driver, therefore does not follow the supply. This offsets part of the supply sensitivity of
the final inverter. The ratio of the two bias diodes sets the output duty cycle.

divbuf has a third CML stage beside the pre-driver. It takes the second stage's outputs and drives
ckp and ckn, the clock pair of retime's CML latches. The retime clock wire therefore does not load
the second stage, which also drives the pre-driver's coupling capacitors. With ckp and ckn on the
second stage itself, their 40 fF of wire cut its swing to 0.2 V at slow and 2.4 GHz, and the
prescaler miscounted (note 'divbuf: retime's clock wire on the second stage stops the prescaler at
slow'). The third stage's delay also sets where retime's master samples. divbuf's tail reference
leaves the cell as nbias and biases every CML tail in retime, so those tails follow the
constant-gm core too.

| item | clkbuf | divbuf |
|---|---|---|
| input coupling | 7 × 7 µm cap_cmim | 8 × 8 µm cap_cmim |
| stage 1 pair, tail | 6 µm, 0.45 mA | 6 µm, 0.28 mA |
| stage 1 load | 1.3 kΩ | 1.5 kΩ |
| stage 2 pair, tail | 16 µm, 1.2 mA | 8 µm, 0.45 mA |
| stage 2 load | 860 Ω | 1.0 kΩ |
| stage 3 (ckp, ckn) pair, tail, load | | 8 µm, 0.45 mA, 1.0 kΩ |
| pre-driver coupling | two 12 × 12 µm cap_cmim | two 7 × 7 µm cap_cmim |
| pre-driver N/P | 9 / 18 µm | 4 / 8 µm |
| gate bias diodes N/P | 0.8 / 1.15 µm | 0.4 / 0.6 µm |
| final inverter N/P | 16 / 32 µm | 6 / 12 µm |

Every length is 0.13 µm except the mirror and tail devices, which use 0.5 µm. Until the cells are
drawn, each schematic carries cap_cpara wire loads of 2 fF on every inner node and 20 fF on every
net that leaves the cell.

The clkbuf sheet was redrawn with wires from its drawing description and matched its previous netlist
with netgen on 2026-12-24 (commit eea6e7a), with every instance keeping its nets and parameters. On that
schematic, `signoff sim signoff/pll.toml buffer --corner tt` gave duty_pct 50.422, edge_ps 38.183 and
power_mw 2.9683, the same as in the results below.

## Ports

| port | clkbuf | divbuf | notes |
|---|---|---|---|
| inp, inn | tank lp, ln | tank lp, ln | AC-coupled |
| out | sampling switch, 150 fF | prescaler input | CMOS, low while disabled |
| ckp, ckn | | retime's CML clock | third CML stage, 0.45 V swing below vdd |
| nbias | | retime's and refbuf's CML tails | gate of divbuf's tail reference diode, low while disabled |
| ibuf, idiv | 50 µA sink | 50 µA sink | diode-connected PMOS in the cell |
| en | enable | enable | active high |
| vdd, vss | supply | supply | |

The port lists are `inp inn out ibuf en vdd vss` (clkbuf) and `inp inn out ckp ckn nbias idiv en
vdd vss` (divbuf). divbuf's nbias is a port beyond the block table of the plan, which leaves the
source of retime's tail bias open.

When en is low, the tail reference, the input bias and the pre-driver NMOS bias are switched off,
so out is held low and nbias turns retime's tails off. The only current left is what the bias block still sinks through the PMOS
diode at ibuf or idiv (48 µA with the testbench stand-in at tt, from an operating point with en
low).

## Testbench

benches/buffer.sp drives each buffer from two antiphase sine sources through 50 Ω of rppd per side,
at 0.2 V peak on each side and a common mode of 0.6 V, which is the weakest tank swing expected.
clkbuf runs at 2.0 GHz into a 10 × 10 µm cap_cmim. divbuf runs at 2.4 GHz into 15 fF of wiring
estimate plus one TSPC input pair (1 µm NMOS, 1.5 µm PMOS). The bias is a stand-in, an NMOS
mirror fed from an rppd.

For the supply figure, the buffer supplies are moved to 12 mV below and 12 mV above nominal. The
delay from the input zero crossing to the output crossing at half the supply is taken on both
edges, and the worse edge is reported. The stand-in reference stays on its own fixed source,
because the bias block is meant to be supply-insensitive and would otherwise be measured as well.

Run it with `signoff sim signoff/pll.toml buffer --corner tt`. One corner takes about 40 s.

| figure | meaning |
|---|---|
| duty_pct, div_duty_pct | output duty cycle at half the supply |
| edge_ps, div_edge_ps | slower of the 20-80 % rise and fall times |
| ps_per_mv, div_ps_per_mv | delay change per mV of supply, worse edge |
| power_mw, div_power_mw | mean supply power of the cell |
| cin_ff, div_cin_ff | capacitance at inp at 2 GHz, including the 20 fF wire estimate |
| cload_ff | the load capacitor alone |
| div_low_v, div_high_v | divbuf output extremes |

div_edge_ps is printed only where div_out crosses both 20 % and 80 % of the supply, so a divbuf
that is not rail to rail does not void the clkbuf rows.

## Results

All figures are from the schematics with wire-load estimates, from `signoff sim signoff/pll.toml
buffer --corner tt,slow,fast`, run again on this revision with the same results.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| duty_pct | 45 to 55 % | 50.4 | 52.4 | 49.1 |
| edge_ps | at most 60 ps | 38.2 | 58.2 | 26.8 |
| ps_per_mv | at most 0.05 | 0.073 | 0.133 | 0.043 |
| power_mw | 3 mW at tt | 2.97 | 2.28 | 3.83 |
| cin_ff | | 32.3 | 33.8 | 30.6 |
| cload_ff | | 151.6 | 166.7 | 136.6 |
| div_duty_pct | | 49.5 | 52.5 | 48.6 |
| div_edge_ps | at most 40 ps at slow | 38.8 | 61.1 | 27.4 |
| div_ps_per_mv | part of 0.08 for the divider chain | 0.083 | 0.162 | 0.048 |
| div_power_mw | 1.5 mW at tt | 1.50 | 1.10 | 1.98 |
| div_cin_ff | | 32.2 | 33.7 | 30.6 |

The rows clock_duty and clock_edges hold at all three corners, with 1.8 ps of margin on the edges
at the slow corner. The wire estimate on inp is 20 fF at tt and follows the capacitor corner
(22 fF at slow, 18 fF at fast), so the buffers themselves load each tank node with 12.3, 11.8 and
12.6 fF (clkbuf) and 12.2, 11.7 and 12.6 fF (divbuf), under the 15 fF allowed.

The following are not met:

- ps_per_mv at tt and slow, by up to 2.7 times, and div_ps_per_mv at slow, where divbuf alone uses
  twice the 0.08 ps/mV that the plan gives the whole divider chain, and at tt, where it uses all of
  it.
- div_edge_ps at the slow corner (61.1 ps against 40 ps).

## Supply sensitivity

The buffers move with the supply mostly in their CMOS stages. A hand-run copy of the testbench at
the slow corner, timing each node at fixed levels for both supply steps, shows two causes. On the
falling output edge, the pre-driver's PMOS pulls mid up 2 ps earlier over the 24 mV step, because
its drain-source voltage grows with the supply at 0.13 µm length. On the rising output edge, the
final PMOS gains 24 mV of gate drive as mid falls to ground and its edge comes 4.7 ps earlier, of
which the later start of mid, falling from a higher rail, gives back 1.9 ps. The CML stages and
the AC-coupled gate biases move by well under 0.01 ps/mV.

Sizing the pre-driver or the final inverter, longer channels in the pre-driver and supply-dependent
currents in its bias diodes did not lower these figures without breaking the duty cycle or the
60 ps edge limit. The note 'Buffer supply sensitivity not reduced further' lists the attempts, and
the cells are unchanged in this revision. A final inverter whose gates are driven between fixed
levels (ground to a fixed voltage for the NMOS, vdd to vdd less a fixed voltage for the PMOS) would
remove both causes, but it needs references that can carry the pre-driver's idle current.

## Supply pushing

benches/push.py measures how the clock paths move with the supply. It is a command bench with no
row, so you run it by hand:

```
make netlists
signoff sim signoff/pll.toml push --corner tt
```

The deck (benches/push.sp) holds the oscillator, the bank, coil_pi and the bias block as in the
loop, with clkbuf into its 150 fF sampling-switch load and divbuf into the whole divider at N = 32.
retime's div drives the PFD's div input, and its copy drives lockdet and a kit inverter for the
logic. refbuf takes a 62.5 MHz reference through 50 Ω, vth from the bias block and nbias from
divbuf, and drives the PFD's ref input and lockdet, as at the top level. Every block, the bias
included, hangs on one supply, and every logic level comes from a kit inverter on that supply. vctrl is held at half the nominal supply, referred to ground, through
5 kΩ of rppd. The oscillator and bias instances are built from the port names of the cells'
netlists, so the bench runs on the first cut's cells and on those with vtemp, presel and vpre.

The bench first finds the band nearest 2.0 GHz at that vctrl, most significant bit first, and then
runs 55 ns with the supply 12 mV below and 12 mV above nominal. Each figure compares the two runs
after 15 ns. A delay is taken from the latest tank zero crossing of the same direction to the
output's crossing of half the supply, and the divider delay is taken on the rising edge of div. A
positive slope means the delay grows with the supply.  Each run starts from an operating point (with
a 1 GΩ shunt on every node, then without). Where neither converges, the run starts from a 2 ns
supply ramp with uic and lasts 250 ns longer, and every later run of that corner does the same. Both
runs of a supply pair always start alike. The oscillator of a power-up run still drifts by about 0.4
MHz in 10 ns while it is measured, because its varactor bias network settles slowly, so
vco_mhz_per_v from such runs is rough (-58.5 MHz/V against -65.9 MHz/V from an operating point,
first cut's oscillator at tt), while the delay slopes agree within 1 %. power_up_runs counts them.

| figure | meaning |
|---|---|
| band, f_ghz | band used and its mean frequency |
| power_up_runs | runs of the corner that started from power-up |
| vco_mhz_per_v | oscillator pushing, signed |
| clkbuf_rise_ps_per_mv, clkbuf_fall_ps_per_mv | clkbuf delay slope on each output edge |
| clkbuf_ps_per_mv | the larger of the two, with its sign |
| divider_ps_per_mv | slope of the delay from the tank to div, through divbuf, the prescaler, the counters and retime |
| refbuf_ps_per_mv, refbuf_follow_ps_per_mv | slope of refbuf's delay from the reference source to out, with the reference's swing fixed and following the supply |
| path_ps_per_mv, path_follow_ps_per_mv | divider_ps_per_mv less the refbuf slope of the same case, positive when div reaches the PFD later as vdd rises |
| refbuf_delay_ps | refbuf's delay behind the fixed-swing reference, mean of both runs |

The measurement is benches/measure/push.py, with its tests in tests/test_measure_push.py. The
refbuf figures and their reference cases are described under 'Supply slope' in the section on
refbuf, where its results are given.

### Results

The runs in this section predate refbuf in the deck. In them a kit inverter stood in for the PFD's
div input, and two for lockdet and the logic on retime's copy.

The figures in the first table come from `signoff sim signoff/pll.toml push --corner CORNER` on
the schematics with the CMOS retime (commit cf111c1), with the integrated oscillator, bank and bias (vtemp, presel and vpre). A corner
takes about 4 minutes on two cores where the operating point converges. At the slow corner no
operating point converged, and in a power-up run the integrated oscillator had not started
160 ns after the supply ramp (the tank's common mode was still rising through 0.39 V, and a kick
at 80 ns died away), so the slow corner has no figures on the integrated cells.

| figure | tt | slow | fast | budget |
|---|---|---|---|---|
| band | 11 | not measured | 9 | |
| f_ghz | 1.9991 | not measured | 2.0122 | |
| vco_mhz_per_v | +0.55 | not measured | +35.8 | 1.5 MHz/V |
| clkbuf_rise_ps_per_mv | -0.063 | not measured | -0.043 | |
| clkbuf_fall_ps_per_mv | -0.092 | not measured | -0.066 | |
| clkbuf_ps_per_mv | -0.092 | not measured | -0.066 | 0.05 ps/mV |
| divider_ps_per_mv | -0.388 | not measured | -0.252 | 0.08 ps/mV |
| power_up_runs | 0 | not measured | 0 | |

The +35.8 MHz/V at fast is far from the +0.55 MHz/V at tt and was not looked into; the oscillator's
own bench is the reference for pushing. Before the merge, with the first cut's oscillator and bias,
the same bench gave -66 (tt), -74 (slow, power-up) and -68 MHz/V (fast) of pushing, clkbuf -0.128,
-0.206 and -0.102 ps/mV and the divider chain -0.431, -0.690 and -0.295 ps/mV.

The delay slopes miss their budgets at every corner. The clkbuf slopes differ from the buffer
testbench's (0.073 ps/mV at tt, unsigned), because the bias block and the tank now move with the
supply as well. A split of the divider chain at tt on the first cut's oscillator, timing each node
of the two supply runs, gives -0.120 ps/mV in divbuf (-0.023 up to its pre-driver, -0.097 in its
final inverter), -0.156 in retime's two clock inverters, -0.080 in stage 3 and -0.076 in the output
inverter, out of -0.431 ps/mV over 347 ps. The retime stages, which were plain CMOS, carried most
of that slope. The note 'Divider chain still moves with the supply' records the attempts on the
CMOS retime.

#### Divider chain with the CML retime

With divbuf's third stage and the CML retime, the push bench gives the chain's slope below. These
are hand runs (no row uses the push bench) on the schematics, each named by its command. The
bench's oscillator did not run at tt and 125 °C (the varactor model stops a transient above
50 °C), and at slow no operating point converges, so those conditions come from a hand copy of divbuf and
retime alone instead: divbuf from two sines at 0.3 V a side at 2.0 GHz through 50 Ω, idiv from a
fixed current of the bias bench's value at the corner (53.1, 61.5 and 51.1 µA), pre from a pulse
through two kit inverters, and the delay from the tank's rising crossing to div's rising edge at
±12 mV. The hand copy reads less than the bench (-0.065 against -0.083 ps/mV at tt, +0.008
against -0.063 at fast and 125 °C), because the bench also moves the bias block and the tank, so
its slow figures are the lower bound of what the bench would give.

| condition | run | divider_ps_per_mv |
|---|---|---|
| tt, 27 °C | `signoff sim signoff/pll.toml push --corner tt` | -0.083 |
| tt, -40 °C | `... push --corner tt --at temp=-40` | -0.082 |
| tt, 125 °C | hand copy | -0.059 |
| slow, 125 °C | hand copy | -0.218 |
| slow, -40 °C | hand copy | -0.229 |
| fast, -40 °C | `... push --corner fast` | -0.044 |
| fast, 125 °C | `... push --corner fast --at temp=125` | -0.063 |
| fast, 125 °C | hand copy | +0.008 |

The plan's budget for the whole chain is 0.08 ps/mV. It is met at fast, on the line at tt and
missed by at least 2.7 to 2.9 times at slow at both temperature ends, where the CML-to-CMOS stage and the
div inverter leave the slope (note 'CML retime: the div edge still moves with the supply at
slow'). The same bench runs gave vco_mhz_per_v of +0.24 (tt), -4.0 (tt, -40 °C), +36.4 (fast) and
-4.8 MHz/V (fast, 125 °C), and clkbuf_ps_per_mv of -0.091, -0.104, -0.062 and -0.070.

## Reference receiver (refbuf)

refbuf takes the reference pin to the PFD's ref input through the same last stages as the div
edge, so that a supply change moves both PFD inputs alike. A CML comparator sets ref against vth,
the bias block's threshold of about 0.6 V. Its outputs drive a CML latch held transparent, which
is a copy of retime's slave with the same loads and tail. The latch drives a copy of retime's
CML-to-CMOS stage, which drives two inverters of the same sizes and loads as retime's div and copy
inverters. out drives only the PFD's ref input, and copy drives lockdet. The logic's clock does
not come from refbuf, because refbuf needs nbias and vth, which run only once the logic has
enabled the bias.

Every tail is mirrored from nbias (divbuf's tail reference) through the same 10 kΩ and 150 fF
filter as retime's. The comparator's pair is 32 µm by 0.26 µm. A pair of 0.13 µm devices needs
about 0.55 V of gate at the tail current, so with its gate at vth it left the tail at 0.09 V with
ref low (note 'refbuf: comparator tail out of saturation with ref low'). A 340 fF cap_cmim on vth
keeps the pair's gate capacitance from kicking the threshold, since vth comes through about 50 kΩ.

| device group | size | reason |
|---|---|---|
| comparator loads, tail | 2.6 kΩ, 6 µm by 0.5 µm (160 µA at tt) | the swing of retime's master, 0.4 V |
| comparator pair | 32 µm by 0.26 µm | tail in saturation with vth at 0.6 V at ss and -40 °C |
| latch | 2.6 kΩ, 2 µm track and hold pairs, 4 µm clock pair, 6 µm by 0.5 µm tail | copy of retime's slave; the clock pair's gates are on vdd and vss |
| CML-to-CMOS stage | 6 µm pair, 12 µm PMOS mirror, 16 µm by 0.5 µm tail | copy of retime's |
| out inverter | 6 / 0.5 µm | copy of retime's div inverter |
| copy inverter | 2 / 1 µm | copy of retime's copy inverter |

### Parking

With en low, a pass switch parts the tail filter from nbias and an NMOS pulls the tails' gate to
vss, so no current is taken from divbuf's reference. A small detector (an NMOS on the tails' gate
against a weak PMOS pull-up, about 1 µA) sees when the tails carry no bias, and a 0.3 µm PMOS then
pulls c_o to vdd. Both out and copy are then at vss. The same detector parks the outputs when nbias
itself is at 0 V with en high, as at power-up before the logic enables the bias. Without it c_o
would float between the rails.

### Ports

| port | direction | function |
|---|---|---|
| ref | in | reference pin, 0 V to vdd |
| vth | in | threshold from the bias block, about 0.6 V, gate load |
| nbias | in | divbuf's tail reference |
| en | in | high enables; low parks out and copy at vss |
| out | out | PFD ref input, rises on ref's rising edge |
| copy | out | lockdet |
| vdd, vss | supply | |

The port list is `ref vth nbias en out copy vdd vss`. Until the cell is drawn, the schematic
carries 20 fF of wire load on every net that leaves the cell and 1 fF on every inner node, as
retime does.

### Testbench

benches/refbuf.sp places the bias block (for vth and idiv), divbuf driven by two antiphase sines
at 0.3 V a side and 0.6 V common mode at 2.0 GHz through 50 Ω of rppd (the divider bench's tank
stand-in), retime and refbuf. retime's clocks come from divbuf's ckp, ckn and CMOS output as in the
divider. Its d is held high, so frame stays high, and pre is a 250 MHz pulse through a kit inverter,
so div toggles every 2 ns. ref is a clean 62.5 MHz square from 0 V to vdd with 100 ps edges. out and
retime's q each carry a kit inverter for the PFD pin, refbuf's copy one inverter and retime's copy
two.

The bench prints the following from one transient. From 30 to 62 ns refbuf's en is low, and from
62 ns its nbias is switched from divbuf's to 0 V.

| figure | meaning |
|---|---|
| vth_v | vth, averaged |
| steer_ref_high_pct, steer_ref_low_pct | share of the comparator's tail current on the ref side with ref high, and on the vth side with ref low, from the two load drops |
| refbuf_swing_v, retime_swing_v | half the peak-to-peak differential swing at each CML-to-CMOS input |
| refbuf_rise_20_80_ps, retime_rise_20_80_ps, rise_ratio | 20 to 80 % time of the differential edge at the CML-to-CMOS input that makes the rising output edge, and refbuf's over retime's |
| refbuf_fall_20_80_ps, retime_fall_20_80_ps, fall_ratio | the same for the falling output edge |
| delay_rise_ps, delay_fall_ps | ref to out at half the supply |
| en_low_parked, nbias_zero_parked | 1 where out and copy both stay within 5 % of one rail over two reference cycles |
| bench_ok | 1 where every measure above ran |

The rise ratio must stay within about 20 % of 1. Run the bench at the three corners with
`make refbuf`. No row of the specification reads it, so CI does not run it.

### Results

Hand runs on the schematics with wire-load estimates, `make refbuf` (that is, `signoff sim
signoff/pll.toml refbuf --corner tt,slow,fast -j 2 --out build/refbuf`) on commit 366ef35,
2026-12-24. The three runs took 8.6 CPU minutes.

| figure | tt | slow | fast |
|---|---|---|---|
| vth (V) | 0.637 | 0.624 | 0.646 |
| steering, ref high / ref low (%) | 99.99 / 100.0 | 99.98 / 100.0 | 99.99 / 100.0 |
| swing at the CML-to-CMOS input, refbuf / retime (V) | 0.396 / 0.416 | 0.399 / 0.408 | 0.374 / 0.405 |
| 20 to 80 % rise, refbuf / retime (ps) | 111.8 / 124.7 | 128.9 / 135.8 | 103.2 / 122.0 |
| rise_ratio | 0.90 | 0.95 | 0.85 |
| 20 to 80 % fall, refbuf / retime (ps) | 124.4 / 127.0 | 145.6 / 133.5 | 114.2 / 128.5 |
| fall_ratio | 0.98 | 1.09 | 0.89 |
| delay ref to out, rise / fall (ps) | 225 / 351 | 267 / 460 | 201 / 292 |
| en_low_parked, nbias_zero_parked | 1, 1 | 1, 1 | 1, 1 |

vth here reads 14 to 23 mV above the bias testbench's figure at the same corner, where the outputs
carry other loads and the supply comes through a ramp resistor. Both edges stay within 16 % of
retime's at every corner, and both parking cases hold out and copy within 0.2 mV of vss. At the
four crossings (document 'Corner crossings', section 'Reference receiver') the rising edge misses
once, at 0.78 with slow process and best-case passives (note 'refbuf: edge 22 % faster than
retime's at ss with best-case passives'). A gate load on the comparator's a_p that met the ratio at
every condition was reverted, because the model bench's lock-point deck then found no operating
point at slow (same note).

### Supply slope

The supply moves refbuf's edge and the div edge alike, so the lock point follows the difference
between them. The model bench's lock-point deck measures that difference for supply_dj, with
refbuf driving the PFD and lockdet and retime's div beside it. Its delay from the reference moves
-0.118, -0.264 and -0.087 ps/mV at tt, slow and fast, against -0.077, -0.243 and -0.045 ps/mV for
the div path (hand runs of the model bench on 2026-12-24, commit 3bd77ce, schematic; note 'Lock
point's slope with the supply').

The push bench (section 'Supply pushing') measures both paths on one stepped supply with the
oscillator, the bias block and the whole divider, and it adds a second reference case. Its reference
is a 62.5 MHz square with 100 ps edges through 50 Ω. The first two rising edges (5 and 21 ns, or 255
and 271 ns in a power-up run) swing from 0 V to the nominal supply, the case that supply_dj takes,
since the SoC's driver and its supply are outside the IP. For the next two (37 and 53 ns) a second
source in series adds the supply's step, so the high level follows the stepped supply, as for a
reference driven from the IP's own rail. Each rising edge of out is timed from the latest source
edge at half that edge's own swing. A swing that follows the supply crosses vth earlier as the
supply rises (about -0.04 ps/mV at 100 ps edges), and that shows in the second case alone.

Hand runs on the schematics with wire-load estimates and the prescaler extracted from its layout,
2026-12-25, `signoff sim signoff/pll.toml push --corner CORNER --at temp=TEMP -j 1 --out
build/push-NAME` (NAME tt-m40, tt-125 and so on), at commit b16ffdb (tt and fast) and c0ab82f
(slow). All slopes are ps/mV, and a path is the div path less refbuf, positive when div reaches the
PFD later as vdd rises.

| corner, temperature | start | refbuf, fixed swing | refbuf, following swing | div path | path, fixed swing | path, following swing | refbuf delay (ps) |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | operating point | -0.124 | -0.178 | -0.076 | +0.048 | +0.102 | 238 |
| tt, 125 °C | power-up | no clean figure | no clean figure | | | | |
| slow, -40 °C | power-up | no clean figure | no clean figure | | | | |
| slow, 125 °C | power-up, no start | no figure | no figure | | | | |
| fast, -40 °C | operating point | -0.086 | -0.127 | -0.045 | +0.042 | +0.082 | 204 |
| fast, 125 °C | operating point | -0.123 | -0.125 | -0.062 | +0.061 | +0.063 | 194 |

Where the bench starts from an operating point, refbuf's edge moves more with the supply than the
div edge, so the path part is positive, as in the lock-point deck (+0.041 ps/mV at tt and 27 °C,
+0.042 at fast and -40 °C). At fast and -40 °C, the lock-point deck's own condition, both slopes
agree with that deck's within 0.001 ps/mV. A reference that follows the supply makes refbuf's edge
earlier still, by -0.054 ps/mV at tt and -40 °C and -0.041 at fast and -40 °C, which doubles the
path part. At fast and 125 °C it adds only -0.001 ps/mV. Copies of that run's two decks with
refbuf's inner nodes saved, run by hand with ngspice on 2026-12-25, show the earlier crossing of vth
(-0.037 ps/mV) and the comparator's outputs following it (-0.040 against -0.012 ps/mV in the fixed
case), but every later stage then moves less in the following case, and out ends where it does with
a fixed swing. The cause of that was not traced.

The three other conditions gave no figure that can be used:

- At tt and 125 °C and at slow and -40 °C no operating point converges, so all six runs power up.
  The oscillator and bias are still settling when the runs are measured, 250 ns after the supply
  ramp. refbuf's delay drifts from edge to edge by up to 17 ps over the four edges (tt, 125 °C,
  high run) and scatters by 5 to 7 ps (slow, -40 °C), against a 3 ps change over the 24 mV step.
  The bench printed refbuf slopes of +0.169 and +0.508 ps/mV (tt, 125 °C) and +0.147 and +0.064
  ps/mV (slow, -40 °C), with vco_mhz_per_v at 131.6 and 54.5 MHz/V, and these are the settling,
  not slopes of the circuit.
- At slow and 125 °C no operating point converges, and after a power-up the tank does not start
  within the bench's wait, so the bench stops at its first band with "the oscillator did not run"
  (notes 'Oscillator: slow to start after a power-up at the slow process', 'Push bench: no
  operating point at slow, and no held start at 125 °C' and 'Push bench: a stopped tank read as
  2.8 GHz').

At slow, refbuf's slope with a fixed swing is therefore the lock-point deck's -0.264 ps/mV at
125 °C, and the following case has no figure there.

The three runs with figures took 5.5 to 6.7 minutes each, the two power-up runs 46 minutes (tt,
125 °C) and 38 minutes (slow, -40 °C), and the run at slow and 125 °C 7 minutes, each on one
ngspice at a time.
