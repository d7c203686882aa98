# Lock detector: threshold spread at the crossings

Seen: the static lockdet bench, which asks for no set cycle at ±0.5 ns and four of four at
±1.5 ns, misses three cases at the crossings. A nominal +1.5 ns (div behind ref) sets no cycle at
slow_cold and at fast_worst_passives, and a nominal -0.5 ns sets all four at slow_best_passives.
The sliding bench, whose error grows by 80 ps a cycle and is read at the PFD's own pins, finds no
missed and no false cycle at any crossing. Its thresholds (the error of the first set cycle) are:

| condition | ref ahead | div ahead |
|---|---|---|
| slow_cold | 1.33 ns | -1.39 ns |
| fast_hot_low | 0.86 ns | -0.90 ns |
| slow_best_passives | 0.69 ns | -0.67 ns |
| fast_worst_passives | 1.42 ns | -1.46 ns |
| slow, fast (pump document) | 1.17, 0.94 ns | -1.15, -0.98 ns |

The runs are `signoff sim benches/crossings.toml lockdet --corner ...` and the same with
lockdet_slide, at all four crossings with `-j 2`, on the schematics.

Likely causes:
- The static bench sets its errors at the sources. Its one ref inverter (sg13g2_inv_4) drives
  seven PFDs, seven detectors and seven flip-flops, while each div has an inverter of its own, so
  ref reaches the PFDs late. A hand run of the deck that signoff wrote, with the edges measured at
  the PFD pins, gave a zero-error case of -166 ps at slow_cold, -157 ps at slow_best_passives and
  -91 ps at fast_worst_passives. The nominal +1.5 ns was therefore 1.33 to 1.41 ns and the nominal
  -0.5 ns was -0.59 to -0.67 ns, each within one 80 ps step of the sliding bench's threshold.
- The threshold is mostly the rppd and cap_cmim delay, which follows the passive corner and not
  the transistor corner. Between slow and slow_best_passives, which differ in the passives alone,
  it moves by 0.48 ns, and between fast and fast_worst_passives by the same amount. A crossing that
  pairs best-case passives with slow cells, or worst-case passives with fast cells, takes the
  threshold towards the ends of the 0.5 to 1.5 ns window.

Fix: none made here. The static bench would judge the detector rather than its own ref buffer if
each PFD had its own ref inverter, or if the error were measured at the pins as lockdet_slide does.
The threshold itself keeps inside the window at every crossing, but at fast_worst_passives the
first set cycle lies only 0.04 ns below 1.5 ns. A wider margin needs a delay that spreads less
with the passives.
