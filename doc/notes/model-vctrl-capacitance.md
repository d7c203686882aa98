# Model bench: capacitance at vctrl moved with the oscillator's phase

Seen: the model bench took the capacitance at vctrl as the difference of the integrated vctrl
current of two oscillator runs, one with a 20 mV step of vctrl and one without, over the 9 ns after
the step. At tt it gave 1.93 pF at 27 °C (`signoff sim signoff/pll.toml model --corner tt`) and
1.10 pF at -40 °C (`signoff sim signoff/pll.toml model_loop --corner tt --at temp=-40`), both at a
lock point of 0.668 V, where the oscillator bench gives about 1.7 pF. Phase margin, which the
capacitance enters as part of C3, moved from 63.6 to 67.7° between the two.

Cause: the varactors carry a current at the oscillator frequency and its harmonics whose charge
swings by several hundred femtocoulombs each cycle, against 36 fC for the step itself. After the
step the two runs oscillate at frequencies 1.6 MHz apart, so their phases part, and the integral
over a window that ends at an arbitrary phase keeps a fraction of that swing.

Fix: the charge of each run is read at its own rising zero crossings of the tank, where the swing
is the same every cycle, from the last crossing before the step to the last one in the run, and the
flat run's charge over the same span is subtracted to remove the drift of the varactor bias
(`step_capacitance` in benches/measure/charge.py, shared with the loop bench). The same runs then
gave 1.78 pF at tt and -40 °C, and the six model_loop runs 1.25 to 1.95 pF (higher where the lock
point lies higher in the window, as the oscillator bench's curve does).
