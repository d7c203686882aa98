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
