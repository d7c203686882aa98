Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed.
Every finding is kept below with its failing case, its severity, the fix and the test or run that
covers it. A status of *covered* means that the named run exists in this project and was run;
*planned* means that the part it guards is not built yet, and the finding stands on the pending
list until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DR1
     - The filter of the first plan gave 55.8° at nominal gain and 53° at +35 %, before the
       reference sampling took another 5.5 to 8°.
     - blocks phase_margin
     - New filter with the sampling lag in G(s), zero at fc/6, poles well above fc. R3 was
       lowered to 5 kΩ once the oscillator's vctrl capacitance was measured (DR11).
     - model rows at six conditions; budget.py test against a closed-form margin
     - planned (model)
   * - DR2
     - A constant-gm pump current spreads Icp · R1 about 2.7:1 over the corners and
       temperature ends, against the 2:1 that 1.4 to 2.8 MHz allows.
     - blocks loop_bandwidth rows
     - The pump reference is a flat voltage over an rppd copy of R1.
     - bias bench prints Icp · R1 at each corner
     - covered (bias bench: Icp · R1 within -6.4 % and +6.2 % of tt at the three corners and both temperature ends)
   * - DR3
     - Counting the divided clock resolves 2 GHz/W, so the search would take 16 to 57 µs.
     - blocks lock_time
     - Count the prescaler output in a gated counter (fcount) over a 2 µs window.
     - logic-bench cases at s/2 + e from a band centre; lock_time at every corner
     - planned (fcount, logic)
   * - DR4
     - Judged at vmid, N = 31 ends at band 0 with a false band_error although 0.51 V would lock.
     - blocks lock at the range ends
     - At an edge band, count again with vctrl preset to that end of the window.
     - logic-bench cases 3 MHz inside and outside each edge band
     - planned (logic)
   * - DR5
     - A divider buffer matched to the output buffer doubles the ripple jitter to 9 to 10 ps pp.
     - blocks supply_dj
     - No matching. clkbuf of CML stages and one inverter, divbuf on its own bias, each at
       0.05 ps/mV or less.
     - buffer bench prints ps/mV; budget.py known-answer case; supply_dj at every corner
     - open, listed (buffer bench: 0.073 to 0.16 ps/mV at tt and slow; budget.py planned)
   * - DR6
     - lock_flag cannot rise in the transistor loop, because the logic sees neither ref nor div.
     - blocks lock_flag
     - Copies of ref and div enter the logic's input vector, and a register starts in locking.
     - loop bench prints lock_flag
     - planned (logic)
   * - DR7
     - The whole loop on transistors may take 15 to 50 minutes a corner, with no split planned.
     - costs CI time, risks time-outs
     - Time a 200 ns run at tt first, and split a corner that passes 30 minutes.
     - CPU time per simulated microsecond and each corner's wall time in the README
     - covered (README, the loop bench)
   * - DR8
     - No transistor bench switches mc, so N = 31 could fail while every row passes.
     - blocks the 1.9375 GHz channel
     - Divider bench at N = 31 and 32, 2.4 GHz, every corner, and the whole loop at N = 31.
     - rows divider_n31, divider_n32, divider_periods, lock_n31
     - covered for the divider rows; lock_n31 planned
   * - DR9
     - Writing N = 31 while locked at 32 rails vctrl and can load the old P with the new S.
     - functional hang
     - Any accepted write of N or band starts a search, and P and S reach the counters together.
     - logic-bench case; model relock at the slow corner
     - planned (logic, model)
   * - DR10
     - The kit's flip-flop gives a PFD overlap of 200 to 570 ps, not 150 to 250 ps.
     - costs margin
     - Budget the measured overlap in budget.py.
     - pump bench prints the overlap at each corner
     - covered (pump bench: overlap 396 ps at tt, 524 ps at slow before the pump change)
   * - DR11
     - The oscillator's vctrl capacitance is part of C3 and would cut the margin below 50°.
     - blocks phase_margin
     - Measure it and design the filter around it.
     - oscillator bench prints cvctrl_ff; the filter uses it
     - covered (oscillator bench: 0.79 to 0.88 pF; R3 lowered to 5 kΩ)
   * - DR12
     - Rows logic_reset and logic_route had no bench, and bench names did not match the rows.
     - a missing bench fails its row
     - Benches named after the limits file.
     - signoff run shows no missing bench for a built part
     - covered (signoff/pll.toml)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - SR1
     - At N = 31 nothing holds mc low during the search, so fcount sees 7 pulses per 31 cycles
       and the search climbs to the fastest band.
     - blocks the 1.9375 GHz channel from cold
     - The search drives S = 0, and P and S are applied together before preset is released.
     - cold-start model at N = 31 with the real mc sequence
     - planned (logic, model)
   * - SR2
     - A 6-bit fcount wraps about 15 times in 2 µs, so a band 90 MHz low can read as too fast.
     - blocks the search at skewed corners
     - fcount of 11 bits, static flip-flops for the upper bits, the same width in the model.
     - fcount count in the divider bench
     - planned (fcount)
   * - SR3
     - Equal counts over 64 cycles flag lock up to 1/64 off in frequency, and lock_time stops
       at that flag.
     - false lock flag
     - Also require the phase error below a limit for 64 consecutive cycles.
     - logic bench; lock_time ends at flag and settled phase
     - planned (logic)
   * - SR4
     - In lock the div count is sampled on its own transition and dithers, giving a false loss
       of lock.
     - disturbs the converter's clock
     - Capture the Gray count on the falling edge of ref before synchronising it.
     - logic test sweeping the div edge through the ref edge
     - planned (logic)
   * - SR5
     - The band margin has no allowance for temperature drift after lock.
     - spur rise or loss of lock in use
     - Subtract the measured fixed-band drift from the margin rule.
     - oscillator bench at both temperature ends; check that a band chosen at one end locks
       at the other
     - open, listed (oscillator bench at tt, -40 and 125 °C: a fixed band drifts 13 to 18 MHz, more than the margin that a 33 MHz window and a 15 to 19 MHz band step leave)
