# Model bench

The model bench measures every block of the loop on transistors at one corner condition, fits the
loop model's parameters to them and prints the model rows. benches/blocks.py holds the block
measurements and the fit, model/budget.py the loop equations and the noise and ripple budgets,
model/search.py the band search rule, and model/params.py the parameter file that the real-number
loop (model/rnm/) reads. benches/model.py runs all of them and prints the figures.

Run it at one corner from the project root after `make netlists`:

    signoff sim signoff/pll.toml model --corner tt --out build/sim-model -j 1

signoff runs it three times a corner: at the corner's own temperature for the jitter, supply_dj
and lock_time rows, and at -40 and 125 °C for the bandwidth and phase-margin rows. Each run writes
CORNER.params, the decks and their logs in its run folder. You can write the parameter file alone
with `python3 benches/blocks.py` under the same environment (add `--noise` for the noise sources).

## Block measurements

Every deck instantiates the cells by port name, so a cell whose ports differ from the shared list
still runs where the missing port is not needed (the bench says which ports it missed and calls its
figures a dry run). Each run uses one ngspice thread.

| block | what is run | what is kept |
|---|---|---|
| lf | AC current into in, vctrl open, preset low | R1, C1, C2, R3 and the filter's own capacitance at vctrl, fitted to the impedance and transfer within 2 % |
| bias | operating point at presel 00, 01 and 10 | vpre_mid, vpre_low, vpre_high |
| cp | static copies at code 3, each on its own bias, output held over the window | up and down currents, leak with both off, noise with both on |
| pfd | reference and divider edges together, the pump as load | overlap (both outputs' pulse width) |
| lockdet | static phase errors through the PFD, stepped by 0.2 ns and then 20 ps | lockdet_delay, the error at which sample sets plus the overlap |
| vco, capbank, coil, clkbuf, divbuf, retime | one transient per point, kicked at 0.1 ns, periods counted from 30 ns | frequency, amplitude, clkbuf and divider delays, vctrl charge |

The oscillator runs use 10 ps steps. The trapezoidal rule reads an LC tank's frequency low by its
bilinear warping (0.13 % at 2 GHz and 10 ps), which the bench undoes from the steps that the run
took. In a hand run at tt (band 9, 0.6 V, the first-cut oscillator) a 5 ps and a 10 ps run read 1.9975 and 1.9955 GHz, and 1.99813 and 1.99810 GHz after the correction.

The tuning curves are measured in three steps, which keeps a corner condition near 10 minutes of
one core:

1. Bands 0, 1, 2, 4, 8 and 15 at mid-window, shared over the bench's ngspice runs. Band 8 runs to 140 ns, and every count is carried to
   its settled frequency from it (see the note on oscillator settling). 1/f² is fitted as a
   varactor term at each vctrl plus one term for each bank bit, and the search rule is run on the
   fit for N = 31 and 32.
2. The two chosen bands at five points from 0.3 V to vdd - 0.3 V, and at mid-window at each
   temperature end. The fit is repeated with these points. The chosen bands keep their measured
   curves, and the other bands take the fit's. With `--loop-only` the chosen bands run at the
   three inner points first, and a window end runs only where a lock point's gain or voltage
   reads it (see the note on the model bench's cost).
3. The N = 32 band at its lock point: the supply stepped by ±12 mV for 140 ns (pushing from the
   last 20 ns, clkbuf's delay over the whole run), vctrl stepped by 20 mV against an unstepped run
   (capacitance at vctrl), and two short runs at ±12 mV with divbuf driving the prescaler
   and retime (the divider chain's delay and its sensitivity).

## Loop figures

Lock can fall where the search rule puts it at this temperature, or where it was put at either
temperature end before the temperature moved. The bench runs the rule on the curves shifted by the
measured drift of the chosen bands, and finds the lock point of each result at this temperature. A
band that no longer holds its target is left out with a message, because row band_temperature_hold
judges it. At every lock point the loop G(s) = Icp/(2π) · Z(s) · 2π Kvco/s / N · e^(-s Tref/2) is
built from the pump current there, the local slope of the tuning curve, and the filter with the
oscillator's capacitance added to C3.

bandwidth_mhz is printed twice, the lowest and the highest over the lock points, so that
loop_bandwidth_low and loop_bandwidth_high each judge their worst. phase_margin_deg is the least.

## Jitter estimate

The jitter figures are estimates. The oscillator's impulse sensitivity comes from 20 kicks of 50 fC
into the tank, one every six periods and each a 20th of a cycle later, in one transient at 2.5 ps
steps (200 a cycle). The crossing times are fitted as a smooth drift plus a step at every kick. In a
hand run at tt (working copies of the reworked cells, band 11, 0.6 V) kicks of 25 fC and 50 fC gave
rms sensitivities of 1.888e11 and 1.896e11 rad/C, so 50 fC is still a small signal. The
noise is found by .noise at 12 bias points of one quiet cycle, with lp and ln held at the cycle's
voltages through noiseless 1 Ω resistors, so that the voltage between them is the short-circuit
noise current. Noise near the carrier folds from every harmonic (the mean of h² S). Each device's
baseband noise is converted by the mean of h √S over the cycle, device by device, because the two
halves of the cross-coupled pair inject at opposite nodes and would cancel if summed first.

| row of the plan's table | source in the bench | enters the loop as |
|---|---|---|
| oscillator tank and varactor bias | every vco, capbank and band-driver device, and the coil at the carrier | oscillator phase |
| pump and PFD | .noise of the pump with both sources on, white part times the overlap duty, baseband part times its square | PFD timing |
| R1, R3 | thermal noise through the filter's nodal transfers | vctrl |
| divider, retime, divbuf | divbuf's output noise at its bias point over its gain and the tank's slew | PFD timing |
| clkbuf | the same for clkbuf at 150 fF | output timing |
| bias | bias devices through the tank (vtail, vtemp) and through the pump (iref_cp) | both |

The buffers couple their inputs and last stages through capacitors, so no dc input holds them at
their switching point. Their figures are the crudest of the table. retime's own noise is not
measured.

## Supply ripple

The 24 mV pp, 1.5 MHz square ripple with 100 ps edges is built as a Fourier series, passed through
each path's closed-loop transfer and summed in time over one period:

| path | transfer to output timing |
|---|---|
| pushing (Hz/V) | -push / (s f0) / (1 + G) |
| clkbuf (s/V) | the sensitivity, unfiltered |
| divider chain to the PFD (s/V) | -sensitivity · G / (1 + G) |

supply_dj_ps is the worse peak-to-peak of the two signs of pushing.

## Lock time

The real-number loop is compiled from model/rnm/rnm.f and run from a cold start at N = 31 and 32
with the corner's parameter file for 40 µs. lock_time_us is the worse of the two. A run that never
locks, or whose phase never settles within 50 ps, counts as 40 µs and the bench says so.

The real-number oscillator runs as soon as en rises, so the bench also runs the start bench's deck
(benches/start.sp) at its own corner, beside the real-number loop, and adds the measured start
(from en to the prescaler within 1 % of its final frequency) to the worse lock time. It prints the
two parts as lock_time_rnm_us and start_ns. Adding the whole start counts the part of it that
overlaps the sequencer's wait twice, so lock_time_us is an upper bound. Where the start is longer
than the sequencer's wait, or the output does not settle before the wait ends, the bench prints no
lock_time_us and says why, and the row fails. The start run costs 7 to 18 minutes of one core
(hand runs of the start bench, 2026-12-24), most at the slow process, where the output settles
latest.
