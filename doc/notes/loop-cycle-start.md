# Cycle run not started in lock

At the slow corner the cycle run's oscillator was 88 mV of vctrl away from the frequency that the
settling run had locked, so the phase error grew during the ten cycles and correction_ok was 0.
At tt a later hand run of the same start had the whole loop's oscillator 2,600 ppm fast while the
detector was still off, and the phase error of ten cycles ran from +150 ps to -129 ps.

Cause: three effects, each of a few MHz, all seen by hand runs at tt on the first-cut cells.

- The oscillator's frequency drifts for a few hundred nanoseconds after it starts, while the
  varactors' bias settles. An oscillator run at 0.67 V (band 10) gave 2.0196 GHz at 20 ns,
  2.0177 GHz at 90 ns and 2.0160 GHz at 290 ns, with a time constant of about 90 ns. The fit
  counted 6 to 12 ns after the start, and the cycle window begins about 90 ns after it.
- vctrl carries 140 mV pp of the varactors' ripple at the oscillator frequency. An ideal source on
  vctrl removes it and the frequency changes: at 0.39 V the fit gave 1.9959 GHz with the source on
  vctrl and 2.0007 GHz with the source behind the filter cell.
- The whole loop with the detector off still differs from the fitted oscillator: at 0.39 V it ran
  2,551 ppm slow over the cycle window.

Fix: the fit drives vctrl through the filter cell, and counts from 30 to 50 ns. The cycle start is
then found on the whole loop itself. A free run with the detector off spans the cycle window from
the settled control voltage, and a second one from that voltage moved by the frequency error over
the fitted gain. The start is the secant's zero, and the reference is placed ahead of the second
run's divider edge, moved by the secant's last small step. Every one of these runs, and the cycle
run, takes the same convergence aid, because another operating point moves the divider's edges.
Where the cycle run must start from a power-up, the free runs are power-ups too. A shorter second
run (to 110 ns) gave a wrong local gain at the slow corner's power-up, where the early frequency
still moves with the start, so both runs span the whole window.
