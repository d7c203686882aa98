# Oscillator: drift over temperature at the slow process with best-case passives

Seen: at the slow_best_passives crossing (ss, 1.14 V, best-case rppd, cap_cmim and hbt) the
oscillator bench gives drift_max_mhz = 5.26, the largest change of a fixed band's frequency between
-40 and 125 °C over the two searched bands and both window ends, against the 4 MHz of the
oscillator's document. At mid-window on the N = 32 band (band 5) the drift is +2.02 MHz. The hold
margin (row band_temperature_hold) is still met there, at 10.0 MHz. The three sign-off corners
give 2.2 to 3.1 MHz. The run is `signoff sim benches/crossings.toml vco --corner
slow_best_passives,fast_worst_passives -j 2` on the cells of commit bd6d42c.

Likely cause: not settled by a run. The compensation varactors on vtemp were sized against the
drift at the three corners, where the slow process comes with worst-case passives. With best-case
cap_cmim the whole bank is smaller, so the search picks low bands (band 5 for N = 32, band 1 for
N = 31), with more of the bank switched in than at any sign-off corner. The bank's switches and
their junctions then make a larger share of the tank's temperature slope, which the compensation,
fixed for every band, does not follow. A split of the drift into the bank's and the varactors'
shares at this crossing would test this.

Fix: none made, since the crossings change no design. The drift limit is the plan's budget inside
the band rule, and the row that it feeds (band_temperature_hold) is met with 10 MHz to spare. A
compensation whose slope follows the band (a bank-dependent share of the vtemp varactor) would
flatten the low bands. The item stays on the pending list as vco-drift-crossing.

## Attempts

### Attempt 1: the bank's share of the drift

No design was changed. The drift was split by hand runs of a reduced deck (build/quick, not
committed): the oscillator bench's circuit with one band held and vctrl stepped over ten points
from 0.3 V to 0.84 V, 40 ns apiece, read over the last 5 ns as the bench does, at the
slow_best_passives process, supply and passives and at -40 and 125 °C. The cells are those of
commit e21bc1c with the varactor change of the note 'Oscillator: gain falls at the bottom of the
window when slow and cold' (attempt 3), on 2026-12-24, one ngspice thread a run, 2.5 to 2.9 CPU
minutes each. Band 5 has two bank pairs switched in, and band 15 has none.

| vctrl (V) | 0.30 | 0.36 | 0.42 | 0.48 | 0.54 | 0.60 | 0.66 | 0.72 | 0.78 | 0.84 |
|---|---|---|---|---|---|---|---|---|---|---|
| band 5, drift from -40 to 125 °C (MHz) | +3.95 | +3.22 | +2.46 | +1.87 | +1.66 | +1.90 | +2.49 | +2.93 | +3.13 | +3.45 |
| band 15, drift from -40 to 125 °C (MHz) | +6.58 | +5.69 | +4.84 | +3.98 | +3.24 | +3.01 | +3.58 | +4.36 | +4.71 | +5.08 |

The drift is positive at every point, so the tank is overcompensated at this crossing. It is
largest with the whole bank switched out, and the switched-in pairs pull it down by 1.1 to
2.6 MHz. The guess above had the sign wrong: the bank does not add drift that the compensation
misses, it takes away part of the compensation's excess. A bank-dependent share of the
compensation would therefore have to give the high bands less, not the low bands more. The excess
is smallest near mid-window and largest at the window ends.

That varactor change was not kept (see the other note), so this split is of attempt 3's cells and
not of today's, whose compensation is the same but whose segments are smaller. The oscillator
bench was not run at slow_best_passives with the attempt's varactors, so the row's figure
of 5.26 MHz is still that of the cells of bd6d42c. The next step is that run. A smaller
compensation pair would lower this excess, but at tt, slow and fast the mid-window drift is already
within 0.8 MHz of zero, so it would move those corners negative by about as much.
