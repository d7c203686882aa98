# Lock detector: threshold spread at the crossings

Seen: the static lockdet bench, which asks for no set cycle at ±0.5 ns and four of four at
±1.5 ns, missed three cases at the crossings. A nominal +1.5 ns (div behind ref) set no cycle at
slow_cold and at fast_worst_passives, and a nominal -0.5 ns set all four at slow_best_passives.
The sliding bench, whose error grows by 80 ps a cycle and is read at the PFD's own pins, found no
missed and no false cycle at any crossing. Its thresholds (the error of the first set cycle) were:

| condition | ref ahead | div ahead |
|---|---|---|
| slow_cold | 1.33 ns | -1.39 ns |
| fast_hot_low | 0.86 ns | -0.90 ns |
| slow_best_passives | 0.69 ns | -0.67 ns |
| fast_worst_passives | 1.42 ns | -1.46 ns |
| slow, fast (pump document) | 1.17, 0.94 ns | -1.15, -0.98 ns |

Those runs were `signoff sim benches/crossings.toml lockdet --corner ...` and the same with
lockdet_slide, at all four crossings with `-j 2`, on the schematics.

## Causes

The static bench set its errors at the sources. Its one ref inverter (sg13g2_inv_4) drove seven
PFDs, seven detectors and seven flip-flops, while each div had an inverter of its own, so ref
reached the PFDs late. A hand run of that deck with the edges measured at the PFD pins gave a
zero-error case of -166 ps at slow_cold, -157 ps at slow_best_passives and -91 ps at
fast_worst_passives. The nominal +1.5 ns was therefore 1.33 to 1.41 ns at the pins and the
nominal -0.5 ns was -0.59 to -0.67 ns, each within one 80 ps step of the sliding bench's threshold.
This was a fault of the bench and not of the detector.

The threshold itself is mostly the rppd and cap_cmim delay, which follows the passive corner and
not the transistor corner. Between slow and slow_best_passives, which differ in the passives
alone, it moves by 0.48 ns (ref ahead), and between fast and fast_worst_passives by 0.56 ns.
A crossing that pairs best-case passives with slow cells, or worst-case passives with fast cells,
takes the threshold towards the ends of the 0.5 to 1.5 ns window.

## Attempt 1: one driver a case in the benches

Change: in benches/lockdet.sp every case now has its own ref inverters (sg13g2_inv_1 into
sg13g2_inv_4) from the common ideal source, the same pair that drives its div. ref and div
each load one PFD pin and one lockdet pin, so both see the same drive and load. The sample
flip-flops are clocked from a separate pair of inverters (clk), as the logic is clocked from a kit
buffer of its own. The bench now also prints the error at the PFD pins for each case, from the
fifth ref and div edges (pins_*_error_ns). benches/lockdet_slide.sp got the same change, one ref
pair a case and clk for the flip-flops. The detector was not changed.

Runs, on the schematics at commit bfc8b4b, 2026-12-24:

    signoff sim benches/crossings.toml lockdet --corner slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives -j 1 --out build/ldx1
    signoff sim benches/crossings.toml lockdet_slide --corner slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives -j 1 --out build/ldx1s

The errors at the pins are now the nominal ones, within 1 ps at every crossing (0, ±0.500,
±1.500 and ±4.000 ns). Every static case passes at every crossing:

| figure | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|
| static 0, +0.5, -0.5 ns (of 4) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| static +1.5, -1.5, +4, -4 ns (of 4) | 4, 4, 4, 4 | 4, 4, 4, 4 | 4, 4, 4, 4 | 4, 4, 4, 4 |
| threshold, ref ahead / div ahead (ns) | +1.36 / -1.36 | +0.88 / -0.88 | +0.64 / -0.72 | +1.44 / -1.44 |
| missed and false cycles | 0 | 0 | 0 | 0 |

At the three corners (`signoff sim signoff/pll.toml lockdet --corner tt,slow,fast -j 1 --out
build/ld1` and the same with lockdet_slide into build/ld1s) every static case passes as before,
with thresholds of +1.04 / -1.12 ns at tt, +1.12 / -1.20 ns at slow and +0.88 / -0.96 ns at fast.

With equal edges the sliding error is a whole number of 80 ps steps, so each threshold lies
within 80 ps below the figure given. The threshold spreads from 0.64 to 1.44 ns, which is inside
the 0.5 to 1.5 ns window at every crossing. The tightest cases are slow_best_passives ref ahead
(at least 56 ps above 0.5 ns) and fast_worst_passives (at least 60 ps below 1.5 ns).

## Design

The detector was left as it is. Its threshold stays inside the window at every crossing once
the bench is mended, and a change to D would move lockdet_delay, which the model's lock_time and
the loop's lock flag use, and those benches were not run again here. A wider margin at the
crossings would need a delay that spreads less with the passives, for example a MOS capacitor in
place of the cap_cmim so that only the rppd follows the passive corner.
