# Supply ripple jitter above its limit

Seen: the model bench in the whole sign-off run of 2026-12-22 (`signoff run signoff/pll.toml -j 6
--out build/signoff-full`, schematics with wire loads, commit bd6d42c) gives supply_dj of
13.8 ps at tt, 15.6 ps at tt and -40 °C, 20.2 ps at slow and 9.5 to 11.0 ps at fast, against
8 ps. The bench takes the worse of both signs of the oscillator's pushing at each corner.

| corner | oscillator pushing (MHz/V) | clkbuf (ps/mV) | divider chain (ps/mV) | supply_dj (ps) |
|---|---|---|---|---|
| tt, 27 °C | -2.34 | -0.062 | -0.383 | 13.8 |
| tt, -40 °C | +3.07 | -0.069 | -0.423 | 15.6 |
| slow | +0.56 | -0.116 | -0.630 | 20.2 |
| fast, -40 °C | +1.90 | -0.043 | -0.248 | 9.5 |

The plan's budget is 1.5 MHz/V for the oscillator, 0.05 ps/mV for clkbuf and 0.08 ps/mV for the
divider chain. The divider chain (divbuf and retime on divbuf's clock) is five to eight times its
share, and through the loop it is the larger part of the figure.

Attempts, each recorded with its run:

1. First-cut cells: 114 ps at tt (model bench, dry run before the rework; note 'Supply ripple on the
   first-cut cells'). The tail and the varactor ladder followed the supply.
2. Tail and varactor offsets referred to the constant-gm core, div retimed on the oscillator clock
   (the cells now committed): 15.8 ps at tt by hand, and the sign-off figures above.
3. The divider chain's CMOS stages, five changes in hand copies of the push bench at tt (note
   'Divider chain still moves with the supply'): the best that keeps CMOS stages is -0.295 ps/mV,
   and a CML retiming flip-flop on divbuf's CML clock gives -0.072 ps/mV at tt and -0.050 at fast.
   None of them is built into the cells, so no supply_dj figure exists for them.

4. The CML retime built into the cells (divbuf's third stage on ckp and ckn, retime's CML
   master-slave pair after its first flip-flop): `signoff sim signoff/pll.toml model --corner tt`
   gave 5.54 ps with the chain at -0.083 ps/mV (commit 2adf745, before the nbias filter), and
   `--corner fast` 3.62 ps with -0.043 ps/mV. At slow, once the chain deck was held at a first
   operating point (note 'Model bench: no operating point for the chain deck at slow with the CML
   retime'), `signoff sim signoff/pll.toml model --corner slow` gave 9.26 ps with the chain at
   -0.225 ps/mV, the oscillator's pushing at +0.54 MHz/V and the worse sign of pushing taken.

Fix: the row is met at tt and fast and missed at slow by 1.3 ps, where the chain moves 2.8 times
the plan's 0.08 ps/mV. What is left of the slope is the CML-to-CMOS stage and the div inverter
(note 'CML retime: the div edge still moves with the supply at slow'), and six output stages
tried by hand did not bring it under 0.08 ps/mV there. The oscillator's pushing at slow is
already small, so it is not the lever at that corner. The row stays on the pending list with its
best figure, 9.26 ps at slow.

5. refbuf, the reference receiver, as the PFD's reference path (the fifth built attempt). Its last
   stages copy retime's output path, so the supply moves both PFD inputs alike, and the model bench
   now takes the lock point's slope (both paths' delay difference at the PFD's inputs plus the
   PFD's and pump's zero-charge offset) in place of the divider chain's. Hand runs of
   `signoff sim signoff/pll.toml model --corner CORNER` on 2026-12-24 (commit 3bd77ce, schematics)
   gave the lock point at -0.011, -0.025 and -0.004 ps/mV and supply_dj at 3.63, 3.86 and 2.96 ps
   at tt, slow and fast (note 'Lock point's slope with the supply'). At slow the div path moves
   -0.243 ps/mV and refbuf's -0.264, so the path part is +0.021, and the PFD and pump add -0.046.
   The row is met at every corner. Left open: refbuf is not yet wired into spice/pll.spice and the
   loop bench's runs, and the spread of the slope over mismatch samples is not run (pending items
   refbuf-top-level and lock-point-spread).

These figures took the oscillator's settled DC pushing. The model bench now runs the oscillator
under the ripple itself, and the row is missed at every corner (note 'Supply ripple: the tail
current jumps at every supply edge').
