# Loop bench: model agreement closer to its limit with the measured vctrl load

Seen: with the settling run's behavioural oscillator loaded by the capacitance at vctrl that the
fit runs now measure (1.61 pF at tt, taken over whole tank cycles), model_error_pct at tt rose
from 6.3 % in the whole run of 2026-12-22, when the load was the former 691 fF, to 17.8 % and
18.2 % in two hand runs of `signoff sim signoff/pll.toml loop --corner tt` on 2026-12-23 (the second
on the CML retime's cells). The limit is 20 %, so the margin was thin.

## Cause

The loop model and the settling run did not describe the same oscillator. The model took its
band from the block measurements' tuning decks, and the settling run takes the loop bench's six
fit runs. At tt in band 11 the two differ by about 3.3 MHz (1,600 ppm) at 0.6 V, and by about 8 %
in slope. With the curve shifted, the model starts the step with a frequency error that the
settling run does not have, and its response carries an acquisition on top of the phase step.

The parameter files of the two runs were mixed and the model step run again against the same
settling run (build/loop-step, tt, 2026-12-23). The model takes about a second, so every mix ran.

| model's parameters | model_error_pct |
|---|---|
| block measurements (as in the CI run of 2026-12-23) | 18.21 |
| block measurements with the fit's curve | 2.49 |
| block measurements with the fit's C3 | 19.50 |
| pump, filter and overlap measured, the fit's curve and C3 | 3.41 |
| the same with the block measurements' curve | 19.50 |
| the same with the fit's curve raised by 3.3 MHz | 14.73 |

The load at vctrl moves the figure by about one point. The curve moves it by about 16.

## Fix

The loop bench now writes the model's parameter file from the settling run's own oscillator. The
band that the step runs in is the fit's six points, C3 is the filter's own plus the fit's
capacitance at the settled vctrl, and div_delay is the settling run's own divider delay. Pump,
filter, preset levels and the detector's overlap are still measured on transistors at the corner
(note 'Loop bench cost'). At tt model_error_pct is 3.41 % (the last line of the table).

The comparison therefore judges the loop's dynamics, the pump, filter and detector against the
model's equations, with one oscillator on both sides. It no longer compares the block
measurements' tuning decks with the fit runs. That 1,600 ppm difference is the same kind as the
1,281 ppm by which the settling run's fitted oscillator misses the whole transistor deck, and the
free runs before the cycle run correct it there. The model bench and model_loop still take their
tuning from the block measurements.
