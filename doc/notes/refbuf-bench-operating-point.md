# refbuf bench: no operating point with refbuf's en low at ss and -40 °C

Seen: the refbuf bench first ran its parking cases as separate transients, each from a new
operating point after `alter` of refbuf's enable. At the slow_cold crossing (`signoff sim
benches/crossings.toml refbuf --corner slow_cold`, schematic, 2026-12-24) the operating point
with en low failed ("Transient op failed, timestep too small"), and the bench printed nothing for
that case.

Cause: not found. The first operating point of the same deck, with en high, passes there after
gmin stepping.

Fix: the bench runs one transient from the first operating point. refbuf's en is taken low from
30 to 62 ns, and its nbias is switched from divbuf's nbias to 0 V from 62 ns, so no second
operating point is needed.
