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
100 MOhm and 10 MOhm shunts, and more gmin and source steps; none found both operating points.
(Runs in which gmin alone was raised seemed to run one point, but their folders held the failed
run's point file, so they are not counted.) In a clean folder, the deck's 1 GOhm shunts with gmin
raised to 1e-10 S (100 pA at 1 V across each junction) ran both points without an error.

Likely cause: not settled. The chain adds the prescaler's and retime's dynamic nodes, which have
no dc path, to a deck that converges without them. The loop bench meets the same problem at the
slow corner (125 °C) and solves it by finding one operating point with a 10 MOhm shunt and holding
every later run at it.

Fix: the chain deck (benches/blocks.py) now has `.option rshunt=1e9 gmin=1e-10`. The three loop rows
also moved to bench model_loop, which measures only what the loop equations use and never runs the
chain deck, so their runs at -40 °C no longer depend on it. `signoff sim signoff/pll.toml model_loop
--corner slow --at temp=-40` (schematics with wire loads) gave bandwidth 2.13 to 2.21 MHz and phase
margin 67.8° there. The chain deck now runs only in bench model, at each corner's own conditions
(tt at 27 °C, slow at 125 °C, fast at -40 °C).
