# Loop bench: model agreement closer to its limit with the measured vctrl load

Seen: with the settling run's behavioural oscillator loaded by the capacitance at vctrl that the
fit runs now measure (1.61 pF at tt, taken over whole tank cycles), model_error_pct at tt rose
from 6.3 % in the whole run of 2026-12-22, when the load was the former 691 fF, to 17.8 % and
18.2 % in two hand runs of `signoff sim signoff/pll.toml loop --corner tt` on 2026-12-23 (the second
on the CML retime's cells). The limit is 20 %, so the margin is thin.

Cause, not traced: the loop model takes its C3 from the block measurements' own vctrl step at the
lock point (1.90 pF in the second run) and the settling run takes the fit runs' charge against
vctrl (1.69 pF at its lock voltage), so the two loads differ by about 12 %. Whether that
difference or another part of the model accounts for the 18 % has not been run, and no run
compared the responses with both taking the same load.

Fix: none yet. The next step is one settling run and one model step with the same charge table,
which separates the load from the rest of the model.
