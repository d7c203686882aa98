# Loop decks stalled at the operating point

The oscillator fit of the loop bench hung for over six minutes at vctrl = 0.81 V, and the next
attempt stopped with "Transient op failed, timestep too small" at 0.39 V. Both came from the
operating point: gmin and source stepping failed, and ngspice fell back to its slow transient
operating point, which did not always converge.

Cause: the dynamic nodes of the prescaler and the counters have no path to a supply at dc, so the
matrix is close to singular there. An `.ic` on the tank nodes made it worse.

Fix: the loop decks set `.option rshunt=1e12` (1 pA at 1 V on every node, far below any leakage in
the design), and the tank is started by a 200 µA, 200 ps current kick instead of an `.ic`. The
operating point of the fit deck then took 3 s instead of 10 to 15 s, and every fit point ran.
