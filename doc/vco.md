# Oscillator

The oscillator is a complementary cross-coupled LC oscillator. An NMOS pair and a PMOS pair drive
the tank nodes lp and ln, and a regulated PMOS tail from vdd feeds the PMOS pair through ptop. The
1.2 nH coil (coil_pi) is placed beside the cell. The tank capacitance is a fixed cap_cmim, the 4-bit
switched bank (capbank), four segments of MOS varactors on vctrl and a compensation pair on vtemp.
The frequency falls as vctrl rises.

## Tail

The bias block sinks 200 µA from vtail, taken from its temperature-flat pump reference. The
reference branch is a self-biased cascode: MD (280 µm by 0.5 µm) and its cascode MDC, with RC
(about 0.9 kΩ) between the cascode gate vtail and the mirror gate vg, so MD runs with I·R (about
0.17 V) across it. The tail MT is 23 times MD, about 4.7 mA.

Only about 0.28 V is left above ptop at 1.14 V, which is too little for a plain cascode. The tail
cascode MTC is therefore regulated. MR1 and MR2 (40 µm by 2 µm, gates on vtail) compare MT's drain
pc with MD's drain x, and the mirror MN3 and MN4 (6 µm by 4 µm) drives MTC's gate vcg, so that MT
keeps MD's drain-source voltage whatever the supply and the tank's common mode. At slow (1.14 V,
125 °C) MT runs with 0.17 V across it, at the model's saturation voltage (0.17 V), and MTC with
0.11 to 0.14 V, below its own. The regulation, not MTC's output resistance, holds the tail current,
which moves by about 0.5 %/V with the supply. MCL holds vcg near 0.45 V
while the oscillator starts, because the operating point puts ptop above x and would otherwise
leave vcg at ground for several hundred nanoseconds.

When en is low, three PMOS switches pull vg, vtail and vcg to vdd, and the tail, the offset ladder
and the gc feed carry no current.

## Varactors

Each varactor is an sg13_lv_nmos (rfmode=1, 0.5 µm long) with its gate on vctrl and its source and
drain coupled to a tank node through a 32 × 32 µm cap_cmim. The source and drain are biased through
2 kΩ of rppd from an offset, so the capacitance steps up where vctrl passes the offset plus a
threshold. Four segments with offsets spread across the window give a gain that stays within
about 1.2:1 over the middle of the window.

| segment | offset | varactor width, each side |
|---|---|---|
| 0 | 0 (vss) | 65 µm |
| 1 | 0.18 V (t1) | 45 µm |
| 2 | 0.36 V (t2) | 38 µm |
| 3 | 0.54 V (t3) | 38 µm |

The offsets come from a ladder of three 1.2 kΩ rppd steps fed by a cascoded copy of the reference
(about 150 µA). Both the copy and the ladder are referred to the bias block's flat reference and to
ground, so the offsets follow neither vdd nor temperature, and the ladder current is large enough
that the taps recover quickly from the charge that each vctrl step pushes into them. Each tap has a
30 × 30 µm bypass.

## Temperature compensation

With the offsets fixed and the tail flat, a fixed band still fell by about 11 MHz from -40 to
125 °C at tt in hand runs without the pair, mostly because the pairs' and the bank's capacitance grows with temperature and the
varactors' threshold falls. The compensation pair cancels this drift. Each side is an
sg13_lv_nmos varactor (50 µm by 0.5 µm) with its source and drain on vtemp and its gate coupled to
the tank through a 32 × 32 µm cap_cmim and biased from gc through 2 kΩ. gc is the top of two
diode-connected NMOS devices fed by a cascoded copy of the reference (about 40 µA), so it falls
with temperature and follows the NMOS threshold over process. As the temperature rises, vtemp rises
and gc falls, the pair's capacitance drops, and the frequency rises by about the amount the rest of
the tank loses.

The source and drain sit on vtemp directly rather than through a resistor. Biased through a
resistor, they passed the tank's common-mode step at start-up into vtemp, whose filter takes
microseconds to recover.

## Bank

Each bit is a pair of cap_cmim, one from each tank node, joined by a floating NMOS switch and pulled
to vss by two small NMOS devices when the bit is low. The switch gate is driven by the inverted bit
from an inverter inside the cell, so a low bit switches the pair in. Each plate is tied through
5 kΩ of rppd to a buffered copy of the bit, so a switched-out plate sits at vdd with its junctions
reverse biased. The buffer keeps the plates' current off the band lines, and the pull-downs switch
a pair in within about 5 ns, where the resistors alone took 40 ns.

| bit | cap_cmim, each side | switch | pull-downs |
|---|---|---|---|
| band0 | 11.8 × 11.8 µm | 20 µm by 0.13 µm | 1 µm |
| band1 | 16.7 × 16.7 µm | 40 µm by 0.13 µm | 2 µm |
| band2 | 23.6 × 23.6 µm | 80 µm by 0.13 µm | 4 µm |
| band3 | 33.4 × 33.4 µm | 160 µm by 0.13 µm | 8 µm |

The switches are twice as wide as in the first cut. At half this width their on-resistance made up
about half the tank's loss, and because their gates sit at vdd, the amplitude and with it the
frequency followed the supply.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| vco | lp, ln | inout | tank nodes |
| vco | vctrl | input | control voltage, 0.3 V to vdd - 0.3 V, frequency falls as it rises |
| vco | vtail | inout | reference node, the bias block sinks 200 µA |
| vco | vtemp | input | compensation level from the bias block |
| vco | en | input | high runs the oscillator |
| vco | vdd, vss | supply | 1.2 V ±5 % |
| capbank | lp, ln | inout | tank nodes |
| capbank | band3 to band0 | input | band code, band 0 is the lowest frequency |
| capbank | vdd, vss | supply | supply of the bit inverters and buffers |

Until the cells are drawn in layout, each schematic carries wire loads of 100 fF on lp and ln,
20 fF on every other port and 1 fF on every inner node.

## Testbench

The testbench (benches/vco.sp) places the vco, the capbank, coil_pi and the bias block, which feeds
vtail and vtemp. The bias block's other outputs sink from diodes of their consumers' size, and each
tank node carries 15 fF for the two buffer inputs. The band bits and en come through sg13g2_inv_1
inverters and vctrl through 1 kΩ of rppd.

Each temperature is one transient with 10 ps steps (50 a 2 GHz cycle), started by a 100 ps current
kick. vctrl is held at each of five points from 0.3 V to vdd - 0.3 V in turn (three points at the
temperature ends), and at each point every band is visited in Gray order, forwards and backwards in
turn, so that only one band bit toggles at a time and vctrl steps only where a pass ends. The first
band is read 160 ns after the kick, each band 10 ns after it is selected (28 ns after the band3
toggle in the middle of a pass) and each vctrl point 40 ns after its step, and the frequency is
taken over the last 5 ns of each dwell. The testbench runs the corner's own temperature and then
each of -40 and 125 °C that differs from it, and writes one waveform file for each. Hand runs of single bands that start 300 ns before the first reading and dwell
40 ns at each point (band 13 at slow, band 8 at fast) agree with the testbench within 0.7 MHz, the
testbench reading lower as its run goes on.

After the kick the frequency comes within 0.5 MHz of its final value at 100 ns and within 0.1 MHz
from 150 ns on (band 11, vctrl 0.6 V, tt, hand run of the testbench's circuit). The regulated tail
cascode, gc and the offset taps set this time. Start a transient of the oscillator with a 1 ps step
(`tran 1p T 0 10p`), because a first step of 10 ps fails to converge at some vctrl values and
temperatures.

The trapezoidal rule reads an LC tank's frequency low by its bilinear warping, 0.13 % at 10 ps and
2 GHz. The post-processing undoes the warping from the steps that the run took between the counted
crossings, as the model bench does, so the figures are the tank's frequency. Do not take the step
up to 20 ps, which moved the gain between points by up to 3.5 % at fast even with the warping
undone. The note 'Oscillator bench: CPU time' gives the runs behind the dwells and the step.

The post-processing (benches/measure/vco.py) reads the files and prints:

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 0 at vdd - 0.3 V and band 15 at 0.3 V, at the corner's temperature |
| overlap_min_mhz | least overlap of adjacent bands over the window |
| band_step_min_mhz, band_step_max_mhz | band steps at mid-window |
| temp_hold_margin_mhz | least margin of the band that the search picks at one temperature end, judged at the other |
| kvco_band_n32, kvco_band_n31 | bands that the search picks at the corner's temperature |
| kvco_half_n32_mhz_per_v, kvco_half_n31_mhz_per_v | gain over the weaker half of the window for those bands |
| half_span_n32_mhz, half_span_n31_mhz | smaller half-span h over the corner's temperature and both ends |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v, kvco_mid_mhz_per_v | gain of the N = 32 band between adjacent points, and next to mid-window |
| drift_mid_mhz, drift_max_mhz | fixed-band drift from -40 to 125 °C of the picked bands |
| lock_reach_v, kvco_lock_ratio | reach of lock from mid-window and the greatest over least gain within it |
| cvctrl_ff, cvctrl_min_ff, cvctrl_max_ff | capacitance at vctrl, mid-window and its range |
| amplitude_v | least differential peak swing over every band and point |
| power_mw | supply power of the oscillator at the N = 32 band, mid-window |

The search follows the shared rule with whole counts: the count is floor(f · 128 / 250 MHz), a
successive approximation over the band bits keeps a bit while the count is at most 32·N, the
neighbour above is compared, and the edge bands are counted again at the far window end. A band
that raises band_error counts as a negative margin. The hold margin is the least distance of the
target (N · 62.5 MHz) inside the band's range between 0.3 V and vdd - 0.3 V at the other
temperature end.

Where lock can fall is taken as mid-window plus or minus the sum of half the largest band step next
to the picked bands, 2 MHz of count resolution and the measured drift, divided by the weaker-half
gain. kvco_lock_ratio compares the gain within that reach on a cubic through the five points.

The capacitance at vctrl is the charge that the vctrl source delivers between the readings before
and after each step (40 ns after it), divided by the step, while the oscillator runs, so it is the
average over the cycle at the low frequencies that the loop filter sees. The charge at each reading
is its mean over the 5 ns window, because it ripples at the tank frequency.

Run it from the project root:

```
make netlists
signoff sim signoff/pll.toml vco --corner tt
```

A corner takes about 13 minutes at tt (three temperatures) and about 9 minutes at slow and fast
(two) on one core of this machine while it is shared (see the note 'Oscillator bench: CPU time').

## Measured results

Schematic with wire loads, `signoff sim signoff/pll.toml vco --corner NAME` on the cells of
commit 9ea9cad. Each column is one run at the corner's process, supply and passives. Figures at the
corner are at its own temperature. The hold margin, h and the drift also use the runs at -40 and
125 °C.

These runs had longer dwells, and their frequencies were read without undoing the trapezoidal
rule's warping, so they are 2 to 3 MHz low. The note 'Oscillator bench: CPU time' gives the figures
of the current bench at each corner.

| figure | tt | slow | fast | limit or aim |
|---|---|---|---|---|
| fmin_ghz, band 0 at vdd - 0.3 V | 1.811 | 1.758 | 1.863 | at most 1.925 |
| fmax_ghz, band 15 at 0.3 V | 2.114 | 2.063 | 2.158 | at least 2.015 |
| overlap_min_mhz | 25.6 | 19.5 | 30.3 | at least 1 |
| band step at mid-window (MHz) | 14.6 to 20.7 | 14.7 to 21.1 | 14.2 to 19.8 | |
| temp_hold_margin_mhz | 13.4 | 16.9 | 16.9 | at least 0 |
| band picked for N = 32, N = 31 | 10, 7 | 13, 10 | 8, 4 | |
| gain over the weaker half, N = 32 (MHz/V) | 78.2 | 80.2 | 72.6 | at least 65 |
| gain over the weaker half, N = 31 (MHz/V) | 74.5 | 75.8 | 68.1 | |
| h, N = 32 and N = 31 (MHz) | 21.9, 20.5 | 18.7, 18.0 | 21.2, 19.5 | at least 15.6 and 14.7 |
| gain between adjacent points, N = 32 band (MHz/V) | 69 to 87 | 72 to 88 | 66 to 86 | |
| gain next to mid-window (MHz/V) | 84.8 | 85.7 | 82.6 | about 75 |
| reach of lock from mid-window (V) | 0.18 | 0.20 | 0.19 | |
| kvco_lock_ratio | 1.14 | 1.18 | 1.18 | at most 1.25 |
| drift -40 to 125 °C, mid-window, N = 32 band (MHz) | -0.3 | +0.2 | -0.5 | |
| drift, largest over both bands and window ends (MHz) | 2.4 | 3.1 | 2.2 | at most 4 |
| cvctrl_ff, mid-window | 1647 | 1538 | 1829 | |
| cvctrl over the window (fF) | 1219 to 2106 | 1149 to 1959 | 1300 to 2329 | |
| amplitude_v, weakest band and point | 0.677 | 0.558 | 0.754 | |
| power_mw, oscillator alone | 6.13 | 5.17 | 7.30 | about 6 at tt |
| wall time of the run (s) | 1118 | 759 | 770 | |

The gain falls as vctrl rises and peaks a little below mid-window. At tt the N = 32 band (band 10)
runs at 2.0146, 2.0042, 1.9912, 1.9788 and 1.9676 GHz at vctrl 0.30, 0.45, 0.60, 0.75 and 0.90 V
(segment gains 69, 87, 82 and 75 MHz/V).
cvctrl rises with vctrl, from about 1.2 pF at 0.375 V to 2.1 pF at 0.825 V at tt, because more of
each varactor is inverted. It is the average over the cycle while the oscillator runs, and it is
the loop filter's last capacitor.

doc/img/tuning_tt.png shows every band at -40 and 125 °C from the tt run, drawn by
`python3 tools/plot_tuning.py build/sim-vco-tt/spec/vco/tt doc/img/tuning_tt.png --vdd 1.2`.

The tt run took 1118 s on a machine with seven other simulations running; an earlier tt run of the
same schedule took 830 s. The slow and fast corners run two temperatures and take about two
thirds of that.

## Supply pushing

Hand runs of the testbench's circuit at the bands that the search picks at each corner, with
vctrl held at mid-window and vdd stepped by ±12 mV, read 170 to 195 ns after the kick. The bias
block was either on the same supply or held at the nominal supply, which separates its share. The
cells are those of commit 9ea9cad.

| corner | band (N) | pushing, bias on the same supply (MHz/V) | pushing, bias held (MHz/V) |
|---|---|---|---|
| tt | 11 (32) | 0.0 | -1.3 |
| tt | 7 (31) | -1.3 | |
| slow | 13 (32) | +2.7 | +1.3 |
| slow | 10 (31) | +2.8 | |
| fast | 8 (32) | +2.7 | -1.7 |
| fast | 4 (31) | +0.3 | |

The ripple budget allows 1.5 MHz/V at the locked band, so the slow corner and band 8 at the fast
corner miss it. Three paths remain, and they partly cancel:

- vtemp follows vdd by 40 to 90 mV/V through the constant-gm core, and the compensation varactors
  turn that into +1.3 to +4.3 MHz/V.
- A switched-in bank pair pushes negatively, because its switch gate sits at vdd and its resistance
  falls as vdd rises.
- A switched-out pair pushes positively, because its plates sit at vdd and their junction
  capacitance falls as vdd rises.

At tt band 0 gives -3.3 MHz/V and band 15 +2.9 MHz/V (bias on the same supply, before the last
change of the bias core). The tail no longer contributes: the regulated cascode holds its current
within 0.5 %/V. The next step is a supply-independent vtemp (for example from the pump reference's
ΔVbe), which would remove the first path.

These are settled figures. Under the specified 1.5 MHz square ripple the tail current jumps by
about 1 % at every supply edge and recovers over 20 to 60 ns, because the regulated cascode's gate
follows the supply far more slowly than the edge, and the tank's frequency follows the tail
current. The model bench's ripple run therefore gives supply_dj well above its limit at every
corner (note 'Supply ripple: the tail current jumps at every supply edge').

## Drawing

The sheets are drawn from cells/drawing/vco.py and cells/drawing/capbank.py with the project's
drawing tool:

```
python3 tools/schematic/draw.py draw vco
python3 tools/schematic/draw.py draw capbank
```

Each run netlisted the drawn sheet and the sheet it replaced, which held the same devices joined
only by labels, and compared them with netgen and the kit's setup ("Circuits match uniquely") and
instance by instance (every instance kept its nets and parameters), before it replaced the sheet.
The results above are from the drawn sheets.
