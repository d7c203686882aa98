# Corner crossings

The sign-off corners put slow devices with the low supply, the heat and the worst-case passives
(slow), and fast devices with the high supply, the cold and the best-case passives (fast). The
specification's ranges also allow the other pairings, so each block's shortest bench is run once
more, by hand and outside CI, at four crossings:

| crossing | process | vdd | temperature | rppd, cap_cmim, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs |
| slow_best_passives | ss | 1.14 V | 125 °C | bcs |
| fast_worst_passives | ff | 1.26 V | -40 °C | wcs |

benches/crossings.toml includes signoff/pll.toml and adds these four corners, so every bench and
row of the project runs there unchanged. Since the file lies outside signoff/, CI does not run it.
You run one bench at all four crossings, two at a time, with

    make netlists
    signoff sim benches/crossings.toml BENCH --corner slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives -j 2 --out build/cross-BENCH

`make crossings` runs every block bench in turn this way (CROSS_BENCHES picks fewer), each to its
end, and fails at the end if one of them failed. The spur bench is not among them, since it takes
its lock band and voltage from a table of the three sign-off corners and stops at any other
corner.

Every figure on this page comes from such a run on the schematics with their wire-load estimates.
A row of the specification is judged by signoff itself (its "row ... met" or "missed" lines), and
the other limits are those of the block's own document. Where a block misses a limit at a
crossing, a note in doc/notes/ gives what was seen and the likely cause. No design was changed to
make a crossing pass, except the sequencer's wait after the oscillator start (see 'Oscillator
start').

## Coil

Command: the one above with BENCH = coil.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| q (row coil_q) | 9.9 to 10.1 | 9.9988 | 9.9988 | 9.9988 | 9.9988 | yes |

The coil's pi model is made of ideal elements, so no corner moves it.

## Phase detector and charge pump

Command: the one above with BENCH = pump. No row of the specification uses this bench, so the
limits are those of the plan and the pump's document.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| iref_ua | | 40.6 | 59.4 | 52.1 | 54.3 | |
| up_ua_0v3 / _mid / _top | | 648.3 / 647.6 / 642.6 | 953.4 / 952.1 / 931.3 | 833.9 / 833.0 / 813.3 | 870.5 / 869.4 / 861.4 | |
| down_ua_0v3 / _mid / _top | | 645.6 / 648.6 / 642.5 | 951.4 / 954.1 / 946.8 | 826.0 / 833.5 / 820.3 | 868.3 / 869.7 / 862.8 | |
| mismatch_pct | at most 1 | 0.41 | 1.65 | 0.96 | 0.25 | no (fast_hot_low) |
| reset_low_ps | | 550 | 365 | 562 | 294 | |
| reset_transition_ps | | 48.1 | 42.6 | 53.3 | 32.1 | |
| reset_min_pulse_ps | | 210 | 202 | 217 | 188 | |
| reset_ratio | at least 1.5 | 2.62 | 1.80 | 2.59 | 1.56 | yes |
| overlap_ps | aim 400 to 600 | 535 | 367 | 553 | 288 | no (fast_hot_low, fast_worst_passives) |
| charge_low_fc / _mid / _top | | +5.9 / -5.3 / -14.6 | +4.4 / -10.4 / -16.3 | +10.2 / -9.3 / -22.6 | +1.7 / -3.9 / -6.0 | |
| offset_low_ps / _mid / _top | | +9.1 / -8.2 / -22.7 | +4.7 / -10.9 / -17.5 | +12.2 / -11.2 / -27.8 | +1.9 / -4.4 / -6.9 | |
| acq_lead / acq_lag_trim_after_cycle_pct | | +0.63 / -1.63 | -1.36 / -1.09 | -0.81 / -1.45 | -1.14 / -1.05 | |
| acq_lead / acq_lag_trim_after_two_pct | | +0.53 / -0.85 | -0.60 / -0.52 | -0.40 / -0.68 | +0.23 / -0.33 | |
| pfd_mw | | 0.056 | 0.058 | 0.054 | 0.073 | |
| cp_mw | | 1.20 | 1.89 | 1.58 | 1.95 | |

The mismatch at fast_hot_low lies at the top of the window only, as at the fast process and 125 °C
at 1.26 V (see the note 'Pump: up and down part by 1.65 % when fast and hot at low supply'). The table
was run before the trim mirrors were widened. After that change, `signoff sim benches/crossings.toml
pump --corner fast_hot_low` gives 1.46 % there (2026-12-24), again at the top of the window. The
overlap follows the kit cells' delay, so both fast crossings fall below the aim, as the fast
corner does (287 ps). The trim figures are the trim one and two reference cycles after the 8 ns
error ends, taken from its settled value. The pump's document states no limit for them. One cycle
after the error they reach 1.63 % at slow_cold, against at most 1.22 % at the three corners.

### Pump loop

Command: the one above with BENCH = pump_loop. It closes pfd, cp and lf around a phase-domain
oscillator of 75 MHz/V for 4 µs and takes about 5 minutes a crossing.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| offset_ps (div ahead of ref) | | 11 | 18 | 13 | 8 | |
| offset_last_us_pp_ps | | 0.75 | 0 | 0 | 0 | |

Every crossing settles, with an offset below the 25 ps of tt, and holds it over the last
microsecond. The bench prints the spread of the three flat crossings as about 5e-10 ps, which is
zero.

## Lock detector

Command: the one above with BENCH = lockdet. Each figure is the number of the four cycles read in
which sample is set. An error of 0.5 ns or less must leave sample clear, and one of 1.5 ns or
more must set it in every cycle. Every case has its own ref and div inverters with equal loads,
and the bench prints each case's error at the PFD pins, which was within 1 ps of its nominal value
at every crossing.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| static_zero_set_of_4 | 0 | 0 | 0 | 0 | 0 | yes |
| static_plus_0.5ns_set_of_4 | 0 | 0 | 0 | 0 | 0 | yes |
| static_minus_0.5ns_set_of_4 | 0 | 0 | 0 | 0 | 0 | yes |
| static_plus_1.5ns_set_of_4 | 4 | 4 | 4 | 4 | 4 | yes |
| static_minus_1.5ns_set_of_4 | 4 | 4 | 4 | 4 | 4 | yes |
| static_plus_4ns_set_of_4 | 4 | 4 | 4 | 4 | 4 | yes |
| static_minus_4ns_set_of_4 | 4 | 4 | 4 | 4 | 4 | yes |

A positive error puts div behind ref. Command: the one above with BENCH = lockdet_slide, which
reads the error at the PFD's pins while it grows by 80 ps a cycle.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| ref_ahead_missed, div_ahead_missed | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | yes |
| ref_ahead_false, div_ahead_false | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | yes |
| ref_ahead_cycles_above_1n5, div_ahead_cycles_above_1n5 | | 25, 25 | 25, 25 | 25, 25 | 25, 25 | |
| ref_ahead_first_error_ns | 0.5 to 1.5 | 1.36 | 0.88 | 0.64 | 1.44 | yes |
| div_ahead_first_error_ns | -1.5 to -0.5 | -1.36 | -0.88 | -0.72 | -1.44 | yes |

The figures are from the schematics at commit bfc8b4b on 2026-12-24 (`-j 1 --out build/ldx1` and
`--out build/ldx1s`). Every case passes. The threshold spreads from 0.64 to 1.44 ns, against 0.88
to 1.20 ns at the three corners ('Phase detector, charge pump and lock detector', section
Results), because its rppd and cap_cmim delay follows the passive corner. Each first error is a
whole number of 80 ps steps, so the margins are at least 56 ps at slow_best_passives (ref ahead)
and 60 ps at fast_worst_passives. The earlier misses of the static bench came from its shared ref
inverter (see the note 'Lock detector: threshold spread at the crossings').

## Prescaler

Commands: the one above with BENCH = prescaler_order and with BENCH = prescaler.

The order bench runs at each crossing's own supply and temperature. The figures are from the
extracted prescaler with its 2.5 µm P stage (2026-12-23, `--out build/cross-pre-b`).

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| mc0_ok (row prescaler_order_mc0) | 1 | 1 | 1 | 1 | 1 | yes |
| mc1_ok (row prescaler_order_mc1) | 1 | 1 | 1 | 1 | 1 | yes |
| mcx_delay_ps | | 315 | 230 | 321 | 184 | |
| power_mc0_mw | | 0.329 | 0.372 | 0.329 | 0.442 | |
| power_mc1_mw | | 0.288 | 0.321 | 0.286 | 0.383 | |

On the schematic with its wire loads, slow_cold missed mc1_ok: every divide-by-5 period had OUT
falling 11.3 ps after the next input rise (note 'Prescaler: OUT too late in divide-by-5 when slow
and cold'). On the extracted cell the same edge leads that input rise by 31.5 ps at slow_cold and
31.1 ps at the slow corner, because the drawn out net carries 9.9 fF against the 20 fF estimate.

The prescaler bench's rows carry their own conditions (1.14 V, 125 °C), which replace the
crossing's supply and temperature. The crossing then changes only the models and the passives,
and the prescaler holds no rppd or cap_cmim. slow_cold becomes the slow corner exactly and
fast_hot_low the fast corner's row run. slow_best_passives and fast_worst_passives run the same
models as those two, since the extracted wiring capacitances are fixed values. The table below is
from the extracted prescaler in the same run.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| div4_errors (row prescaler_div4) | 0 | 0 | 0 | 0 | 0 | yes |
| div5_errors (row prescaler_div5) | 0 | 0 | 0 | 0 | 0 | yes |
| periods_checked (row prescaler_periods) | at least 64 | 66 | 66 | 66 | 66 | yes |

To see the crossings' own conditions as well, the two crossings whose supply or temperature
differs from the rows' were run once more with `--at`, on the schematic with its wire loads, before
the layout:

    signoff sim benches/crossings.toml prescaler --corner slow_cold --at vdd=1.14 --at temp=-40 -j 1 --out build/own-prescaler-slow_cold
    signoff sim benches/crossings.toml prescaler --corner fast_worst_passives --at vdd=1.26 --at temp=-40 -j 1 --out build/own-prescaler-fast_worst_passives

| figure | limit | slow_cold at -40 °C | fast_worst_passives at 1.26 V, -40 °C | met |
|---|---|---|---|---|
| div4_errors | 0 | 0 | 0 | yes |
| div5_errors | 0 | 0 | 0 | yes |
| periods_checked | at least 64 | 66 | 66 | yes |

Note that `--at` takes one condition each time it is given. A single `--at vdd=1.14,temp=-40`
stops with "at.vdd takes numbers".

## Oscillator

Command: the one above with BENCH = vco, run as two calls of two crossings each
(`--corner slow_best_passives,fast_worst_passives` and `--corner slow_cold,fast_hot_low`) on the
cells of commit bd6d42c, on 2026-12-22. The hold margin and the drift use the bench's own runs at
-40 and 125 °C with the crossing's process, supply and passives; the other figures are at the
crossing's own temperature. The limits without a row are those of the oscillator's document.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| fmin_ghz (row vco_low_edge) | at most 1.925 | 1.7553 | 1.8707 | 1.8993 | 1.7326 | yes |
| fmax_ghz (row vco_high_edge) | at least 2.015 | 2.0594 | 2.1592 | 2.2040 | 2.0331 | yes |
| overlap_min_mhz (row vco_band_overlap) | at least 1 | 19.5 | 22.1 | 22.9 | 27.6 | yes |
| temp_hold_margin_mhz (row band_temperature_hold) | at least 0 | 16.9 | 10.2 | 10.0 | 14.6 | yes |
| band step, least and greatest (MHz) | | 14.7, 21.2 | 14.3, 19.9 | 14.9, 21.1 | 14.1, 20.2 | |
| band picked for N = 32, N = 31 | | 13, 10 | 7, 3 | 5, 1 | 15, 12 | |
| gain over the weaker half, N = 32 (MHz/V) | at least 65 | 70.0 | 71.9 | 75.0 | 79.9 | yes |
| gain over the weaker half, N = 31 (MHz/V) | | 66.9 | 66.8 | 70.6 | 74.7 | |
| h, N = 32 and N = 31 (MHz) | | 18.9, 18.1 | 19.4, 18.0 | 17.0, 16.1 | 22.8, 21.4 | |
| kvco_min / _mid / _max (MHz/V) | | 59.6 / 85.0 / 89.5 | 65.3 / 78.9 / 81.0 | 69.6 / 80.6 / 80.7 | 72.8 / 90.2 / 93.3 | |
| reach of lock from mid-window (V) | | 0.232 | 0.194 | 0.219 | 0.195 | |
| kvco_lock_ratio | at most 1.25 | 1.67 | 1.21 | 1.21 | 1.17 | no (slow_cold) |
| drift_mid_mhz, N = 32 band | | +0.66 | +0.95 | +2.02 | -1.85 | |
| drift_max_mhz, both bands and window ends | at most 4 | 3.13 | 2.63 | 5.26 | 2.49 | no (slow_best_passives) |
| cvctrl_ff, mid-window (over the window) | | 1351 (1056 to 1820) | 1821 (1382 to 2230) | 1516 (1171 to 1936) | 1830 (1279 to 2368) | |
| amplitude_v, weakest band and point | | 0.652 | 0.653 | 0.722 | 0.608 | |
| power_mw | about 6 at tt | 5.47 | 6.40 | 6.16 | 6.05 | |

Every row of the bench is met at the four crossings. Two limits of the oscillator's document are
missed. At slow_cold the gain falls at the bottom of the window (see the note 'Oscillator: gain
falls at the bottom of the window when slow and cold'). At slow_best_passives the largest fixed-band
drift between -40 and 125 °C is 5.26 MHz against 4 MHz, while the hold margin that it eats into
is still 10.0 MHz (see the note 'Oscillator: drift over temperature at the slow process with
best-case passives'). The compensation varactor was sized at the three corners, whose drift is
2.2 to 3.1 MHz.

## Oscillator start

The start bench powers up bias, lf, vco, capbank, the coil, clkbuf, divbuf and the prescaler from
a 100 ns supply ramp through a few ohms of rppd. The logic leaves reset at the end of the ramp, and
en rises at 144 ns, the third reference edge after it, as the reset synchroniser and the sequencer
give it. The bank is on band 8, the first that the search counts, and the filter's preset gates
hold vctrl at vpre (presel 00). The prescaler divides by 4 into the counters' clock buffer, retime's
input and fcount's input stage. Devices are silent in transient, so the tank is kicked every 10 ns
by about 20 µV, near its thermal noise. The bench prints start_ns, the time from en until every
later prescaler period lies within 1 % of the final one (the mean of the last 16 periods), with
final_mhz and the sequencer's wait (wait_ns, STARTUP_CYCLES over 62.5 MHz) beside it. The run goes
in 40 ns segments and stops once three windows of 16 periods agree within 0.1 %, though not before
512 ns after en. An output that has not settled by the end of the wait fails the bench.

Command: `signoff sim signoff/pll.toml start --corner CORNER --at temp=T --out build/NAME` for the
corners and their temperature ends, and the command at the top of this page with BENCH = start for
the crossings. These are hand runs of 2026-12-24 on the schematics with their wire loads (the
prescaler from its extracted layout) of commit 28e27f9, which this work left unchanged. No row
reads the bench.

| condition | process, vdd, temperature, passives | start_ns | final_mhz | CPU minutes |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 °C, typical | 263.9 | 487.68 | 6.6 |
| tt at -40 °C | tt, 1.2 V, -40 °C, typical | 155.3 | 489.79 | 8.8 |
| tt at 125 °C | tt, 1.2 V, 125 °C, typical | 509.7 | 489.57 | 8.2 |
| slow (*) | ss, 1.14 V, 125 °C, wcs | 966.6 | 476.29 | 11.9 |
| slow at -40 °C | ss, 1.14 V, -40 °C, wcs | 345.2 | 474.81 | 9.2 |
| fast | ff, 1.26 V, -40 °C, bcs | 106.7 | 502.44 | 8.1 |
| fast at 125 °C | ff, 1.26 V, 125 °C, bcs | 218.3 | 501.83 | 7.9 |
| slow_cold | ss, 1.14 V, -40 °C, wcs | 345.2 | 474.81 | 9.1 |
| fast_hot_low | ff, 1.14 V, 125 °C, bcs | 378.2 | 503.67 | 9.9 |
| slow_best_passives (*) | ss, 1.14 V, 125 °C, bcs | 921.2 | 512.75 | 14.4 |
| fast_worst_passives | ff, 1.26 V, -40 °C, wcs | 85.2 | 469.73 | 7.6 |

The runs marked (*) were made with the deck's first version, which had no floor of 512 ns after en.
Both stopped well after it (at 1,304 and 1,424 ns), so the floor would not have changed them. Every
condition's start is shorter than the sequencer's wait of 160 cycles (2.56 µs) by more than half of
it, the longest being slow at 967 ns. With the former wait of 64 cycles (1.02 µs), slow and
slow_best_passives kept only 57 and 103 ns in hand, which is why the wait was lengthened (see the
note 'Oscillator: slow to start after a power-up at the slow process'). The slow corner at -40 °C
is the slow_cold crossing, and the two runs agree.

## Divider

Command: `signoff sim benches/crossings.toml divider --corner CROSSING --out build/cross-div-CROSSING`,
one crossing at a time, on the cells of commit 546815a (divbuf with its third CML stage and the
CML retime), on 2026-12-23. These are hand runs of the schematics with their estimated wire loads,
outside CI. The bench drives divbuf from the tank stand-in and prints the windows of retime's first
flip-flop and of its CML master at 2.4 GHz, 2.0 GHz (N = 32) and 1.9375 GHz (N = 31), as the
divider's document gives them under Timing margins. Each window pair is in ps, after the sampling
edge and then before it.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| n32_errors (row divider_n32) | 0 | 0 | 0 | 0 | 0 | yes |
| n31_errors (row divider_n31) | 0 | 0 | 0 | 0 | 0 | yes |
| periods_checked (row divider_periods) | at least 64 | 66 | 66 | 66 | 66 | yes |
| first_after_ps_2g4, first_before_ps_2g4 | | 257, 96 | 180, 217 | 250, 116 | 159, 242 | |
| first_after_ps_2g0, first_before_ps_2g0 | | 280, 173 | 182, 316 | 275, 204 | 160, 329 | |
| first_after_ps_1g94, first_before_ps_1g94 | | 311, 181 | 187, 314 | 305, 210 | 175, 339 | |
| window_after_ps_2g4, window_before_ps_2g4 | | 296, 65 | 229, 159 | 310, 63 | 168, 227 | |
| window_after_ps_2g0, window_before_ps_2g0 | | 304, 156 | 228, 244 | 326, 127 | 166, 312 | |
| window_after_ps_1g94, window_before_ps_1g94 | | 305, 175 | 228, 261 | 327, 145 | 166, 328 | |
| fcount_count (expected) | 100 (100) | 100 (100) | 100 (100) | 100 (100) | 100 (100) | yes |
| fcount_narrowest_ps | | 385 | 763 | 633 | 749 | |
| fcount_power_uw | | 89 | 98 | 89 | 118 | |
| wall time (CPU time of the five runs) | | 22 min (36 min) | 20 min (38 min) | 19 min (35 min) | 23 min (45 min) | |

Every row is met and fcount counts exactly at the four crossings. The least window is the CML
master's before its sampling crossing at 2.4 GHz, 65 ps at slow_cold and 63 ps at
slow_best_passives, against 60 ps at the slow corner. At the two channels the master keeps at
least 127 ps on either side (slow_best_passives at 2.0 GHz), and both fast crossings keep at
least 159 ps in every window. The first flip-flop's least window is 96 ps before its clock at
slow_cold and 2.4 GHz, 15 ps less than at the slow corner. The narrowest gated pulse into fcount,
385 ps at slow_cold, is again the shortest of any condition. The last crossing ran beside a CI run
on the same machine, so its times are long.

These figures replace those of the CMOS retime at the crossings, which were taken on commit
bd6d42c.

### Temperature ends

The retime windows must also hold at both temperature ends of every corner. slow_cold is the slow
corner at -40 °C, so the table above gives that end. The other ends are `signoff sim
signoff/pll.toml divider --corner CORNER --at temp=T -j 1` on the cells of commit f51c431, on
2026-12-23 (hand runs of the schematics, with the bench at 25 steps an input cycle and its count
gate at 40 ns).

| figure | tt, -40 °C | tt, 125 °C | fast, 125 °C |
|---|---|---|---|
| n32_errors, n31_errors | 0, 0 | 0, 0 | 0, 0 |
| periods_checked | 66 | 66 | 66 |
| first_after_ps, first_before_ps at 2.4 GHz | 212, 183 | 204, 193 | 151, 250 |
| window_after_ps, window_before_ps at 2.4 GHz | 222, 160 | 248, 132 | 192, 200 |
| window_after_ps, window_before_ps at 2.0 GHz | 220, 250 | 249, 218 | 192, 283 |
| window_after_ps, window_before_ps at 1.9375 GHz | 221, 266 | 248, 235 | 192, 300 |
| fcount_narrowest_ps | 691 | 728 | 779 |
| bench_minutes (bench_cpu_minutes) | 11.5 (21.4) | 10.9 (20.4) | 11.1 (21.1) |

Every row is met, and the least window at these ends is 132 ps (tt, 125 °C, before the crossing at
2.4 GHz).

### Supply slope of the divider chain

The push bench times the divider chain and clkbuf against the tank with the supply 12 mV below and
above nominal. Command: `signoff sim benches/crossings.toml push --corner CROSSING -j 1 --out
build/cross-push` (and cross-push3 for the slow crossings, after the bench's power-up wait was
lengthened), on 2026-12-23, schematic, with the CML retime's cells. The chain's part of the
ripple budget is 0.08 ps/mV.

| figure | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|
| band, f_ghz | 14, 2.011 | 8, 2.003 | no start | 15, 1.997 |
| power_up_runs | 6 | 0 | | 0 |
| divider_ps_per_mv | -0.209 | -0.070 | | -0.062 |
| clkbuf_ps_per_mv | -0.215 | -0.111 | | -0.077 |
| vco_mhz_per_v | 77.5 | -7.1 | | 1.65 |

Both fast crossings start from an operating point and meet the chain's budget. slow_cold finds no
operating point, so all six of its runs power up, and it misses the budget about as the slow
corner does (-0.225 ps/mV from the model bench's chain deck). Its pushing of 77.5 MHz/V is the
oscillator still settling while vtemp rises after the power-up, not a slope of the circuit, and
its other slopes carry some of the same drift. At slow_best_passives the oscillator did not start
within the bench's 250 ns power-up wait (note 'Oscillator: slow to start after a power-up at the
slow process'), so that crossing has no figure.

## Bias

Command: the one above with BENCH = bias, on the merged cells of the oscillator and bias rework.
The temperature ends are the bench's own runs at -40 and 125 °C with the crossing's process,
supply and passives. The vth and power rows come from a second run of the same command on commit
c049bba (2026-12-24), where vth was added, and every other figure of that run equals the table.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| startup_ok (row bias_startup) | 1 | 1 | 1 | 1 | 1 | yes |
| iref_ua | | 45.5 | 55.7 | 53.4 | 46.1 | |
| r1_copy_ohm | | 9244 | 7794 | 7794 | 9244 | |
| icp_r1_v at the crossing | 0.389 to 0.456 | 0.4208 | 0.4339 | 0.4161 | 0.4264 | yes |
| icp_r1_cold_v / icp_r1_hot_v | 0.389 to 0.456 | 0.4208 / 0.4211 | 0.4384 / 0.4339 | 0.4248 / 0.4161 | 0.4264 / 0.4413 | yes |
| vtail_ua | | 182.5 | 223.7 | 215.0 | 184.7 | |
| ibuf_ua | | 37.0 | 83.4 | 80.2 | 39.6 | |
| vtemp_cold_v / vtemp_v / vtemp_hot_v | | 0.313 / 0.313 / 0.612 | 0.340 / 0.679 / 0.679 | 0.346 / 0.675 / 0.675 | 0.311 / 0.311 / 0.613 | |
| vpre_mid_v / vpre_low_v / vpre_high_v | | 0.571 / 0.287 / 0.855 | 0.558 / 0.258 / 0.843 | 0.562 / 0.262 / 0.848 | 0.630 / 0.315 / 0.944 | |
| vpre_settle_ns | | 1.8 | 34.8 | 17.6 | 19.7 | |
| vpre_to_low_ns / _to_high_ns / _to_mid_ns | | 453 / 161 / 356 | 847 / 1039 / 98 | 831 / 770 / 98 | 520 / 264 / 475 | |
| vpre_error_1us_mv | | 0.81 | 1.10 | 0.67 | 1.02 | |
| vctrl_error_1us_mv | | 9.5 | 4.5 | 5.7 | 4.8 | |
| vpre_source_ohm | | 76 | 114 | 84 | 79 | |
| vth_cold_v / vth_v / vth_hot_v | about 0.6 | 0.623 / 0.623 / 0.605 | 0.643 / 0.612 / 0.612 | 0.630 / 0.599 / 0.599 | 0.625 / 0.625 / 0.619 | yes |
| power_mw | | 0.30 | 0.61 | 0.60 | 0.35 | |

The limit on iref_cp × R1 is the plan's ±8 % about the 0.4225 V of tt. Over the crossings and
their temperature ends it stays within -1.5 % and +4.4 %. Two figures move more than at the
three corners, without a limit that they miss. At the hot crossings with best-case passives, vpre
sits 23 to 27 mV below vdd/4 and 7 to 12 mV below vdd/2 and 3 vdd/4, against 3 to 9 mV at the slow
corner, so the low recount level of the band search is 0.26 V. ibuf spreads from 37 to 83 µA, where
the three corners give 51 to 62 µA.

## Clock buffers

Command: the one above with BENCH = buffer. The buffer bench biases both buffers from its own
stand-in, so the spread of ibuf above is not part of these figures.

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| duty_pct (row clock_duty) | 45 to 55 | 52.0 | 50.0 | 53.5 | 48.2 | yes |
| edge_ps (row clock_edges) | at most 60 | 46.6 | 41.3 | 53.7 | 29.9 | yes |
| ps_per_mv | at most 0.05 | 0.140 | 0.069 | 0.157 | 0.044 | no (three crossings) |
| power_mw | 3 at tt | 2.41 | 2.79 | 2.35 | 3.57 | |
| cin_ff | | 34.5 | 30.0 | 29.5 | 34.9 | |
| cload_ff | | 166.6 | 136.7 | 136.7 | 166.6 | |
| div_duty_pct | | 54.5 | 45.5 | 53.7 | 48.1 | |
| div_edge_ps | at most 40 | 44.8 | 44.9 | 61.8 | 29.4 | no (three crossings) |
| div_ps_per_mv | part of 0.08 for the chain | 0.172 | 0.067 | 0.189 | 0.049 | no (three crossings) |
| div_power_mw | 1.5 at tt | 1.15 | 1.44 | 1.16 | 1.80 | |
| div_cin_ff | | 34.3 | 29.9 | 29.4 | 35.0 | |

The slow corner misses the same three limits. The crossings add the fast process at 1.14 V and
125 °C, and the slow process with best-case passives, where divbuf's edge is the slowest of any
condition (see the note 'Buffers at the crossings: supply slope and divbuf edges').

## Reference receiver

Command: the one above with BENCH = refbuf, on commit 366ef35 (2026-12-24). The four runs took
10.3 CPU minutes. No row reads this bench, so the limit on the edge ratio is the buffers document's
"within about 20 %".

| figure | limit | slow_cold | fast_hot_low | slow_best_passives | fast_worst_passives | met |
|---|---|---|---|---|---|---|
| vth_v | about 0.6 | 0.639 | 0.634 | 0.619 | 0.646 | yes |
| steer_ref_high_pct / steer_ref_low_pct | | 99.99 / 100.0 | 99.59 / 100.0 | 99.98 / 100.0 | 99.99 / 100.0 | |
| refbuf_swing_v / retime_swing_v | | 0.303 / 0.317 | 0.456 / 0.468 | 0.348 / 0.359 | 0.370 / 0.402 | |
| refbuf / retime rise, 20 to 80 % (ps) | | 124.6 / 143.9 | 119.5 / 115.3 | 108.6 / 138.5 | 126.1 / 148.4 | |
| rise_ratio | 0.8 to 1.2 | 0.87 | 1.04 | 0.78 | 0.85 | no (slow_best_passives) |
| refbuf / retime fall, 20 to 80 % (ps) | | 146.1 / 137.2 | 111.8 / 118.6 | 121.3 / 120.8 | 141.9 / 156.3 | |
| fall_ratio | 0.8 to 1.2 | 1.07 | 0.94 | 1.00 | 0.91 | yes |
| delay_rise_ps / delay_fall_ps | | 276 / 492 | 208 / 292 | 237 / 429 | 239 / 344 | |
| en_low_parked, nbias_zero_parked | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | yes |

At slow_best_passives refbuf's rising edge is 22 % faster than retime's, since retime's edge follows
divbuf's clock stage and refbuf's the comparator (note 'refbuf: edge 22 % faster than retime's at ss
with best-case passives'). A gate load on the comparator's a_p that brought the ratio to 0.85 to
1.14 at every condition was reverted, because the model bench's lock-point deck then found no
operating point at slow (same note). The slow_cold crossing needed the bench's single transient, because an
operating point with refbuf's en low did not converge there (note 'refbuf bench: no operating point
with refbuf's en low at ss and -40 °C').

## Loop release

This section is at the three sign-off corners, not the crossings. The feedback divider is held
while preset is high and restarts when the logic releases the loop (note 'Loop release with the
divider at any phase'), and the loop bench's settling run was run with its first divider edge late
and early at each corner. Each run is a hand run on 2026-12-24 at commit 151268c, with the
schematics, the behavioural oscillator and divider fitted at the corner, and the logic through
d_cosim:

    signoff sim benches/loop_release.toml loop_late --corner CORNER --out build/loop-CORNER-late
    signoff sim benches/loop_release.toml loop_early --corner CORNER --out build/loop-CORNER-early

benches/loop_release.toml includes signoff/pll.toml and adds the loop bench twice, with
`--step=2e-9` and `--step=-2e-9`, `--no-cycles` (the cycle runs do not pass through the release)
and the bands that the CI run's searches picked (11, 13 and 8). The two tt runs were made from an
earlier copy of that file kept in build/, the same but for the band: the tt late run searched
(`--band search`) and found band 11 again. No row uses these two benches, so signoff judges nothing
in them, and the limits below are those of the lock rows, applied by hand.

The step is measured from the reference edge one period after the release to the first divider
edge. It is larger than the nominal 2 ns, because the deck places the edge from the release, which
follows the reference edge by about 150 ps, and the buffered div edge follows the divider's phase
by div_delay (254 to 398 ps). The largest phase error is the largest offset of the divider edge
from its reference edge at any reference edge after the release.

| corner | step sign | step_ps | settled_error_ps | freq_error_ppm | lock_flag_us | largest phase error (ps) | model_error_pct | run |
|---|---|---|---|---|---|---|---|---|
| tt | late | 2425 | 26.98 | 0.90 | 1.41 | 2425 | 4.23 | build/loop-tt-late |
| tt | early | -1552 | 26.66 | 0.31 | 1.35 | 1552 | 1.86 | build/loop-tt-early |
| slow | late | 2655 | 22.05 | 2.14 | 1.54 | 2655 | 1.82 | build/loop-slow-late |
| slow | early | -1343 | 20.80 | 2.61 | 1.30 | 1343 | 3.50 | build/loop-slow-early |
| fast | late | 2364 | 22.76 | 0.07 | 1.43 | 2364 | 4.78 | build/loop-fast-late |
| fast | early | -1617 | 22.75 | 0.03 | 1.36 | 1617 | 3.11 | build/loop-fast-early |
| limit | | | at most 50 | at most 20 | flag set | | at most 20 | |

Every run locked and met the limits of lock_every_corner, lock_typical, lock_frequency, lock_flag
and model_agreement. In none did the phase error grow past its first offset, so no run slipped a
cycle. vctrl moved the right way at once, down to about 0.05 V with the divider late
and up to 0.88 to 1.04 V with it early, where the runs on main had driven it the wrong way. The
late step flagged lock later than the early one at every corner (by 0.06 to 0.24 µs) and settled
no closer to the reference, so benches/loop.py now takes `--step 2e-9` by default and CI runs the
late sign. The early sign gave the larger model_error_pct and freq_error_ppm at slow (3.50 %
against 1.82 %, 2.61 ppm against 2.14 ppm). Note that the early steps are the smaller ones (1.3 to
1.6 ns against 2.4 to 2.7 ns), because the deck's delays move both the same way.

The six runs took 19.7 to 27.8 CPU minutes each (144 in all) and 13.6 to 31.4 minutes of wall time
on a machine shared with other simulations. The cycle runs, loop_n31 and the signoff loop bench
itself with its rows were not run after the change.

The transistor divider's restart as it was before its first frame was shortened put its first edge
3.6 to 6.9 ns past N input periods after the release (divider document, section Hold and restart), later than the 2 ns of the runs above.
The settling run was therefore also run with the largest step that its held divider takes,
`--step=6e-9`, which the deck's delays make 6.4 to 6.6 ns, at tt and slow (bench loop_restart of
benches/loop_release.toml, hand runs of 2026-12-24 on the merged branches):

    signoff sim benches/loop_release.toml loop_restart --corner tt,slow -j 2 --out build/loop-restart

| corner | step_ps | settled_error_ps | freq_error_ppm | lock_flag_us | largest phase error (ps) | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 6364 | 27.67 | 2.98 | 1.67 | 6364 | 3.23 |
| slow | 6621 | 28.60 | 16.55 | 1.99 | 6621 | 2.45 |

Both took the step the short way and locked within the lock rows' limits, with no slip. At slow the
frequency error left after 4 µs (16.55 ppm) is close to lock_frequency's 20 ppm, because the larger
step rails vctrl for longer, so a shorter restart latency in pcounter (clocking its synchroniser on
the other edge of clk would save about 1 ns) is worth having. Each run took about 16 CPU minutes.

These 6.6 ns runs are of the divider before its first frame was shortened. pcounter now loads
P - 2 for the first frame after a release and takes held on the rising edge of clk, so the first
edge comes -1.4 to 1.5 ns from N input periods at tt, slow and fast (divider document, section Hold
and restart), within the 2 ns step of the runs above. The loop bench with that divider
(`signoff sim signoff/pll.toml loop --corner CORNER --out build/lp-CORNER`, hand runs of
2026-12-24 on the merged tree, schematic, cycle run on transistors) met every loop row:

| corner | settled_error_ps | freq_error_ppm | lock_flag | model_error_pct | power (mW) |
|---|---|---|---|---|---|
| tt | 27.01 | 0.91 | 1 | 4.22 | 15.16 |
| slow | 22.31 | 1.59 | 1 | 1.83 | 13.22 |
| fast | 22.76 | 0.07 | 1 | 4.78 | 17.45 |
