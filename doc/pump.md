# Phase detector, charge pump and lock detector

The loop is crossed at the top level. The PFD's up drives the pump's dn and dnb inputs and the
PFD's dn drives the pump's up and upb inputs, so a leading reference lowers vctrl and raises the
oscillator's frequency. Every figure on this page comes from the schematics with the pump wired
that way.

## pfd

The phase-frequency detector is two sg13g2_dfrbp_1 flip-flops. A ref edge sets qu and a div edge
sets qd. When both are set, an sg13g2_a21oi_1 pulls its output low, and an sg13g2_buf_1 passes it
on to both RESET_B pins. The flip-flops' D input is en, and the same gate holds RESET_B low while
en is low, so both outputs stay inactive.

The buffer is the reset delay. It is the least delay of kit cells that meets the rule for the
reset pulse: RESET_B must stay low for 1.5 times the flip-flop's minimum pulse width in the slow
Liberty (sg13g2_stdcell_slow_1p08V_125C), read at the transition that RESET_B really has. Without
the buffer the a21oi drives both RESET_B pins itself. In a hand run of the PFD at the slow corner,
with 0.2 pF on each output, its 20 to 80 % fall took 108 ps, where the Liberty asks for 292 ps,
and the pulse was 497 ps long (1.70 times). The buffer sharpens the edge, which lowers the
requirement, and it lengthened the overlap by 33 ps (tt) to 47 ps (slow) in the same hand run. In
the pump bench at the slow corner the pulse is 567 ps at a 55 ps transition, 2.6 times the
required 219 ps.

up and upb come from Q and Q_N through an sg13g2_inv_1 and an sg13g2_inv_4 each. dn is a single
sg13g2_inv_4 from Q_N and dnb one from Q. With the crossed loop, dn and dnb drive the pump's source
switches (see the note on the static offset with the crossed loop).

| port | direction | function |
|---|---|---|
| ref | in | reference clock, rising edge sets up |
| div | in | divider clock, rising edge sets dn |
| en | in | high enables, low holds up and dn low |
| up, upb | out | high while ref leads, to the pump's dn and dnb |
| dn, dnb | out | high while div leads, to the pump's up and upb |
| vdd, vss | supply | |

## cp

The pump reference is a cascoded diode-connected PMOS at iref. You must sink 50 µA out of iref
(the bias block does this). The reference is mirrored to eight 200 µA PMOS sources and, through a
copy into an NMOS diode (nref), to eight 200 µA NMOS sinks. One unit on each side is always on,
and code0, code1 and code2 switch the gates of 1, 2 and 4 more units between the reference and the
rail, so Icp = 200 µA × (code + 1). The default code 3 gives 800 µA (16 times iref). The code is
static and must not change while the loop is locked.

Each side has four shared cascodes biased by a diode at five times the unit density. The up
current is steered to out while up is high (PMOS switch on upb) and to the dummy node otherwise,
and the down current the same way by dn and dnb. A follower of two five-transistor amplifiers
(NMOS and PMOS input pairs, 200 µA tails) holds the dummy node at out, and 1 pF on the dummy node
absorbs the switch edges.

### Replica and trim

The replica is a quarter of one unit on each side (50 µA), with its own cascodes and switches held
on at the main switches' current density, and its node rep carries 0.38 pF. A further quarter unit
on each side of the replica has its gate at the off level. It stands for the four units that are
off at code 3, whose leakage at 125 °C is part of the main currents. The trim amplifier
compares rep with mid, the filter's R1-C1 node. mid only moves with the charge on C1, so unlike
out it stays inside the window during acquisition. The amplifier has a PMOS pair (1 µA tail) for
the lower part of the window and an NMOS pair (about 2 µA tail) for the upper part. Their outputs
are mirrored so that each pair adds to or takes from the NMOS reference current at nref, and each
pair can move it by at most its own tail current. The trim of the sink against the source is
therefore clamped to about ±4 to ±5 % of the sink current, and the amplifier pulls rep onto mid,
where the replica's sink equals its source, so that the main sink matches the main source at out.
The PMOS mirrors (Mup1, Mup2, Mdp1 and Mdp2) are 8 µm wide for a low gate drive. With a narrower
mirror, Mnd2's drain sits below its source when the process is fast and hot and mid is near the
top of the window, and the amplifier then leaves rep up to 76 mV below mid.

The copy into the NMOS reference (Mpx) is 4 % narrower than the PMOS reference diode. The
untrimmed sink then balances near the top of the window, where the source's cascode nears triode
and an offset between rep and mid costs most.

When the phase error is large, out rails and the main sources or sinks go into triode. Their gate
charge would kick the shared bias lines and with them the replica. To keep the trim quiet, the
follower's tails take their gates through 49 kΩ and 1 pF, and the cascode bias lines vcasn and
vcasp carry 4 pF each.

| port | direction | function |
|---|---|---|
| up, upb | in | source to out while up is high (from the PFD's dn and dnb) |
| dn, dnb | in | sink from out while dn is high (from the PFD's up and upb) |
| code2, code1, code0 | in | pump current, 200 µA × (code + 1) |
| iref | inout | sink 50 µA here |
| out | inout | to the loop filter's in |
| mid | in | the loop filter's R1-C1 node, sensed by the trim amplifier |
| vdd, vss | supply | |

## lockdet

The lock detector samples (up or dn) a delay D after each ref edge and after each div edge, in two
sg13g2_dfrbp_1 flip-flops, and ORs the two results into sample. A flip-flop is set when the PFD's
pulse outlasts D, which happens when the phase error of either sign exceeds about 1 ns. The
flip-flop on the div side catches a leading divider, which a detector clocked by ref alone misses.

D starts with copies of the reset path's own cells (an sg13g2_a21oi_1 wired as an inverter and an
sg13g2_buf_1), so it follows the in-lock pulse over the corners. An rppd of 0.5 × 19.2 µm (about
10 kΩ) into a cap_cmim of 12 × 12 µm (0.22 pF) adds about 1 ns, and an sg13g2_inv_1 and an
sg13g2_buf_1 square the edge for the flip-flop. The RC spreads far less over the corners than a
chain of delay cells, whose delay differs by more than 2:1 between the fast and the slow Liberty.

| port | direction | function |
|---|---|---|
| ref, div | in | the PFD's clocks |
| up, dn | in | the PFD's outputs |
| sample | out | high for a cycle after an error of more than about 1 ns, either sign |
| vdd, vss | supply | |

The logic must synchronise sample on ref. It changes a delay D after either edge.

## Testbenches

benches/pump.sp runs five loops of pfd, cp and lf, each wired as at the top level and loaded by
1.5 pF on vctrl (the oscillator's varactors in the middle of the window). ref and div are 62.5 MHz
sources squared by an sg13g2_inv_1 and an sg13g2_inv_4. Three loops see no phase error and start with the filter at 0.3 V, vdd/2 and vdd - 0.3 V. The
charge that each pump delivers into its filter is integrated over cycles 6 to 8 and divided by
three, and the static offset is the phase error that cancels it at the measured up current. The
middle loop also gives the reset pulse at the flip-flops' RESET_B pins, the overlap of the PFD's
up and dn at vdd/2, and the power of the PFD and the pump from their own supplies. The other two
loops start near the top and the bottom of the window and see 8 ns of error for three cycles (ref
ahead, and ref behind), then none. The bench prints the trim, which is the current that the
amplifier adds to the sink reference as a share of the reference copy, between pulses 14.5 ns and
30.5 ns after the last error pulse ends, against its value at the end of the run. Two static
copies of cp, one sourcing and one sinking, with out and mid held together by one source, give the
up and down currents over the control window. iref is an rppd of 2 × 101 µm to vss in every copy,
about 50 µA at tt.

The reset pulse is judged against the RESET_B minimum pulse width of sg13g2_dfrbp_1 in the slow
Liberty (0.1695 ns at a 20 to 80 % transition of 18.6 ps and 0.852 ns at 516 ps), interpolated
at the transition that the bench measures. The bench prints the ratio at every corner, and the
rule (at least 1.5) applies at the slow corner.

benches/lockdet.sp drives seven PFDs and lock detectors with static errors of 0, ±0.5, ±1.5 and
±4 ns and reads sample before the ref edges of cycles 4 to 7. It also prints each case's error at
the PFD pins (pins_*_error_ns). benches/lockdet_slide.sp runs two with a divider 0.5 % slow and
0.5 % fast, so the error grows by 80 ps a cycle, and reads every cycle's error at the PFD's inputs
against the sample that follows it. In both, every case has its own ref and div inverters
(sg13g2_inv_1 into sg13g2_inv_4), each loaded by one PFD pin and one lockdet pin, so the error at
the pins is the one set at the sources. Each PFD drives the pump's four steering switches (crossed
as at the top level, channels at the pump's cascode and output levels), and sample drives an
sg13g2_dfrbp_1 clocked from inverters of its own.

benches/pump_loop.sp closes a loop of pfd, cp and lf on transistors around a phase-domain
oscillator of 75 MHz/V at N = 32, started with every filter node at vdd/2, and prints the offset
(div ahead of ref) every eight cycles for 4 µs.

Run them with

    signoff sim signoff/pll.toml pump --corner tt
    signoff sim signoff/pll.toml pump --corner tt --at temp=-40
    signoff sim signoff/pll.toml lockdet --corner slow
    signoff sim signoff/pll.toml lockdet_slide --corner fast
    signoff sim signoff/pll.toml pump_loop --corner tt

No row of the specification uses these benches yet, so `signoff run` does not run them and every
figure below is from a run of the commands above on the schematics.

## Results

Code 3, at the three corners (pump bench, runs of 2026-12-24 with the 8 µm trim mirrors).

| figure | tt | slow | fast |
|---|---|---|---|
| iref (µA) | 52.5 | 43.9 | 65.1 |
| up at 0.3 V / vdd/2 / vdd - 0.3 V (µA) | 840.9 / 840.0 / 830.3 | 702.2 / 701.5 / 689.7 | 1043.0 / 1041.7 / 1030.3 |
| down at 0.3 V / vdd/2 / vdd - 0.3 V (µA) | 837.3 / 840.5 / 831.9 | 697.0 / 702.1 / 693.4 | 1040.4 / 1042.0 / 1031.8 |
| worst up/down mismatch over the window (%) | 0.43 | 0.76 | 0.25 |
| RESET_B low (ps) | 403 | 567 | 292 |
| RESET_B transition, 20 to 80 % (ps) | 39 | 55 | 32 |
| slow Liberty minimum pulse width at that transition (ps) | 197 | 219 | 188 |
| ratio | 2.04 | 2.58 | 1.55 |
| overlap of up and dn (ps) | 391 | 554 | 287 |
| net charge at 0.3 V / vdd/2 / vdd - 0.3 V (fC a cycle) | +4.8 / -8.0 / -12.8 | +7.9 / -8.0 / -17.8 | +2.6 / -6.6 / -8.4 |
| static offset, ref ahead (ps) | +5.7 / -9.5 / -15.4 | +11.2 / -11.4 / -25.9 | +2.5 / -6.4 / -8.1 |
| trim settled, ref ahead / ref behind (%) | 0.93 / 1.72 | 0.52 / 1.49 | 0.93 / 1.68 |
| trim span during the error (%) | 3.4 / 2.5 | 2.2 / 1.8 | 5.4 / 3.3 |
| trim 14.5 ns after the error, from settled (%) | -0.85 / -1.19 | -0.02 / -1.22 | -1.42 / -1.10 |
| trim 30.5 ns after the error, from settled (%) | -0.23 / -0.52 | -0.48 / -0.93 | +0.42 / -0.02 |
| pfd power (mW) | 0.063 | 0.056 | 0.070 |
| cp power (mW) | 1.73 | 1.35 | 2.31 |

At the temperature ends of the typical corner (`--at temp=-40` and `--at temp=125`):

| figure | tt, -40 °C | tt, 27 °C | tt, 125 °C |
|---|---|---|---|
| worst up/down mismatch over the window (%) | 0.34 | 0.43 | 1.03 |
| RESET_B low (ps), ratio to the slow Liberty width | 395, 2.03 | 403, 2.04 | 414, 2.02 |
| overlap of up and dn (ps) | 386 | 391 | 408 |
| static offset at 0.3 V / vdd/2 / vdd - 0.3 V (ps) | +3.6 / -8.6 / -14.9 | +5.7 / -9.5 / -15.4 | +8.0 / -10.5 / -17.6 |
| trim 14.5 ns after the error, from settled (%) | -0.63 / -1.25 | -0.91 / -1.22 | -1.13 / -1.09 |
| cp power (mW) | 1.70 | 1.73 | 1.83 |

At the other temperature end of the slow and fast corners:

| figure | slow, -40 °C | fast, 125 °C |
|---|---|---|
| worst up/down mismatch over the window (%) | 0.41 | 1.76 |
| RESET_B low (ps), ratio to the slow Liberty width | 550, 2.62 | 312, 1.59 |
| overlap of up and dn (ps) | 535 | 312 |
| static offset at 0.3 V / vdd/2 / vdd - 0.3 V (ps) | +9.1 / -8.2 / -22.7 | +5.7 / -8.8 / -12.6 |
| trim 14.5 ns after the error, from settled (%) | +0.63 / -1.63 | -1.72 / -1.11 |
| cp power (mW) | 1.20 | 2.43 |

The 125 °C columns come from runs of 2026-12-24 with the 8 µm trim mirrors. The -40 °C columns
were run before that change, and hand DC sweeps of the static copies with the wider mirrors gave
the same mismatch there (0.33 % at tt and 0.41 % at slow). At 125 °C the mismatch exceeds 1 % only
near the top of the window, with the worst point at vdd - 0.3 V, and reaches 1.46 % at the
fast_hot_low crossing (see the note on the hot mismatch).

Lock detector (lockdet and lockdet_slide benches). A static error sets sample in the given number
of the four cycles read. The threshold is the error of the first set cycle while the error grows
by 80 ps a cycle, so the true threshold lies up to 80 ps below it. These figures are from the
schematics at commit bfc8b4b on 2026-12-24 (`--corner tt,slow,fast -j 1`), and every static error
read at the PFD pins was within 1 ps of its nominal value.

| figure | tt | slow | fast |
|---|---|---|---|
| static 0, +0.5, -0.5 ns | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| static +1.5, -1.5, +4, -4 ns | 4, 4, 4, 4 | 4, 4, 4, 4 | 4, 4, 4, 4 |
| threshold, ref ahead / div ahead (ns) | +1.04 / -1.12 | +1.12 / -1.20 | +0.88 / -0.96 |
| cycles above 1.5 ns left unset, of 25 | 0 / 0 | 0 / 0 | 0 / 0 |
| cycles below 0.5 ns set | 0 / 0 | 0 / 0 | 0 / 0 |

At tt the thresholds were +1.10 / -1.14 ns at -40 °C and +1.09 / -1.06 ns at 125 °C, again with no
missed and no false cycle (lockdet_slide with `--at temp=-40` and `--at temp=125`). Those two runs
predate the bench's own ref inverters for each case and were not repeated.

## Reference spur

The spur bench (benches/spur.py, bench spur) runs the bias, pfd, cp at code 3 and lf on transistors
around a phase-domain oscillator whose gain is measured at the same corner and sample. Each sample
runs two short decks, one after the other.

The gain deck (benches/spur_gain.sp) holds two copies of vco, capbank and coil_pi at the corner's
N = 32 band (11 at tt, 13 at slow, 8 at fast), fed by one bias block. One copy starts at the lock
voltage less 30 mV and the other 30 mV above it, and they swap at 24 ns. The frequency is read from
the tank's zero crossings from 10 to 24 ns and from 34 to 48 ns. Every copy carries its own
mismatch, so each gain is taken within one copy, and the mean of the two cancels the start drift
that both share. The lock voltage is where the line through the two points gives 2.000 GHz. The
copies carry no buffers or prescaler, so they run a few MHz above the loop bench's fit and lock
about 40 mV higher at tt.

The loop deck (benches/spur_loop.sp) integrates the measured gain into an excess phase and divides
it by 32. The divider's edge is a soft tanh that an sg13g2_inv_1 and an sg13g2_inv_4 square, as in
the loop bench's settling run, and the reference is made the same way, so both reach the PFD with
the same delay. vctrl is loaded by the capacitance at the lock voltage from the loop bench's fit
runs (1.69 pF at tt, 1.33 pF at slow, 1.77 pF at fast). The filter's nodes start at the lock
voltage, the PFD is enabled at 1 ns, and the first divider edge is placed 35 ps ahead of the first
reference edge at 4 ns. The loop runs 24 reference cycles to settle and 32 more that are read.

The spur is 20 log10(|Kvco| A / (2 fref)), where A is the amplitude of vctrl at 62.5 MHz. A is read
over each half (16 cycles) of the last 32 cycles after a straight trend is removed, and the larger
half is kept. The static offset is the mean of the ref edge less the div edge at the PFD's inputs
over the same cycles, positive when div leads.

| figure | meaning |
|---|---|
| ref_spur_dbc | the spur, judged by rows ref_spur (at most -42 dBc) and ref_spur_stretch (-45 dBc) |
| kvco_mhz_per_v, vlock_v | gain and lock voltage from the gain deck |
| gain_drift_mhz | frequency drift of each copy between the two readings |
| ripple_uv, ripple_spread_pct | A, and the difference between the two halves as a share of the larger |
| static_offset_ps, offset_spread_ps | static offset, and its peak-to-peak over the read cycles |
| vctrl_v | mean vctrl over the read cycles |

Run it with

    signoff sim signoff/pll.toml spur --corner tt --out build/spurrun
    signoff sim signoff/pll.toml spur --corner tt,slow,fast --samples 0 -j 2 --out build/spurcorners

The first command runs the row's 30 mismatch samples at tt. The figures below are from those two
commands on 2026-12-24, with commit 456bf40, on the schematics. With `-j 2` the 30 samples took
19.1 minutes of wall time and 38.1 CPU minutes.

| figure | tt, 30 samples (lowest / median / highest) | tt | slow | fast |
|---|---|---|---|---|
| ref_spur_dbc | -76.1 / -69.4 / -65.3 | -68.7 | -67.0 | -69.5 |
| kvco_mhz_per_v | -101.2 / -98.1 / -87.7 | -98.9 | -137.4 | -100.9 |
| vlock_v | 0.630 / 0.676 / 0.714 | 0.680 | 0.500 | 0.753 |
| ripple_uv | 195 / 450 / 711 | 465 | 408 | 417 |
| ripple_spread_pct | 0.5 / 8.2 / 36.5 | 9.4 | 4.3 | 5.1 |
| static_offset_ps | -10.7 / 16.4 / 51.6 | 12.2 | 5.5 | 7.9 |
| offset_spread_ps | 1.2 / 6.2 / 11.7 | 6.4 | 0.8 | 4.7 |
| CPU minutes | 1.24 / 1.27 / 1.32 | 1.30 | 1.22 | 1.36 |

Both rows are met in every sample, the worst at -65.3 dBc (sample 18). Some samples have not
settled within the read cycles (spreads up to 37 % in the ripple and 12 ps in the offset), and the
ripple falls as they settle, so the larger half overstates the settled spur. The gain deck and the
loop deck are separate runs, so their bias blocks draw their own mismatch from the same seed. The
oscillator copies lack the buffers' load, which raises the gain a little above the loop's own
and makes the spur figure slightly pessimistic.

## Drawn schematics

pfd, cp and lockdet are drawn with tools/schematic/draw.py from their descriptions in
cells/drawing/. Each drawing was compared with the label-grid sheet that it replaced, by the tool
itself (netgen and its own instance-by-instance check) and again by netgen alone:

    netgen -batch lvs "build/check/CELL.spice CELL" "build/netlist/CELL.spice CELL" \
      $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/check/CELL.out

where build/check/CELL.spice is the xschem netlist of the sheet before drawing (`git show` of
commit c30893b for pfd, 6e2690a for lockdet and eee5b47 for cp).

| cell | devices after merging | nets | netgen final result |
|---|---|---|---|
| pfd | 11 | 18 | Circuits match uniquely. |
| cp | 86 | 48 | Circuits match uniquely. |
| lockdet | 16 | 22 | Circuits match uniquely. |

The kit's netgen setup ignores the cparasitic wire loads, so the tool's instance check, which
passed for every cell, is the one that covers them.

## Open points

The trim never reaches its clamp during the acquisition case, which was the first pump's
failure. One cycle after the error ends it is still up to 1.42 % of the sink from its settled value
at the three corners (1.72 % at the fast process and 125 °C), and within 0.93 % a cycle later.
The wider trim mirrors moved the leading case at fast from -1.05 to -1.42 %. Most
of that is the replica node following mid, which moves about 50 mV during the error: 0.38 pF on
rep moving at 1 mV/ns needs about 1 % of the reference current, and the trim loop returns with a
time constant of about 25 ns. A smaller capacitor on rep lets the bias kicks of a railed output
through instead (0.22 pF gave 1.6 % at slow), and a replica of twice the size gave 2.0 % for the
leading case (hand runs of the pump bench's acquisition loops at slow).

The ±1 % match holds at the corners without device mismatch. Ten DC runs at tt with the kit's
mismatch models spread the up/down mismatch from -3.9 to +3.9 % (see the note on the mismatch
spread), mostly from the quarter-unit replica.

The pump loop bench settles at 25 to 26 ps with div ahead of ref at tt, where the pump bench's
zero-error charge predicts 9.5 ps. The two runs differ in the divider edge (a behavioural
oscillator's edge squared by kit inverters against a pulse source) and in the largest time step
(50 ps against 20 ps), and the cause is not settled.

The overlap is 287 ps at the fast corner, below the aim of 0.4 to 0.6 ns, because the reset path
follows the kit cells' delay over the corners.

The plan gives the pump 2.0 mW at tt, where it takes 1.73 mW. At the fast corner it takes
2.31 mW, of which the follower's two 200 µA tails are about 0.6 mW.
