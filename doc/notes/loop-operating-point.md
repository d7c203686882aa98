# Loop decks stalled at the operating point

The oscillator fit of the loop bench hung for over six minutes at vctrl = 0.81 V, and the next
attempt stopped with "Transient op failed, timestep too small" at 0.39 V. Both came from the
operating point: gmin and source stepping failed, and ngspice fell back to its slow transient
operating point, which did not always converge.

Cause: the dynamic nodes of the prescaler and the counters have no path to a supply at dc, so the
matrix is close to singular there. An `.ic` on the tank nodes made it worse.

Fix: the loop decks set `.option rshunt=1e9`, and the tank is started by a 200 µA, 200 ps current
kick instead of an `.ic`. With 1 TΩ the fit deck's operating point took 3 s instead of 10 to 15 s,
but the whole loop's operating point still failed after 300 s. With 1 GΩ it converged in 7 s. The
shunts draw 1 nA at 1 V, which moves the lock point by well under 0.1 ps through the filter's
three nodes and droops a 2 fF dynamic node by about 0.5 mV over a nanosecond.
