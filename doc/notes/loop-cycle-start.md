# Cycle run not started in lock

At the slow corner the cycle run's oscillator was 88 mV of vctrl away from the frequency that the
settling run had locked, so the phase error grew during the ten cycles and correction_ok was 0.

Cause: the oscillator's frequency drifts for a few hundred nanoseconds after it starts, while the
varactors' bias settles. A 300 ns run of the oscillator deck (benches/loop_fit.sp by hand, band 10,
vctrl 0.67 V, tt, first-cut cells) gave 2.0196 GHz at 20 ns, 2.0177 GHz at 90 ns and 2.0160 GHz
at 290 ns, with a time constant of about 90 ns. The fit measured its points 6 to 12 ns after the
start, and the cycle run enabled the detector about 90 ns after the start, so neither saw the
frequency at which the other ran.

Fix: one more oscillator run at the settled control voltage spans the same window as the cycle
run (from 90 ns for ten reference periods), and the cycle run starts at the control voltage moved
by that run's frequency error over the fitted gain. Where the cycle run must start from a power-up,
the start run is a power-up too. The find pass and the cycle pass now use the same convergence
aid, because a different operating point moves the divider's edges. The fit points are measured
from 30 to 50 ns.
