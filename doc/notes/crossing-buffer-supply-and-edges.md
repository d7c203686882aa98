# Buffers at the crossings: supply slope and divbuf edges

Seen: the rows clock_duty and clock_edges hold at every crossing, but the buffers miss the
document's other limits at three of the four. From `signoff sim benches/crossings.toml buffer
--corner slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives -j 2` on the schematics:

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|
| ps_per_mv | at most 0.05 | 0.140 | 0.069 | 0.157 | 0.044 |
| div_ps_per_mv | part of 0.08 for the chain | 0.172 | 0.067 | 0.189 | 0.049 |
| div_edge_ps | at most 40 | 44.8 | 44.9 | 61.8 | 29.4 |

The slow corner already misses the same three (0.133, 0.162 and 61.1). New at the crossings are
the misses of the fast process at 1.14 V and 125 °C, where the fast corner meets all three, and
slopes at slow_best_passives and slow_cold that are larger than at the slow corner.

Likely cause: the final inverter, as in the note 'Buffer delay moves with the supply'. The
crossings that miss are the ones at 1.14 V, where the final inverter has the least overdrive and
its delay follows the supply most. At slow_best_passives the best-case rppd also lowers the CML
loads and with them the swing into the pre-driver, so divbuf's edge is slower there than at the
slow corner although its wire load is 18 % smaller.

Fix: none made here, since the crossings change no design. The cases join the buffers' open
points. Note that the buffer testbench biases both buffers from a stand-in, while the bias block's
ibuf spreads from 37 µA (slow_cold) to 83 µA (fast_hot_low) at the crossings, so the buffers' own
figures do not include that spread.
