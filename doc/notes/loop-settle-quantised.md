# Settling run that never settled

The first settling run at tt (transistor bias, PFD, pump and filter, oscillator and divider
behavioural) wandered for 4 µs with the phase error near -1.9 ns and vctrl swinging between the
rails. Its divider periods were 16.000 ns for several cycles in a row while vctrl sat at 0.33 V,
where the fitted oscillator runs 15 MHz slow.

Cause: the behavioural divider was a tanh of gain 20 on the excess phase, an algebraic source with
edges of about 130 ps, and the run allowed 250 ps steps. The time step control never looked at that
edge, so the divider's edges fell on the time grid and the loop saw a quantised phase.

Fix: the tanh gain is 3, which gives edges of about 0.8 ns that the steps resolve, and the kit
inverters behind it square the edge as before.
