# Prescaler: OUT too late in divide-by-5 when slow and cold

Seen: at the slow_cold crossing (ss, 1.14 V, -40 °C, worst-case passives) the order bench gives
mc0_ok = 1 and mc1_ok = 0, so row prescaler_order_mc1 is missed. Every one of the 8 divide-by-5
periods fails on the same edge: OUT falls 428 ps after the input rise that starts the period,
11.3 ps after the next input rise (input edge 2), where the published order puts it before that
edge. Division itself is right, since each period is 2.083 ns (five input periods).

The same path in the same bench at the other corners:

| corner | CKx fall | OUT2 fall | OUT fall | margin to input edge 2 |
|---|---|---|---|---|
| tt | 59 ps | 187 ps | 313 ps | 104 ps |
| slow | 78 ps | 246 ps | 416 ps | 0.04 ps |
| slow_best_passives | 77 ps | 246 ps | 413 ps | 3.1 ps |
| slow_cold | 78 ps | 252 ps | 428 ps | -11.3 ps |

Times are from the input rise that starts a divide-by-5 period, read from order.txt of
`signoff sim benches/crossings.toml prescaler_order --corner slow_cold,slow_best_passives` and
`signoff sim signoff/pll.toml prescaler_order --corner tt,slow`, on the schematic. With mc low the
margin is 27.4 ps at slow and 18.2 ps at slow_cold.

Likely cause: the divide-by-5 period starts with the release of a held CKx through the B leg, and MCx
rises on OUT2 in the same half period, so OUT2 and then OUT fall later than with mc low. At ss
and 1.14 V the toggle flip-flops are slower at -40 °C than at 125 °C (OUT2 6 ps and OUT 6 ps
later), because the low supply leaves little gate overdrive and the threshold rise outweighs the
mobility gain. The slow corner passes with no margin to speak of, so the cold crossing tips it
over.

Fix: none made here, since the crossings change no design. The OUT2-to-OUT stage (170 to 176 ps
at ss) is the one to speed up, as in the note 'Prescaler: OUT too late at the slow corner'. Until
it is mended the crossing belongs on the pending list.

Since the layout: signoff/pll.toml simulates the extracted prescaler, whose out net carries 9.9 fF
of wiring against the schematic's 20 fF estimate. The same crossing then gives mc1_ok = 1, with OUT
falling 27.0 ps ahead of input edge 2 at slow_cold and 23.7 ps ahead at the slow corner
(`signoff sim benches/crossings.toml prescaler_order --corner slow_cold` and `signoff sim
signoff/pll.toml prescaler_order --corner slow`, 2026-12-23). No device on this path was resized,
so the margin comes from the drawn wiring. With the HT register's P stage later widened to 2.5 µm
(note 'Prescaler: divide-by-6 in the divider at slow on the extracted cell') the margins are
31.5 ps and 31.1 ps.
