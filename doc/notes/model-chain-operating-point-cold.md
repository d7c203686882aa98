# Model bench: no operating point for the oscillator and divider chain when slow and cold

Seen: in the whole sign-off run of 2026-12-22 (`signoff run signoff/pll.toml -j 6 --out
build/signoff-full`, commit bd6d42c) the model bench's run at the slow corner and -40 °C (ss,
1.14 V, worst-case passives) stopped at its deck tuning_chain, the oscillator with its bank, coil,
bias, both buffers, the prescaler and retime, used for the divider chain's supply slope. ngspice's
operating point failed through gmin and source stepping, and the transient operating point
stopped at 'timestep too small' on the bias block's PNP (xbias.xq0). The decks of the same run
before it converged, among them tuning_basis, tuning_fine and tuning_lock, which hold the same
bias, oscillator and buffers with an inverter in place of the prescaler and retime. So loop_bandwidth_low,
loop_bandwidth_high and phase_margin have no figure in that one of their six runs; the other five
meet them (bandwidth 2.03 to 2.28 MHz, phase margin 60.6 to 67.7°).

Tried by hand on a copy of the failed deck, both points at -40 °C: 1 GOhm shunts removed, 10 GOhm,
100 MOhm and 10 MOhm shunts, and more gmin and source steps. None found both operating points; with
gmin raised to 1e-10 or 1e-11 one of the two points ran.

Likely cause: not settled. The chain adds the prescaler's and retime's dynamic nodes, which have
no dc path, to a deck that converges without them. The loop bench meets
the same problem at the slow corner (125 °C) and solves it by finding one operating point with a
10 MOhm shunt and holding every later run at it.

Fix: not made yet. The same held-operating-point start as the loop bench's, or a power-up of the
chain deck with the bias started first, are the next steps. The three rows stay on the pending list
until the run at slow and -40 °C gives its figures.
