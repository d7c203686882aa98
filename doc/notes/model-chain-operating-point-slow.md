# Model bench: no operating point for the chain deck at slow with the CML retime

Seen: `signoff sim signoff/pll.toml model --corner slow --out build/model_slow1` (and again as
build/model_slow2 with the nbias filter) stopped at tuning_chain. Its log gives "source stepping
failed", then "Transient op failed, timestep too small" on the bias block's pnp, and the second
run had not finished after 14 minutes. Before the CML retime the same deck converged at slow.

Cause: not found. The same deck with its control block cut to a plain `op` at 125 °C (band 0,
vctrl 0.6 V) converges by source stepping, with both CML latches balanced at 0.73 V, with or
without a .nodeset on the latch outputs. The run that fails steps the supply by 12 mV at the
band and vctrl of the lock point.

Fix: none yet. supply_dj has no figure at slow on the CML retime.
