# modulus-harbor

modulus-harbor is a 2 GHz integer-N charge-pump PLL that clocks a 2 GS/s data converter. It is
reusable IP in IHP SG13G2 with sg13_lv devices, and it runs from one 1.2 V ±5 % supply, shared with
the SoC's logic, over -40 to 125 °C. A complementary LC oscillator with a 4-bit bank is locked to a
62.5 MHz reference. Its feedback divider carries the divide-by-4/5 counter of Yang, Dehng and Liu
('High-speed divide-by-4/5 counter for a dual-modulus prescaler', Electronics Letters, 1997),
rebuilt for this kit at 1.2 V, ahead of TSPC program and swallow counters, so N = 4P + S (N = 32
gives 2.000 GHz and N = 31 gives 1.9375 GHz).

Every analog block is a transistor schematic, reworked after the first loop's review (turned-round
varactors with temperature compensation, a replica-trimmed cascode pump, a PFD with its reset delay,
preset levels, a lock detector and an 11-bit frequency counter). The logic (rtl/) picks the band,
closes the loop and flags lock; it runs inside the transistor loop bench through ngspice's d_cosim,
and around real-number models of every block (model/rnm/) in the logic and model benches.
model/budget.py holds the loop equations, the noise and ripple budgets and the cold-start lock time.
Only the prescaler is drawn (layout/prescaler.tcl, doc/prescaler.md). signoff/prescaler.toml signs
it off alone (DRC, LVS and its extracted netlist), and signoff/pll.toml simulates its extracted
netlist in every bench, so the prescaler, order, divider and loop rows run on the drawn cell. Every
other block still comes from its schematic. signoff/pending lists every row, cell and fault that is
still open, with its reason.

## Block diagram

```
ref ─┬─► refbuf ──► pfd ──► cp ──► lf ──► vctrl ──► vco + capbank ══ lp/ln ══ coil_pi
     │     ▲ │       ▲                                   ║
     │     │ │copy   │ div                               ╠══► clkbuf ──► clk_out (150 fF)
     │     │ ▼     retime ◄── pcounter ◄── prescaler ◄── divbuf ◄══╝
     │     │ lockdet ▲ ▲      scounter ── mc ──►┘          ║ ║
     │     │         │ ╚══════ ckp/ckn (CML clock) ═════════╝ ║
     │     └─────────┴──────── nbias (CML tail bias) ─────────┘
     └─► sg13g2_buf_4 ──► ref_clk (the logic's clock)
bias (constant-gm core and a bandgap over rppd copies of R1) feeds cp, vco, clkbuf, divbuf,
     and gives vtemp (oscillator compensation), vpre (filter preset level) and vth (refbuf)
lockdet samples (up or dn) after refbuf's copy and after div; fcount counts the prescaler
logic (rtl/, on ref_clk): start-up, band search, P and S, preset, pump code, lock and loss of lock
```

| cell | function | document |
|---|---|---|
| pfd | tristate PFD of kit flip-flops with the reset delay | doc/pump.md |
| cp | cascode pump with a replica-biased dummy branch and a clamped trim, 200 µA × (code + 1) | doc/pump.md |
| lf | R1 6.86 kΩ and C1 69.6 pF with C2 0.1 pF, R3 500 Ω into the varactors, preset gates to vpre | doc/filter.md |
| lockdet | two kit flip-flops sampling (up or dn) a delay D after ref and after div | doc/pump.md |
| vco, capbank | complementary LC oscillator, 4-bit cap_cmim bank | doc/vco.md |
| coil_pi | 1.2 nH pi model, differential Q of 10.0 at 2.0 GHz, outside every cell | cells/coil_pi.spice |
| bias | constant-gm core, pump reference from a bandgap on R1 units | doc/bias.md |
| clkbuf, divbuf | differential-to-CMOS buffers | doc/buffers.md |
| refbuf | reference receiver, a CML comparator against vth ahead of a copy of retime's output path | doc/buffers.md |
| prescaler | the letter's divide-by-4/5 counter | doc/prescaler.md |
| pcounter, scounter, retime | TSPC program and swallow counters held at their load by preset, retiming by CML latches on divbuf's CML clock | doc/divider.md |
| fcount | 11-bit gated frequency counter, TSPC low bits and static upper bits | doc/divider.md |
| rtl/ | the logic: sequencer, band search, lock monitor, registers | doc/logic.md |
| model/ | real-number models (model/rnm/), the loop budget (model/budget.py) | doc/logic.md |

The cells are xschem leaf schematics in cells/, each with the reason for every size beside the
device and, except the drawn prescaler, its estimated wire loads. spice/divider.spice and spice/pll.spice join them. Every cell
is drawn with wires by tools/schematic/draw.py from a short description in cells/drawing/, and each
.sch says so in its first text line; edit the description and draw again.

A few ports differ from the plan's block table. clkbuf and divbuf take their bias currents through
ports of their own (ibuf and idiv), bias has a separate idiv output for divbuf, and the loop has a
PFD enable (pfd_en) apart from en, so that the pump stays off while preset holds the filter and
the logic can enable it when preset is released. divbuf also brings out nbias, its CML tail
reference, which biases retime's CML latches, and retime takes clk (divbuf's CMOS output, the
prescaler's own clock) for its first flip-flop beside the CML clock ckp, ckn, so its port list is
`d pre clk ckp ckn nbias q copy vdd vss` (doc/divider.md). pcounter takes hold, which preset drives at the top
level, so the divider waits at its load state while the filter is preset and restarts with the
loop's release (doc/divider.md, section Hold and restart).

The reference pin reaches the PFD through refbuf, the reference receiver, whose last stages copy
retime's, so that the supply moves both of the PFD's inputs alike. refbuf's out drives only the
PFD's ref input and its copy drives lockdet. bias brings out refbuf's threshold vth, so bias's port
list ends `vtemp vpre vth vdd vss`. The logic is never clocked from refbuf, which waits for the bias
and divbuf's nbias that the logic itself enables. Its clock is ref_clk, a kit buffer
(sg13g2_buf_4) on the ref pin, which the pll subcircuit brings out after vctrl. The loop bench
measures the phase error at the PFD's inputs (refbuf's out and the divider's edge), so the ref pin
leads the divider by refbuf's delay of about 0.2 ns, which the bench prints as refbuf_delay_ps.

## Results

Each row is the specification's limit. *CI run* is the whole `bash .ci/run` on a clean clone of
commit ee045a1 with an empty HOME on 2026-12-24, whose `signoff run signoff/pll.toml` met all 41
rows at every corner where they run and ended SIGNOFF PASS. supply_dj comes from the model bench's
run of the oscillator under the specified ripple; the supply_dj figure of that CI run took the
oscillator's settled DC pushing, which the ripple run has since replaced, so the supply_dj row
below gives the clean-clone CI run of commit 5843e53 on 2026-12-26, whose sign-off ended SIGNOFF
OPEN with supply_dj its one open row.
The prescaler rows, and the divider and loop rows that run on the prescaler, are simulated from the
prescaler's extracted layout. The logic rows come from the routed logic. Every other value comes
from the schematics with estimated wire loads or from the loop model fitted to them, as the last
column says. doc/datasheet.md gives every row at every corner and condition, generated from the
same run's tables, with supply_dj from the later run that its row names.

| row | limit | tt | slow | fast | run | from |
|---|---|---|---|---|---|---|
| vco_low_edge | ≤ 1.925 GHz | 1.813 | 1.759 | 1.865 GHz | CI run, vco | schematic |
| vco_high_edge | ≥ 2.015 GHz | 2.117 | 2.065 | 2.161 GHz | CI run, vco | schematic |
| vco_band_overlap | ≥ 1 MHz | 25.6 | 19.5 | 30.3 MHz | CI run, vco | schematic |
| band_temperature_hold | ≥ 0 MHz | 15.5 | 15.7 | 14.5 MHz | CI run, vco | schematic |
| coil_q | 9.9 to 10.1 | 9.999 | 9.999 | 9.999 | CI run, coil | the coil's pi model |
| prescaler_div4, _div5 (1.14 V, 125 °C) | 0 errors | 0, 0 | 0, 0 | 0, 0 | CI run, prescaler | extracted prescaler |
| prescaler_periods | ≥ 64 | 66 | 66 | 66 | CI run, prescaler | extracted prescaler |
| prescaler_order_mc0, _mc1 | met | met | met | met | CI run, prescaler_order | extracted prescaler |
| divider_n32, _n31 | 0 errors | 0, 0 | 0, 0 | 0, 0 | CI run, divider | extracted prescaler, other cells schematic |
| divider_periods | ≥ 64 | 69 | 68 | 67 | CI run, divider | extracted prescaler, other cells schematic |
| loop_bandwidth_low, _high (-40 and 125 °C) | 1.4 to 2.8 MHz | 2.09 to 2.23 | 2.14 to 2.26 | 2.01 to 2.21 MHz | CI run, model_loop (six runs) | model on the schematics' fit |
| phase_margin (-40 and 125 °C) | ≥ 55° | 63.9, 63.8 | 67.7, 66.2 | 62.6, 62.7° | CI run, model_loop | model |
| jitter, 10 kHz to 31 MHz (estimate) | ≤ 1500 fs | 493 | 678 | 385 fs | CI run, model | model |
| supply_dj | ≤ 8 ps | 20.9 ps, missed | 13.9 ps, missed | 38.3 ps, missed | CI run of 5843e53, 2026-12-26 | model, with the oscillator run under the ripple; missed and listed (pending item pll:spec:supply_dj) |
| lock_time, power-up, start and band search | ≤ 25 µs | 15.9 | 16.7 | 15.8 µs | CI run, model with the start bench's start | model, pump running from en (below) |
| lock_typical, lock_every_corner | ≤ 50 ps | 27.0 | 22.3 | 22.8 ps | CI run, loop (settling run, divider restarted 2 ns late) | transistors, behavioural oscillator and divider |
| lock_frequency | ≤ 20 ppm | 0.91 | 1.59 | 0.07 ppm | CI run, loop (settling run) | as above |
| lock_flag | 1 | 1 | 1 | 1 | CI run, loop (settling run, logic by d_cosim) | as above |
| model_agreement | ≤ 20 % | 4.22 | 1.83 | 4.78 % | CI run, loop | model against the settling run, one fitted oscillator on both sides |
| lock_cycles_count | 0 | 0 | 0 | 0 | CI run, loop (cycle run) | whole loop on transistors |
| lock_cycles_correction | 1 | 1 | 1 | 1 | CI run, loop (cycle run) | whole loop on transistors |
| lock_n31 | ≤ 50 ps | 23.8 ps | | | CI run, loop_n31 | as lock_typical |
| power (row at tt only) | ≤ 36 mW | 15.2 mW | | | CI run, loop (cycle run) | whole loop on transistors |
| ref_spur, ref_spur_stretch (30 samples with mismatch at tt) | ≤ -42, ≤ -45 dBc | -63.1 (worst of 30, best -73.4) | | | CI run, spur | bias, PFD, pump and filter on transistors, phase-domain oscillator with its gain measured in each sample |
| clock_duty | 45 to 55 % | 50.4 | 52.4 | 49.1 % | CI run, buffer | schematic |
| clock_edges | ≤ 60 ps | 38.2 | 58.2 | 26.8 ps | CI run, buffer | schematic |
| bias_startup | met | met | met | met | CI run, bias | schematic, diode stand-in on iref_cp (below) |
| logic_bench, logic_checks, logic_band_miss | 0, ≥ 50, 1 | 0, 271, 1 | | | CI run, logic | RTL around the real-number models |
| logic_reset | 0 | 0 | | | CI run, logic_reset | RTL |
| logic_route, logic_drc, logic_lvs | 0, 0, 0 | 0, 0, 0 | | | CI run, logic_flow | routed logic |
| logic_setup, logic_hold (slow and fast Liberty, 5 % derate) | ≥ 0 ns | 3.46, 0.11 ns | | | CI run, logic_flow | routed logic, the flow's extraction |

The bias_startup and lock_time figures assume a pump reference that runs from en. The bias bench
loads iref_cp with a diode stand-in, while at the top level the cp cell's reference starts only once
leakage pulls its cascode bias down (doc/bias.md). With that start the lock from power-up misses the
25 µs at tt and fast. At slow the pump's reference is up before the band search ends, and the
figure stands. The pending item pump-reference-start lists this.

The spur bench's hand runs at slow and fast without mismatch gave -67.0 and -69.5 dBc (doc/pump.md,
section Reference spur).

The four planted faults (nand_input_swapped, gray_capture_rising_edge, divider_hold_ignored and
lf_r1_doubled, which doubles the filter's R1 and must fail loop_bandwidth_high) are run by
`signoff run` in every CI run. The datasheet (doc/datasheet.md) gives every row at every corner
with its source and the plots, doc/corners.md the runs at the corner crossings and temperature
ends, and doc/design_review.rst the review findings with their status.

## Sign-off cost

The clean-clone CI run of commit ee045a1 (empty HOME, 8 cores, 2026-12-24) took 88.9 minutes of
wall time and 621 CPU minutes (618.3 user and 3.1 sys, from `time`). Its `signoff run
signoff/pll.toml` ended SIGNOFF PASS with all 41 rows met at every corner and four of four faults
caught, and signoff/prescaler.toml ended SIGNOFF PASS. The loop bench took 56.5, 74.5 and 62.3 CPU
minutes at tt, slow and fast, loop_n31 25.9, the model bench 30.0 to 32.7 a corner, the divider
28.9 to 32.0 a corner and the spur bench 54.3 over its 30 samples. The run of d327f48 took 69.2
minutes and 469 CPU minutes. Of the 152 CPU minutes more, the model bench's lock-point decks
account for about 15 (about 5 a corner), and the other benches took 15 to 40 % longer with the
same or nearly the same decks (the loop bench 193 against 145, the divider 92 against 64). That
rise was not traced. A hand run of the loop bench at tt on a lighter load took 51.2 CPU minutes
against 56.5 in the run, which points at the load, but this was not shown for the other benches
(note 'CI cost above its aim'). The aim of 300 CPU
minutes is missed.

The clean-clone CI run of commit 5843e53 (empty HOME, 8 cores, 2026-12-26) took 98.4 minutes of
wall time and 664 CPU minutes (661.7 user and 2.4 sys, from `time`); its `signoff run
signoff/pll.toml` ended SIGNOFF OPEN with supply_dj its one open row, and
signoff/prescaler.toml ended SIGNOFF PASS. The model bench took 44.9 to 47.0 CPU minutes a corner
with its run of the oscillator under the ripple, the loop bench 59.5, 62.9 and 75.8 at tt, slow and
fast. A 2-core machine would need about five and a half hours (pending item ci-cost).

## Tools

You need ngspice 45, xschem, Magic, netgen, Python 3 with the packages in requirements.txt, the IHP
SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff runs every bench at the
corners of signoff/pll.limits.toml and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

On a fresh machine, this runs the loop at tt, prints its figures and writes the lock transient to
build/lock_transient_tt.png:

    pip install -r requirements.txt && make loop

and this passes the tests:

    pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, every configuration in signoff/ in turn, and
`make loop-behavioural` runs the loop with a behavioural pump and oscillator around the filter
cell, the development bench that closed the loop first. Every target that runs a bench or the
sign-off builds what it reads first: the netlists and, since signoff/pll.toml simulates the
prescaler from its extracted layout, the layout too. `make layout` draws the prescaler into
build/layout/prescaler.gds, `make layout-plot` writes its PNG with KLayout's Python module, and
`make prescaler-speed` sweeps its input frequency at the slow corner. `make flow` runs the logic's
OpenROAD flow with the kit's KLayout DRC and LVS (doc/logic.md, section Physical flow), which needs
OpenROAD-flow-scripts in $FLOW_HOME, Yosys, OpenROAD and KLayout's Python module in $PYTHON_EXE.
`make crossings` runs the block benches at the four corner crossings (doc/corners.md), and `make
refbuf` runs the reference receiver's bench, which no row reads, at tt, slow and fast.
`make lock-point-spread` runs the lock point's decks over ten mismatch samples at slow and prints
the slope by part and supply_dj for each (document 'Feedback divider', section 'Lock point's spread').
After a `make signoff`, `make datasheet RUN="..."` writes doc/datasheet.md from signoff's tables
and doc/datasheet.later.toml, the rows measured after the run that it names (refused for any other run),
and `make plots` redraws the datasheet's plots from the run's bench folders. CI runs .ci/run, which
installs what it uses, runs `make test`, prints signoff/pending and runs `make signoff`, so a target
that misses one of its inputs fails CI as it would fail you.

## The loop bench

The whole deck on transistors runs at about 6 to 7 minutes of wall time per 100 ns of loop, so a
settled lock from a 2 ns phase error (about 3 µs) would take hours a corner. The loop bench
(benches/loop.py, `signoff sim signoff/pll.toml loop --corner tt`) therefore uses the two runs that
the specification allows in its place, and every lock figure names its run:

- The band is the one that the logic's search rule picks, from the prescaler count of short
  transistor runs of the oscillator at each band with vctrl preset.
- The fit runs hold the oscillator, bank, coil and buffers at the band at six control voltages,
  each through the filter cell. Each run counts the frequency from 30 to 50 ns, then steps vctrl
  up by 40 mV and back down 15 ns later. The capacitance at vctrl is the charge of that step, read
  at the tank's zero crossings so that the varactors' current at the oscillator frequency drops
  out (benches/measure/charge.py).
- The settling run has the bias, refbuf, PFD, pump, filter and lock detector on transistors, a
  behavioural oscillator and divider fitted at the corner (the fit runs' frequencies, and their
  capacitance at vctrl as a charge against vctrl), and the logic of rtl/ through ngspice's d_cosim,
  which takes ref_clk (the kit buffer on the ref pin) and div in its input vector and starts in
  locking on the searched band. refbuf takes its nbias from divbuf, whose inputs rest at a fixed
  level, since the oscillator is behavioural. As in the
  cells, preset holds the divider, which restarts when the logic releases the loop. Its first edge
  is placed 2 ns after the reference edge one period after the release (`--step`, the worse of the
  two signs, doc/corners.md, section Loop release), and the run lasts 4 µs. It gives settled_error_ps
  (between refbuf's out and div at the PFD), freq_error_ppm and lock_flag. The loop model (model/rnm/, with parameters measured at the corner)
  runs the same step, and model_error_pct is the largest difference between the two responses, as
  a share of the step.
- The cycle run is the whole loop on transistors, started in lock. Two free runs with the PFD off,
  30 mV below and above the voltage at which the fit gives N × 62.5 MHz, each counted over two
  reference periods, find by their secant the control voltage at which the whole loop runs at
  N × 62.5 MHz. The reference is placed so that refbuf's out leads the PFD's div input by 150 ps
  at the first divider edge after 40 ns,
  interpolated between the two runs, and the PFD is enabled for ten reference cycles. Where the two
  runs' edges part by a whole oscillator period (the prescaler's first cycle from the held state
  can last one input period longer, note 'Loop bench: free runs paired by edge count at fast'), a
  third free run at the start voltage gives the edge instead. The reference rests for the first
  8 ns of every run, and the cycle run checks its own first divider edge against the placed one
  and runs once more from its own edge where they differ by more than half the lead. It gives
  count_errors (divider periods that do not hold exactly N output cycles), correction_ok (1 when
  the first pump kick moves the frequency the right way and the phase error after one and after
  ten reference cycles is smaller than at the start) and power_mw. Every one of these runs starts
  with the divider held at the state of one short start run and with the oscillator's bias (the
  nodes directly inside vco and capbank, vtemp and vtail) held where a 150 ns run of the
  oscillator alone left it. Left to settle, the oscillator drifts by about 3,000 ppm over its
  first 100 ns, and the cycle window had to begin at 90 ns. Where the whole deck finds no
  operating point with a 1 GΩ shunt, the start run is found with a 1 MΩ shunt (note
  'Loop bench: no operating point at slow with refbuf'). A power-up start,
  the last resort, cannot be held and still waits 90 ns.

loop_n31 runs the band search, the fit and the settling run at N = 31 (P = 7, S = 3) at tt.

### Runs side by side

The bench keeps at most four ngspice runs going at once, each with one thread. The block
measurements for the model's parameters run one deck at a time and hold one of the four for as long
as they take. They measure only what the model's step run takes from the blocks: the filter, the
preset levels, the pump and the PFD's overlap. The step runs in the settling run's band, so the
parameter file takes that band's curve and the capacitance at vctrl from the fit runs, and the
divider's delay from the settling run itself (note 'Loop bench: model agreement closer to its
limit with the measured vctrl load'). push and lockdet_delay do not act on a step run without
supply ripple, so the parameter file carries stand-ins for them and says so (note 'Loop bench
cost'). The settling run and the cycle chain both start from the fit, so they run side by side.

| run | how many | side by side with | seconds at tt |
|---|---|---|---|
| block measurements | one deck at a time | band counts | 47 |
| band counts, 50 ns | two rounds of three | block measurements | 52 to 58 each |
| fit runs, 81.5 ns | six, three at a time | | 74 to 91 each |
| settling run, 4 µs | one | cycle chain | 560 |
| start run and oscillator run, 150 ns | two | settling run | 20, 138 |
| free runs, 74 ns | two | settling run | 293, 304 |
| cycle run, about 200 ns | one | | 829 |

The table is `signoff sim signoff/pll.toml loop --corner tt --out build/loop-step` on 2026-12-23,
beside two helpers' simulations (bench_minutes 25.8, bench_cpu_minutes 50.2). Every figure of the
rows came out as in the CI run of commit 85798f2 except model_error_pct, 3.41 % against 18.21 %.
The block measurements took 47 s against 452 s in the run before this change, and the other runs
took longer than there because the machine carried more load. The slow and fast corners' times
are those of the whole run in the sign-off cost table below. loop_n31 runs no cycles and no
model (about 23 CPU minutes).

Each round of the band search counts the band that the search rule asks for next and the two it
would ask for after either outcome, so the five counts in a row of the successive approximation
become two rounds (three where the search ends at band 0), for one more count in all.

Each run is limited in CPU time, not wall time, and tries the next convergence aid when it runs out
(see the note 'Loop decks stalled at the operating point'). The bench prints each run's wall time
as it ends and all of them at the end, and the figures band_minutes, fit_minutes, settle_minutes,
blocks_minutes, cycle_minutes, bench_minutes and bench_cpu_minutes (the CPU time of every program
that the bench started).

### Capacitance at vctrl

The capacitance at vctrl of the fit runs agrees with the oscillator bench, which steps vctrl in
four steps from 0.3 V to vdd - 0.3 V with the oscillator running and takes each step's charge over
48 ns. fit_cvctrl_ff is taken over the oscillator bench's mid-window, its two steps around vdd/2.
The figures come from `signoff sim signoff/pll.toml vco --corner NAME` and `signoff sim
signoff/pll.toml loop --corner NAME`, one corner at a time on the cells of the CML retime before
the cost cuts of 2026-12-23 (the cuts leave the fit runs as they were, and the oscillator bench's
cvctrl now averages its charge over the reading window, note 'Oscillator bench: CPU time').

| figure (fF) | tt | slow | fast |
|---|---|---|---|
| fit_cvctrl_ff, loop bench | 1613 | 1503 | 1784 |
| cvctrl_ff, oscillator bench | 1647 | 1538 | 1829 |
| largest difference at one of the oscillator bench's four steps | -3.7 % (0.825 V) | -5.0 % (0.772 V) | -3.9 % (0.877 V) |
| loop bench, lowest and highest fit point | 1065 to 2228 | 1031 to 2055 | 1133 to 2432 |

The loop bench's steps are taken at the searched band and the oscillator bench's at bands 0 and 8,
and the loop bench reads a little lower at the top of the window. Loaded with this capacitance, the
settling run at tt gave model_error_pct = 18.2 % while the model still took its band from the
block measurements' tuning decks, which read 1,600 ppm higher than the fit. With the fit's band in
the model it is 3.41 % (note 'Loop bench: model agreement closer to its limit with the measured
vctrl load').

## Folders

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and the coil model |
| spice/ | hand-written SPICE levels above the cells |
| benches/ | ngspice decks, the loop bench and the measurement package |
| signoff/ | the configurations, the locked limits and the pending list |
| layout/ | the prescaler's Magic script |
| doc/ | block documents, the design review and notes on each design failure |
| tests/ | tests of the measurement code, and the planted faults |
| rtl/ | the logic, synthesisable SystemVerilog |
| flow/ | the logic's OpenROAD flow settings, constraints and run script |
| model/ | the real-number models and the loop budget |
| tools/ | the schematic drawing tool, the datasheet generator and the plots |
