# Capacitance at vctrl that followed the oscillator's phase

The loop bench's capacitance at vctrl (fit_cvctrl_ff) came out 691 fF at tt and N = 32, 1,445 fF
at tt and N = 31, and 76 fF and 3,879 fF at slow and fast (N = 31), where the oscillator bench
measures 1.54 to 1.83 pF. The settling run's behavioural oscillator was loaded with these values.

Cause: the measurement. Two runs, one with vctrl stepped by 20 mV and one flat, each integrated
the vctrl source's current over a fixed time window, and the difference was taken as the step's
charge. The varactors carry a large current at the oscillator frequency and its harmonics. After
the step the two oscillators run at different frequencies, so that current drifts apart in phase
between the runs, and its charge at the window's end no longer cancels. In a hand run at tt
(band 10, 0.6 V, the filter-held fit circuit with a probe at the oscillator's vctrl pin) the raw
difference wandered between 30.4 and 38.5 fC from 60 to 108 ns, while the same difference read at
each run's own tank zero crossings held at 33.5 to 33.8 fC from 70 ns on (1.69 pF).

Fix: the charge is read at the tank's rising zero crossings, each run at its own, where the
varactors' current at the oscillator frequency has always delivered the same charge
(benches/measure/charge.py). A single run then serves. Each of the six fit runs steps vctrl up by
40 mV after its counted periods and back 15 ns later, and half the difference of the two spans'
charge is the step's charge, with the bias's own drift cancelled. A single step without a flat
run read 1.52 pF in the hand run, because the varactor bias still draws 0.2 to 0.4 µA
around 50 ns. The fit runs drive vctrl through the filter cell as before, and a zero-volt source between
the filter and the oscillator carries the oscillator's own current. The settling run's behavioural
oscillator is loaded with the measured capacitance as a function of vctrl, since it rises by
about 2 pF/V across the window.

Over the oscillator bench's mid-window, the loop bench now reads 1,613, 1,503 and 1,784 fF at tt,
slow and fast (`signoff sim signoff/pll.toml loop --corner NAME`), against the oscillator bench's
1,647, 1,538 and 1,829 fF on the same cells, and it is within 5 % of the oscillator bench at each of
that bench's four steps.
