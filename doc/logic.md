# Logic and loop model

The logic is synthesisable SystemVerilog in rtl/, clocked by the 62.5 MHz reference. It starts the
bias and the oscillator, picks the oscillator band by counting the prescaler output, closes the loop
and watches for lock. The real-number models in model/rnm/ close the loop around the same RTL in
Icarus, so the band search, the lock detector and a cold start can be run in seconds.

## Logic

pll_logic contains four parts:

- reset_sync, which releases the asynchronous active-low reset (rst_n) on ref after two flip-flops
- pll_registers, the register block
- pll_lock_monitor, which brings the div count and the lockdet sample into the ref domain
- pll_sequencer, the start-up sequence, the band search and the lock and loss-of-lock rules

### Ports

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock, 62.5 MHz |
| rst_n | in | asynchronous reset, active low, released on ref |
| reg_addr[2:0], reg_wdata[15:0], reg_we | in | register write, taken on the rising edge of ref |
| reg_rdata[15:0] | out | register read, combinational from reg_addr |
| div | in | copy of the retimed divider output |
| sample | in | lockdet output |
| fcount_q[10:0] | in | frequency counter value |
| en | out | bias and oscillator enable |
| band[3:0] | out | capacitor bank code, band 0 lowest in frequency |
| p[3:0], s[1:0] | out | program and swallow counts |
| code[2:0] | out | pump code |
| preset | out | holds the filter at vpre and the feedback divider while high |
| presel[1:0] | out | vpre select, 00 for vdd/2, 01 for about 0.3 V, 10 for about vdd - 0.3 V |
| pfd_en | out | PFD enable |
| fcount_gate, fcount_clear | out | counting window and counter clear |
| locked | out | lock flag, as in the status register |
| state[3:0] | out | sequencer state, for traces |

### Registers

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | divide | [3:0] P, [5:4] S | P 8, S 0 (N = 32) | read and write |
| 1 | band | [3:0] override value, [4] override enable, [11:8] search result | 0 | result read only |
| 2 | pump | [2:0] code | 3 | read and write |
| 3 | control | [0] enable, [1] auto-relock, [2] start in locking | enable 1, others 0 | read and write |
| 4 | status | [0] locked, [1] lost, [2] band_error, [3] write_error | 0 | lost and write_error clear when you write 1 |

A divide write is taken only when N = 4P + S is 31 or 32 and S < P, which leaves P 8, S 0 and
P 7, S 3. Any other value is refused. The old value is kept and write_error is set. A write to an
address above 4 also sets write_error. lost is set on every loss of lock and stays set until you
clear it.

### Sequence

After reset, enable is already set, so the sequencer raises en and waits 160 reference cycles
(2.56 µs, STARTUP_CYCLES, on an 8-bit timer) for the bias and the oscillator. After a power-up the
oscillator's output takes up to about 1 µs at the slow process to settle, so the wait keeps at
least half of itself in hand (see the note on the oscillator's slow start). It then opens the loop (preset high, pfd_en low, vpre at
vdd/2) and searches. During the whole search s is held at 0, so fcount sees the oscillator divided
by exactly 4.

Each band is judged by one count. The sequencer sets the band, holds fcount_clear for 8 cycles
(32 cycles for the first count of a search and for a recount at another vpre, which lets vpre and
the filter settle), drops it for one cycle, raises fcount_gate for exactly 128 cycles and reads
fcount_q 4 cycles after the gate falls. The target is 32·N counts (1,024 at N = 32, 992 at
N = 31).

The search is a successive approximation over band[3:0], MSB first, that keeps a trial bit when the
count is at most the target. The band above the result is counted too, and the band whose count is
nearer the target is chosen, ties to the lower band. Counts already made during the approximation
are reused, so a search takes 4 or 5 windows (9.5 to 11.8 µs with the settling time), and a
recount at an edge band adds 2.7 µs.

At an edge band the count is made again with vctrl at the far end of the window, because the
frequency falls as vctrl rises:

| choice | recount when | presel | band_error when the recount gives |
|---|---|---|---|
| band 0 | its count is above the target | 10 (vdd - 0.3 V) | a count still above the target |
| band 15 | its count is below the target | 01 (0.3 V) | a count still below the target |

A band chosen at one temperature end must still lock inside the control window at the other. With
h the smaller half-span of a band over the window, s the band step and D the fixed-band drift over
-40 to 125 °C, the count's error e must satisfy e ≤ h - s/2 - 2 MHz - D.

presel stays at the recount level until the next search, so the loop starts from the end of the
window where it will lock. After band_error the loop is still closed on the edge band, and the flag
stays set.

The sequencer then applies the programmed P and S together and waits 4 cycles with the loop still
open, so the counters load both at their next period. It then drops preset and raises pfd_en on the
same reference edge.

preset also holds the feedback divider. The prescaler runs on, so fcount still counts during the
search, but the counters stay at their start and give no div edge. When preset falls the divider
restarts, and its first div edge comes N oscillator cycles after the release plus the divider's
restart latency (between about 0 and 3 ns). The PFD therefore sees that edge within a few
nanoseconds of the reference edge one period after the release, whatever phase the divider had
before, and takes the error the short way. A divider that ran on through the search could lag the
release edge, and the PFD would read it as leading the next reference edge by nearly a period and
pump the wrong way (note 'Loop release with the divider at any phase').

No div edge reaches the lock monitor while preset is high, so the good-cycle count starts with the
divider's first edge after the release. Every path that opens the loop again (a new search, a
restart, enable cleared) raises preset, so the divider is held before the next release. A loss of
lock without auto-relock goes back to locking with preset low, and the divider runs on.

### Lock

A reference cycle is good when div advanced by exactly one count in it and the lockdet sample is
clear. The flag is set on the 64th good cycle in a row. Equal counts alone would pass a loop that is
up to 1/64 off in frequency, and lockdet's sample, taken a delay D after both ref and div, catches
any phase error above about 1 ns of either sign.

div clocks a 4-bit Gray counter. Its value is captured on the falling edge of ref and then passed
through two flip-flops on the rising edge. In lock the div edge sits within tens of picoseconds of
the rising ref edge, so a capture on that edge would dither between two counts as the edge wanders.
The capture on the falling edge is half a period from the count's own transition.

fcount must be 11 bits wide. A window at 2.015 GHz holds 1,031 prescaler pulses, which a narrower
counter would wrap. Its slow upper bits use static flip-flops. fcount_q is a ripple count that is
stable a few cycles after the gate closes, so it is read without a synchroniser.

Lock is lost on one cycle whose div advance is not one, or on 4 lockdet samples in a row. lost is
set and the sequencer returns to locking with the loop closed, or to a new search when auto-relock
is set.

### Writes and restarts

Every accepted write of the divide or band register starts a new search, whatever the sequencer is
doing, except during the start-up wait, which ends in a search anyway. A restart during a counting
window cuts its gate short, and that count is never read. When the override is
enabled, the search is skipped and the override band is applied, so a band write can force a band
while the loop is locked. Writes of the pump code and the control register do not restart.

Clearing enable returns the sequencer to its off state (en low, preset high). When you set enable
again with start in locking and the override both set, the sequencer skips the start-up wait and
the search and closes the loop on the override band after the 4-cycle apply. The transistor loop
starts this way from a preset band B when you write control = 0x0000, band = 0x0010 + B and then
control = 0x0005.

### Timing

The logic has two clocks, ref and div, both at 62.5 MHz and asynchronous to each other. When you
constrain it, note these paths:

| path | treatment |
|---|---|
| div Gray counter to the capture flip-flop (falling edge of ref) | asynchronous, one bit changes at a time |
| capture flip-flop to the first synchroniser stage | half a ref period (8 ns) |
| sample to its first synchroniser stage | asynchronous |
| fcount_q to the count register | false path, read 4 cycles after the gate closes |
| rst_n to the reset synchroniser | asynchronous assertion |

## Loop model

The models read their parameters from one text file, load the RTL and run it with a fixed time step
of 100 ps for the filter. The filter's three nodes are advanced with the exact step matrices of
R1-C1, C2 and R3-C3. A step in which the pump current changes or flows is solved in 10 parts, each
with the charge that the pump delivered in it, taken exactly from the PFD's edge times, because a
pump pulse moves the pump node by volts per nanosecond. The oscillator's phase is integrated in
cycles, and each prescaler and div edge is placed from it to the femtosecond. No event is made per
oscillator cycle.

| model | file | what it contains |
|---|---|---|
| pfd | pfd.sv | two set flip-flops, cleared together a time `overlap` after both are set, ignoring edges during the clear |
| cp | cp.sv | up current icp_unit·(code+1), down current larger by icp_mismatch, icp_leak into the filter |
| lf | lf.sv | R1-C1 with C2 across and R3 to C3 at vctrl, with in and vctrl held at vpre while preset is high and mid charging through R1 |
| vco | vco.sv | the curves f(vctrl, band) and pushing, with no oscillation while en is low |
| divider | divider.sv | pulse swallowing with P and S loaded together at each period, mc high for the first S prescaler cycles, the prescaler output for fcount, div a time div_delay after its oscillator edge, held at a zero count with no div edge while preset is high, and restarted at preset's fall with its first div edge N oscillator cycles and restart_latency after it |
| lockdet | lockdet.sv | up or dn sampled lockdet_delay after ref and after div, ORed |
| fcount | fcount.sv | 11-bit counter of the prescaler output while the gate is high, settled 0.6 ns after each edge |

The pump saturates within 0.15 V of either rail. The model holds vin, mid and vctrl inside that
range and drops the charge that the pump could not deliver (see the note on the model's pump
saturation).

### Parameter file

Comment lines start with `#`. Each scalar stands on its own line as `name value` in SI units, and
the oscillator's curves follow.

| name | unit | meaning |
|---|---|---|
| fref | Hz | reference frequency |
| vdd | V | supply |
| icp_unit | A | source current per code step |
| icp_mismatch | | down current over up current, less 1 |
| icp_leak | A | current into the filter input, positive raises vctrl |
| overlap | s | PFD reset delay, the time both outputs are high at zero error |
| r1, c1, c2, r3, c3 | Ω, F | filter, c3 being all capacitance at vctrl |
| vpre_mid, vpre_low, vpre_high | V | vpre for presel 00, 01 and 10 |
| push | Hz/V | oscillator frequency change per volt of supply |
| div_delay | s | oscillator edge to div edge |
| lockdet_delay | s | lockdet's delay D |
| restart_latency | s | optional, 1.5 ns when left out: first div edge after the release, less N oscillator cycles; may be negative |
| curve_points K | | number of vctrl points |
| curve_v v0 ... vK-1 | V | rising vctrl points |
| curve B f0 ... fK-1 | Hz | band B at those points, one line for each of the 16 bands |

The frequency is interpolated linearly and held flat outside the points. An unknown name, a missing
name or band, a repeated name or band, or a line that is not numbers stops the run with an error and
exit code 1.

tests/cases/logic_tt.params is written by hand from the first-cut figures. Its oscillator is the
turned-round one that is not measured yet. Band B is centred on 1.850 GHz + B·17 MHz at vctrl 0.6 V
and falls by 75 MHz/V across the window, so the bands cover about 1.83 to 2.13 GHz.

### Running the model

Compile once and run from the project root:

```
iverilog -g2012 -s pll_rnm_top -o build/rnm.vvp -c model/rnm/rnm.f
vvp -n build/rnm.vvp +params=tests/cases/logic_tt.params +n=32 +mode=cold +tstop_us=30
```

| plusarg | default | meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +n=31 or 32 | 32 | channel |
| +mode=cold | cold | power-up with the filter discharged, start-up wait, search and lock |
| +mode=step | | start in locking on +band with the filter at vpre_mid, preset released after +release_us |
| +band=B | 8 | band for step mode |
| +restart_ps | from the file | restart_latency in ps, which sets the first div edge against the reference edge one period after the release |
| +release_us | 0.5 | when step mode sets enable with start in locking, about 6 cycles before preset falls |
| +tstop_us | 30 | end of the run |
| +trace=FILE | none | one line per div edge with time_s, phase_error_ps, vctrl_v, locked, band and state |
| +shift_hz | 0 | moves every curve, to place the target within a band |
| +ripple_mv | 0 | peak-to-peak square ripple on the oscillator's supply, at 1.5 MHz |
| +step_ns | 0.1 | solver time step |

The run prints these figures:

| figure | meaning |
|---|---|
| lock_time_us | from power-up to the later of the lock flag and the phase error staying within 50 ps up to the end, or -1 when either is missing |
| locked | lock flag at the end |
| release_us | last fall of preset |
| band | band at the end |
| band_error | status bit at the end |
| phase_error_ps | mean phase error over the last 32 div edges, positive when ref leads |
| vctrl_v | vctrl at the end |
| div_edges | div edges in the run |

A 30 µs cold start takes about 6 s of one core.

The model's pump runs as soon as the loop is released. At the top level the cp cell's reference
comes up only once leakage pulls the pump's cascode bias down (doc/bias.md), so the lock times
below hold for a pump that runs from en. With the cp cell's own start the lock from power-up misses
25 µs at tt and fast. At slow the reference is up before the band search ends, and the figure
stands.

| run (model, tests/cases/logic_tt.params) | lock_time_us | band | phase_error_ps |
|---|---|---|---|
| `+n=32` | 14.4 | 9 | -6.7 |
| `+n=31` | 16.2 | 5 | -6.7 |
| `+mode=step +band=9 +tstop_us=10` | 2.70 (release at 0.59) | 9 | -6.7 |

These are hand runs of the model on 2026-12-24 (iverilog -g2012 -s pll_rnm_top -c model/rnm/rnm.f,
then vvp), with STARTUP_CYCLES at 160, the divider held by preset and the default restart latency
of that time (6.9 ns), the largest first-edge offset of the restart runs of the divider before its
first frame was shortened. The static error of -6.7 ps is what the pump's mismatch gives over the
overlap. A step run with `+restart_ps=2000 +tstop_us=4` and +step_ns=0.025 follows the one at 0.1
within 15 ps over the whole step of 1971 ps.

## Benches

### Logic bench

benches/logic.py compiles two testbenches and runs each case in its own Icarus simulation.
benches/logic/loop_tb.sv runs the loop model around the RTL, and benches/logic/open_tb.sv drives
the RTL, the PFD model and the lockdet model with ref and div edges placed by the testbench. Each
case prints one line per check, and the bench prints `failures`, `checks` and `band_miss_flagged`
(1 when both cases in which every band misses raise band_error).

| case | testbench | stimulus | passes when |
|---|---|---|---|
| cold32, cold31 | loop | cold start at each N, with the real mc sequence at 31 | locked with the phase settled and vctrl in the window, on the nearest band, P and S applied, S = 0 through the search, P and S changed only with the loop open, every window read 128 cycles long after a clear, lock_time at most 25 µs |
| miss_high, miss_low | loop | curves moved by ±400 MHz so that every band misses | band_error set on the edge band after its recount |
| edge0_inside, edge0_outside, edge15_inside, edge15_outside | loop | target 3 MHz inside or outside the far end of band 0 or band 15 | recount made, and lock inside the window or band_error |
| margin_above, margin_below, margin_n31 | loop | target h - s/2 above or below a band centre, with h and s from the loaded curves | as cold32, on a band whose centre is within s/2 + 2 MHz of the target |
| margin_between | loop | target halfway between two band centres | as margin_above |
| write_n | loop | N = 31 written while locked at 32 | new search, lock on band 5 within 25 µs of the write |
| write_band | loop | band override written while locked, then released | a new search each time, lock on the override band and then on the searched one |
| write_in_search | loop | N = 31 written while the gate is high | a new search from the start, lock on band 5 |
| enable | loop | enable cleared while locked and set again | en low and preset high while off, then start-up, search and lock |
| pump_code | loop | pump code written while locked | code applied, no new search, lock kept |
| refused | loop | four refused divide writes while locked | write_error set and clearable, old value kept, no new search |
| relock, relock_auto | loop | a 5 ns reference phase jump while locked | loss, lost sticky, back to locking or to a new search, lock again |
| count_loss | loop | one div pulse left out of the logic's copy | loss within 8 cycles with no lockdet sample |
| leak_source, leak_sink | loop | ±16 µA of pump leakage | static phase error of the leakage's sign inside the lockdet window, still locked |
| offset_fast, offset_slow | loop | oscillator 1 MHz above or below the target on a railed vctrl | lock never held past 2 ns of error, and held for under a fifth of the time |
| release_00 to release_15 | loop | release on band 9 moved to the target, the reference moved by k/16 of its period against the oscillator (k the case number) and a restart latency of 0, 1, 2 or 3 ns (k mod 4) | no div edge while preset is high, the first div edge within 50 ps of N cycles and the latency after the release, a first pump pulse shorter than 4 ns and of the sign of the first phase error, no phase error more than 500 ps above the first, and lock with the phase settled |
| static_lead, static_lag | open | div 3 ns behind or ahead of ref | never locked |
| static_small_lead, static_small_lag | open | div 300 ps behind or ahead of ref | locked |
| sweep_rising, sweep_falling | open | div swept over 4,000 cycles from -600 to +600 ps and back, through the ref edge | no loss |
| run_63, run_64 | open | a sample every 64 or every 65 cycles | never locked with 63 good cycles in a row, locked with 64 |
| loss | open | 3 and then 4 samples in a row, then one missing div pulse | lock kept after 3, lost after 4 and after the missing pulse |

Run it with

```
signoff sim signoff/pll.toml logic --corner tt
```

or `python3 benches/logic.py --case NAME` for single cases. The whole bench takes about 5 minutes
of one core, most of it in offset_fast and offset_slow. `signoff sim signoff/pll.toml logic --out
build/logic` on 2026-12-24, with the RTL and models of this page, gave failures = 0, checks = 271
and band_miss_flagged = 1 in 9.6 minutes on a loaded machine. No case is a known miss.

### Reset bench

benches/logic_reset.py reads the ports of pll_logic, writes an Icarus testbench that holds every
input at 0 and checks every output for x and z with reset held before any clock edge and again 200
cycles after release, and prints `unknown_outputs`, the number of outputs found unknown. It exits
non-zero when the testbench cannot be built or run.
`signoff sim signoff/pll.toml logic_reset --corner tt` gave unknown_outputs = 0.

### Planted faults

tests/faults/gray_capture_rising_edge.patch moves the Gray capture to the rising edge of ref. Applied
by hand to a copy of the project (`patch -p1 < tests/faults/gray_capture_rising_edge.patch`, then
`python3 benches/logic.py`), the logic bench gave failures = 2, because both sweeps lose lock as the div
edge crosses the ref edge.

tests/faults/divider_hold_ignored.patch ties the divider model's hold low, so the divider runs on
through the search. Applied by hand to a copy, the 16 release cases gave 50 failures in 80 checks.
Every case found div edges while preset was high and a first div edge away from its place. In the
seven cases whose first div edge lagged the release edge, the first pump pulse had the wrong sign
and lasted 8.7 to 15.5 ns, and the phase error ran to about 8 ns, half a period.

### Synthesis

`yosys -p "read_slang rtl/reset_sync.sv rtl/pll_registers.sv rtl/pll_lock_monitor.sv rtl/pll_sequencer.sv rtl/pll_logic.sv --top pll_logic; synth -top pll_logic; stat"`
gave 819 generic cells, of which 147 are flip-flops, and no problem from its check pass.

## Physical flow

The logic is synthesised, placed and routed by the stock OpenROAD-flow-scripts in $FLOW_HOME on
the ihp-sg13g2 platform, from the project's flow/config.mk and flow/logic.sdc. The kit's KLayout
DRC and LVS then run on the final GDS. You start the whole run from the project root with

```
make flow
```

which runs `python3 flow/logic_flow.py`, the same script as the logic_flow bench. Everything is
written under build/flow, and the script cleans that folder first, so no report of an earlier run
is read. It prints the figures below as `name = number` and exits 1 when a step fails or a report
is missing or cannot be read, in which case the figure of that report is not printed.
`make flow-plot` draws doc/img/logic_layout.png from the routed GDS with tools/plot_layout.py.

### Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs and reports both Liberty corners (slow 1.08 V 125 °C, fast 1.32 V -40 °C) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.2 ns | repair with some margin over the final extraction |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again with the clocks propagated once the tree is built, then timing is repaired and the placement legalised |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | goes with the tracks above |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are kept out of the filler step, which runs after detailed routing |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | room for the repair buffers and the routing |
| POST_FINAL_REPORT_TCL | flow/final_slack.tcl | writes the worst setup and hold slack of each corner after the final extraction |

### Constraints

Both clocks run at 62.5 MHz and are asynchronous to each other. Every cell and net delay is
derated by 5 % (0.95 early, 1.05 late), and the clock uncertainty is 0.2 ns for setup and 0.05 ns
for hold. Inputs are driven by sg13g2_buf_4 and every output drives 10 fF.

| path | constraint | reason |
|---|---|---|
| ref_clk | clock, 16 ns | reference |
| div | clock, 16 ns | divided oscillator, free in phase against ref |
| reg_addr, reg_wdata, reg_we | input delay 4.0 ns max, 0.5 ns min, on ref_clk | register bus from the ref domain |
| every output | output delay 4.0 ns max, 0.0 ns min, on ref_clk | outputs are taken on ref |
| div to ref_clk (Gray count to its falling-edge capture) | max delay 4.0 ns without clock latency, no hold check | one bit changes at a time, so the bits only need to arrive together |
| ref_clk to div (synchronised reset to the Gray counter) | max delay 8.0 ns without clock latency, no removal check | the release is asynchronous to div and only delays lock |
| sample | false path | asynchronous, meets the first stage of its two-flop synchroniser |
| fcount_q | false path | read 4 cycles after the gate closes |
| rst_n | false path | asserts asynchronously and is released through reset_sync |

The capture flip-flop to the first synchroniser stage is an ordinary ref_clk path from the falling
to the rising edge, so it is timed against half a period.

### DRC and LVS

DRC runs the kit's run_drc.py in deep mode, split into 2 parts, with the main rule set. Density is
left out (`--no_density`) because the block has no metal fill, which is added and checked at the
chip level. The extra rule set is left out (`--disable_extra_rules`) because the kit marks it as
untested. The KLayout antenna rules are not run, which is the script's default. The flow's own
antenna check after global and detailed routing found no violation in the run below. LVS runs the kit's
run_lvs.py in deep mode and compares the GDS with the flow's CDL (6_final.cdl) joined to the
platform's standard-cell CDL. The flow's own `make lvs` is not used, because it fails as installed.

### Results

`signoff sim signoff/pll.toml logic_flow --corner tt --out build/flowrun` on 2026-12-24 at
commit 1a4ae3d gave the figures below. They come from the routed layout, with slack on the
flow's OpenRCX extraction and DRC and LVS on the final GDS.

| figure | value | limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 3.460 (slow) | at least 0 |
| hold_slack_ns | 0.110 (fast) | at least 0 |
| drc_errors | 0 | at most 0 |
| lvs_errors | 0 | at most 0 |
| cells | 1,197, without 6,379 fillers | not judged |
| core_area_um2 | 40,388 µm² (cells 17,912 µm², die 56,245 µm²) | not judged |

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 3.460 | 0.253 |
| fast | 3.783 | 0.110 |

The worst setup path is the Gray count's 4 ns bound from div to ref_clk. The ref_clk paths alone
have 6.37 ns of setup slack at slow. The run took 3.7 minutes of wall time and 6.0 minutes of CPU
on 2 cores, as the script's own wall_minutes and cpu_minutes give them.

![Routed logic](img/logic_layout.png)

The image shows the routed layout (237 µm square with its power ring) of the logic_flow bench in
the clean-clone CI run of d327f48 (2026-12-24), which gave the same figures in 9.3 minutes of wall
time and 7.1 minutes of CPU on a loaded machine. It is drawn by `make flow-plot`.

## Limits of the model

The curves in tests/cases/logic_tt.params are first-cut figures, not measured ones. The models take
no noise, and the pump has no dependence on its output voltage other than saturation. The filter's
preset switches are ideal in the model. Parameters fitted from the block benches at each corner are
to replace this file's figures.
