Design review
=============

The plan was reviewed before any circuit was designed, a second review of the plan followed, and a
third review read the changes that the first loop's measurements made to the plan. Every finding is kept below with its failing case, its severity, the fix and the test or run that
covers it. A status of *covered* means that the named run exists in this project and was run;
*planned* means that the part it guards is not built yet, and *open, listed* that the finding is
not closed and stands on the pending list. The runs named are those of the README's Results unless the status names another.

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
     - covered (model_loop's six runs in the clean-clone CI run of 2026-12-23: phase margin 62.6 to 67.7°, bandwidth 2.01 to 2.26 MHz; test_phase_margin_closed_form; the planted fault lf_r1_doubled caught)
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
     - covered (fcount in the divider bench; logic bench margin cases; lock_time 15.2 to 15.7 µs at the three corners, CI run of 2026-12-23)
   * - DR4
     - Judged at vmid, N = 31 ends at band 0 with a false band_error although 0.51 V would lock.
     - blocks lock at the range ends
     - At an edge band, count again with vctrl preset to that end of the window.
     - logic-bench cases 3 MHz inside and outside each edge band
     - covered (logic bench edge0 and edge15 cases, failures = 0)
   * - DR5
     - A divider buffer matched to the output buffer doubles the ripple jitter to 9 to 10 ps pp.
     - blocks supply_dj
     - No matching. clkbuf of CML stages and one inverter, divbuf on its own bias, each at
       0.05 ps/mV or less.
     - buffer bench prints ps/mV; budget.py known-answer case; supply_dj at every corner
     - open, listed (buffer bench in the CI run of 2026-12-23: 0.073 to 0.17 ps/mV at tt and slow; supply_dj 3.43 to 9.26 ps against 8, CI run of 2026-12-23; budget tests test_matched_pair_is_worse_than_one_buffer and test_clkbuf_alone_passes_the_ripple_whole)
   * - DR6
     - lock_flag cannot rise in the transistor loop, because the logic sees neither ref nor div.
     - blocks lock_flag
     - Copies of ref and div enter the logic's input vector, and a register starts in locking.
     - loop bench prints lock_flag
     - covered (lock_flag = 1 at the three corners, CI run of 2026-12-23)
   * - DR7
     - The whole loop on transistors may take 15 to 50 minutes a corner, with no split planned.
     - costs CI time, risks time-outs
     - Time a 200 ns run at tt first, and split a corner that passes 30 minutes.
     - CPU time per simulated microsecond and each corner's wall time in the README; the spur on its own bench with a phase-domain oscillator
     - covered (README, the loop bench; the spur bench's 30 samples in the CI runs of d327f48 and ee045a1, 2026-12-24)
   * - DR8
     - No transistor bench switches mc, so N = 31 could fail while every row passes.
     - blocks the 1.9375 GHz channel
     - Divider bench at N = 31 and 32, 2.4 GHz, every corner, and the whole loop at N = 31.
     - rows divider_n31, divider_n32, divider_periods, lock_n31
     - covered (divider rows at every corner; lock_n31 23.6 ps at tt, CI run of 2026-12-23)
   * - DR9
     - Writing N = 31 while locked at 32 rails vctrl and can load the old P with the new S.
     - functional hang
     - Any accepted write of N or band starts a search, and P and S reach the counters together.
     - logic-bench case; model relock at the slow corner
     - covered by the logic bench (write_n, write_band, write_in_search); the model relock at slow is not run separately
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
     - covered (signoff/pll.toml; logic_flow and spur ran every row in the CI runs of d327f48 and ee045a1, 2026-12-24)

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
     - covered (logic bench case cold31)
   * - SR2
     - A 6-bit fcount wraps about 15 times in 2 µs, so a band 90 MHz low can read as too fast.
     - blocks the search at skewed corners
     - fcount of 11 bits, static flip-flops for the upper bits, the same width in the model.
     - fcount count in the divider bench
     - covered (fcount_count 100 of 100 at 2.4 GHz at the three corners and four crossings)
   * - SR3
     - Equal counts over 64 cycles flag lock up to 1/64 off in frequency, and lock_time stops
       at that flag.
     - false lock flag
     - Also require the phase error below a limit for 64 consecutive cycles.
     - logic bench; lock_time ends at flag and settled phase
     - covered (logic bench cases offset_fast, offset_slow, run_63, run_64; the model's lock_time ends at both)
   * - SR4
     - In lock the div count is sampled on its own transition and dithers, giving a false loss
       of lock.
     - disturbs the converter's clock
     - Capture the Gray count on the falling edge of ref before synchronising it.
     - logic test sweeping the div edge through the ref edge
     - covered (logic bench cases sweep_rising and sweep_falling; planted fault gray_capture_rising_edge caught)
   * - SR5
     - The band margin has no allowance for temperature drift after lock.
     - spur rise or loss of lock in use
     - Subtract the measured fixed-band drift from the margin rule.
     - oscillator bench at both temperature ends; check that a band chosen at one end locks
       at the other
     - covered (compensation varactor on vtemp: drift 2.2 to 3.1 MHz at the three corners; band_temperature_hold 14.5 to 15.7 MHz, CI run of 2026-12-23); 5.26 MHz at the slow_best_passives crossing is listed

Review of the changes after the first loop
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - CR1
     - lockdet sampled (up or dn) only after ref, so a divider that leads by up to about 14 ns
       gives a sample of 0, and an oscillator 1 MHz fast on a railed vctrl still passes the
       64-cycle rule in most cycles.
     - false lock flag
     - A second flip-flop samples (up or dn) a delay D after div, ORed with the first; D is the
       reset path's own cells plus about 1 ns of rppd and cap_cmim.
     - logic bench cases offset_fast, offset_slow, static_lead, static_lag, static_small_lead and
       static_small_lag; lockdet and lockdet_slide benches
     - covered (logic bench, failures = 0; lockdet thresholds 0.88 to 1.20 ns at the three corners and 0.64 to 1.44 ns at the four crossings by hand, every static case passing)
   * - CR2
     - The div edge also passes the prescaler, the counters' sg13g2_buf_4 and retime, about
       8 to 10 ps pp at slow from the chain alone.
     - blocks supply_dj
     - div retimed on the oscillator clock from divbuf; chain budget 0.08 ps/mV.
     - push bench (the whole divider chain's ps/mV at each corner); supply_dj at every corner
     - open, listed (div retimed by CML latches on divbuf's CML clock; supply_dj 5.40 ps at tt, 9.26 ps at slow and 3.43 ps at fast in the CI run of 2026-12-23; the chain moves -0.225 ps/mV at slow)
   * - CR3
     - The band rule goes negative with the plan's own figures at slow with MIM +10 %.
     - blocks band_temperature_hold
     - Rule on the smaller measured half-span h; Kvco at least 65 MHz/V over the weaker half;
       drift D at most 4 MHz, with a compensation varactor on vtemp.
     - band_temperature_hold at every corner; logic bench cases margin_above, margin_below,
       margin_n31 and margin_between
     - covered (band_temperature_hold met at the three corners and four crossings; Kvco over the weaker half 72.6 to 80.2 MHz/V; the gain ratio at slow_cold is listed)
   * - CR4
     - The replica amplifier sensed out, which only C2 holds, so during acquisition the trim rails.
     - costs settling and lock_time
     - Sense lf's mid node (R1-C1) and clamp the trim to a few percent.
     - pump bench acquisition case from ±8 ns; lock_time
     - open, listed (the trim never reaches its clamp, but it is still up to 1.2 % off one cycle after the acquisition case; pump bench by hand; lock_time met)
   * - CR5
     - The edge-band recount could not hold vctrl at a window end, and band 0's lowest frequency
       lies at the high end of the falling tuning curve.
     - false band_error at the range ends
     - bias gives vpre at vdd/2, 0.3 V or vdd - 0.3 V (presel); lf holds in and vctrl at vpre
       under preset; a target below band 0 is recounted with vctrl high.
     - logic bench cases edge0_inside, edge0_outside, edge15_inside, edge15_outside, miss_high
       and miss_low; bias bench (preset levels)
     - covered (logic bench edge and miss cases, failures = 0; vpre levels in the bias bench at the three corners)

Review of the CML retime
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - CRT1
     - Sampling pcounter's out on the oscillator clock meets the crossing at some condition, because
       its delay spreads 0.45 to 1.10 ns over the corners.
     - wrong division between the corners
     - The frame flip-flop stays on pre, the first flip-flop samples NAND(frame, pre) on the
       prescaler's clock, and the CML master samples that flip-flop's output at the rising
       crossing of ckp, so the latches set the div edge.
     - divider bench rows divider_n31 and divider_n32; windows at 2.4, 2.0 and 1.9375 GHz
     - covered (divider_n32 and divider_n31 met at tt, slow and fast in the clean-clone CI run of 2026-12-23, and at the four crossings and the temperature ends by hand, doc/corners.md)
   * - CRT2
     - A window that passes at 2.4 GHz and slow fails at 2.0 and 1.9375 GHz.
     - both channels fail at slow
     - No CML delay fits: NAND(frame, pre) spreads 378 ps over the corners against a 417 ps
       period (note 'CML retime: no fixed sampling phase fits every corner'). The CML master
       samples the first flip-flop's output instead, and divbuf's third stage places the crossing.
     - divider bench windows at the three frequencies and three corners
     - covered (least window 60 ps before the crossing at slow and 2.4 GHz; at least 125 ps at the two channels at the three corners, the temperature ends of tt and fast, slow_cold, which is the slow corner's cold end, and the four crossings, doc/corners.md)
   * - CRT3
     - Separate ideal clocks for the prescaler and retime set their skew by hand.
     - window passes or fails regardless of the circuit
     - divbuf is in the divider bench, driven from two sines at the tank's swing through 50 Ω of
       rppd, and loaded by retime's clock pairs.
     - divider bench
     - covered (benches/divider.sp)
   * - CRT4
     - The CML chain was measured at tt and fast only; scaled like the CMOS chain it gives about
       0.12 ps/mV at slow.
     - thins supply_dj's margin
     - Measured at every corner; the div inverter carries only the PFD pin and copy has an inverter
       of its own. The slope left at slow is the CML-to-CMOS stage and the div inverter (note 'CML
       retime: the div edge still moves with the supply at slow').
     - push bench at every corner and both temperature ends; supply_dj at every corner
     - open, listed (push bench by hand -0.083 ps/mV at tt, -0.044 at fast, -0.063 at fast and 125 °C, -0.056 at tt and 125 °C from power-up runs, and no oscillator start within 250 ns of a power-up at slow; the model bench's chain deck gives -0.225 at slow; supply_dj at every corner in the CI run of 2026-12-23, 9.26 ps at slow; at the crossings -0.070 and -0.062 at the fast ones, -0.209 at slow_cold and no start at slow_best_passives, doc/corners.md)

Findings of the runs after the prescaler's layout
--------------------------------------------------

These three came from loop and power-up runs, not from a review of the plan, and are kept here in
the same form because each changed the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - LR1
     - The logic releases preset and raises pfd_en on one reference edge with the divider at the
       phase the search left. A divider edge 2.1 to 2.2 ns after that edge opened a pump pulse of
       the wrong sign, and the loop slipped a whole reference cycle at slow and fast.
     - lock_frequency at slow; model_agreement
     - preset holds the divider (pcounter's hold, with a synchroniser of its own), so the divider
       restarts with the release and its first edge follows the next reference edge. The model's
       divider and the settling run's behavioural divider restart the same way.
     - logic bench release cases over the whole reference period; settling run with the step of
       each sign at tt, slow and fast; restart bench at tt, slow and fast; planted fault
       divider_hold_ignored
     - covered (doc/corners.md, section Loop release; doc/divider.md, section Hold and restart;
       the restart's latency, 3.6 to 6.9 ns before, is -1.4 to 1.5 ns with the first frame's
       preload, hand runs of the restart bench on 2026-12-24, inside the settling run's 2 ns step)
   * - LR2
     - The oscillator had not started by the end of the sequencer's 1.02 µs wait after a power-up
       at slow and slow_best_passives (967 and 921 ns to within 1 % of the final frequency, with
       57 and 103 ns left), and no bench measured the start.
     - wrong counts in the band search; lock_time
     - The wait is 160 reference cycles (2.56 µs). A start-up path in the bias cell (vcg and vtemp
       charged at en) was tried and cut tt to 78 ns but left slow at 986 ns.
     - start bench at tt, slow and fast, both temperature ends and the four crossings; the model
       bench adds its corner's start to lock_time
     - covered (doc/corners.md, section Oscillator start)
   * - LR3
     - At fast one free run of the cycle chain lost an oscillator cycle in the prescaler's first
       cycle from the held start, so the start edge interpolated between the runs was 237 ps late
       and the cycle run began with the divider ahead.
     - lock_cycles_correction at fast
     - Where the two free runs part by whole cycles, a third free run at the start voltage gives
       the edge; the reference rests for the first 8 ns and the cycle run checks its own first edge.
     - loop bench at fast; tests of the pairing and the start placement
     - covered (note 'Loop bench: free runs paired by edge count at fast')

The review's smaller points and where each stands:

- The PFD's reset delay is the least explicit delay that keeps RESET_B low for 1.5 times the
  flip-flop's minimum pulse width at slow; the pump bench prints the reset pulse and the overlap
  at each corner (doc/pump.md).
- lockdet's delay D is built from the reset path's own cells plus about 1 ns (CR1 above).
- The static offset is measured at 0.3 V, mid-window and vdd - 0.3 V by the pump bench at each
  corner (doc/pump.md).
- vtemp is filtered, and its supply sensitivity is in the oscillator's pushing (doc/vco.md,
  doc/bias.md).
- The drift was measured again with the turned-round varactors before the compensation was sized
  (doc/vco.md, Temperature compensation).
- The count window is 128 reference cycles, and the divider bench checks fcount's count at
  2.4 GHz (doc/divider.md).
- R3 = 5 kΩ against the measured vctrl capacitance (doc/filter.md).
- correction_ok is judged by the phase error, not by the sign of the kick (benches/loop.py).

Review of the reference receiver
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - RB1
     - A threshold made from the constant-gm current spreads about 2.7:1, so at slow the comparator
       barely steers and refbuf's CML-to-CMOS stage gets a far slower edge than retime's.
     - supply_dj can end worse than without refbuf
     - vth comes from the bias block's temperature-flat voltage over six R1 units, and the
       comparator's pair (32 µm by 0.26 µm) was sized for its common mode at ss and ff at both
       temperature ends.
     - refbuf bench at tt, slow, fast and the four crossings
     - covered but for one crossing (hand runs of 2026-12-24: vth 0.60 to 0.65 V, steering at least 99.98 %, refbuf's edge 0.85 to 1.09 of retime's at the three corners; 0.78 for the rising edge at slow_best_passives, pending item refbuf-edge-best-passives, whose first attempt met the ratio everywhere and was reverted because the model bench's lock-point deck then found no operating point at slow; doc/buffers.md, doc/corners.md)
   * - RB2
     - A fixed-swing reference hides the share of supply_dj that a rail-following swing adds.
     - hidden share of supply_dj
     - The reference is taken as clean, with a fixed swing and 100 ps edges, in the refbuf bench and
       the lock point's deck. The push bench prints the rail-following case beside it.
     - push bench in both source cases at slow and both temperature ends
     - covered at tt and fast at -40 °C and at fast at 125 °C (hand runs of 2026-12-25: the following swing adds -0.054 and -0.041 ps/mV to refbuf's slope at -40 °C and -0.001 at fast and 125 °C; document 'Clock buffers', section 'Supply slope'); open at slow and at tt and 125 °C, where the push bench powers up and gives no clean figure, listed (pending item refbuf-push-and-start)
   * - RB3
     - A logic clocked from refbuf never leaves reset, because refbuf needs the bias that the logic
       enables.
     - no start, no flag
     - The logic's clock is a kit buffer on the ref pin. refbuf parks out and copy at a rail with
       en low and with nbias at 0 V.
     - start-up case with the logic through d_cosim; refbuf with nbias at 0 V
     - parking covered (refbuf bench, both outputs at vss with en low and with nbias at 0 V at tt, slow, fast and the four crossings, hand runs of 2026-12-24); the start-up case is open, listed (pending item refbuf-push-and-start), and refbuf is not yet wired at the top level (pending item refbuf-top-level)
   * - RB4
     - Once the two paths cancel, the mismatch of the copies' tails and the PFD's and pump's own
       offset are left, which no bench saw.
     - thins or breaks supply_dj at slow
     - The model bench measures the lock point's slope, the two paths' delay difference at the PFD's
       inputs plus the PFD's and pump's zero-charge offset, per mV with the supply stepped by
       ±12 mV, and budget.py takes their sum.
     - supply_dj at every corner from the lock point's slope; ten mismatch samples at slow
     - slope covered (model bench in the clean-clone CI run of ee045a1, 2026-12-24: lock point -0.011, -0.025 and -0.004 ps/mV at tt, slow and fast, of which the PFD and pump give -0.046 to -0.052; supply_dj 3.63, 3.86 and 2.96 ps from the DC pushing, which the ripple run replaced, SR1; note 'Lock point's slope with the supply'); mismatch covered (`make lock-point-spread`, ten samples at slow, hand run of 2026-12-25 at 625b7bb: lock point -0.017 ps/mV mean, 0.028 standard deviation, worst -0.061 ps/mV, giving supply_dj 4.85 ps; document 'Feedback divider', section 'Lock point's spread'); temperature ends +0.006 to +0.014 ps/mV at tt both ends and fast 125 °C, none at slow -40 °C, where the path decks find no operating point, listed (pending item lock-point-spread)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 18 8

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - LF1
     - The cp cell's reference waits for leakage after power-up; the bias bench's stand-in hides it.
     - lock_time at tt and fast
     - none yet
     - none
     - open, listed (pump-reference-start)
   * - SR1
     - The tail current jumps about 1 % at each ripple edge; DC pushing hid it.
     - blocks supply_dj
     - none yet, four attempts
     - model bench's ripple run
     - open, listed (supply_dj)
