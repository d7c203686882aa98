# Model bench: no operating point for the chain deck at slow with the CML retime

Seen: `signoff sim signoff/pll.toml model --corner slow --out build/model_slow1` (and again as
build/model_slow2 with the nbias filter) stopped at tuning_chain. Its log gives "source stepping
failed", then "Transient op failed, timestep too small" on the bias block's pnp, and the second
run had not finished after 14 minutes. Before the CML retime the same deck converged at slow.

Cause: not found. The same deck with its control block cut to a plain `op` at 125 °C (band 0,
vctrl 0.6 V) converges by source stepping, with both CML latches balanced at 0.73 V, with or
without a .nodeset on the latch outputs. The run that fails steps the supply by 12 mV at the
band and vctrl of the lock point.

Tried by hand on a copy of the failed deck (both supply points at slow): 100 MOhm shunts with gmin
at 1e-10 S, and more gmin and source steps, failed in the same way (the second on node nbias);
10 MOhm shunts ran both points. A .nodeset of every node from an operating point with 10 MOhm
shunts did not help the 1 GOhm deck, but holding only the prescaler's and retime's nodes did.

Fix: the chain deck (benches/blocks.py) first finds one operating point with 10 MOhm shunts
(tuning_chain_start, 3 s) and then runs with its own 1 GOhm shunts and gmin, with the prescaler's
and retime's nodes held at that point by .ic, as the loop bench holds its divider. The 10 MOhm
shunts never reach the transient, where they would load the dynamic nodes. `signoff sim
signoff/pll.toml model --corner slow` then ran the chain deck in 85 s and gave supply_dj = 9.26 ps
with the chain at -0.225 ps/mV (schematics with wire loads).
