# modulus-harbor

modulus-harbor is a 2 GHz integer-N charge-pump PLL that clocks a 2 GS/s data converter. It is
reusable IP in IHP SG13G2 with sg13_lv devices, and it runs from one 1.2 V ±5 % supply, shared with
the SoC's logic, over -40 to 125 °C. A complementary LC oscillator with a 4-bit bank is locked to a
62.5 MHz reference. Its feedback divider carries the divide-by-4/5 counter of Yang, Dehng and Liu
('High-speed divide-by-4/5 counter for a dual-modulus prescaler', Electronics Letters, 1997),
rebuilt for this kit at 1.2 V, ahead of TSPC program and swallow counters, so N = 4P + S (N = 32
gives 2.000 GHz and N = 31 gives 1.9375 GHz).

Every analog block is a first-cut transistor schematic. The logic, the loop model and the
prescaler's layout are not built yet, and signoff/pending lists every row, cell and fault that is
still open.

## Block diagram

```
ref ──► pfd ──► cp ──► lf ──► vctrl ──► vco + capbank ══ lp/ln ══ coil_pi
         ▲                                   ║
         │ div                               ╠══► clkbuf ──► clk_out (150 fF)
       retime ◄── pcounter ◄── prescaler ◄── divbuf ◄══╝
                  scounter ── mc ──►┘
bias (constant-gm core and a bandgap over rppd copies of R1) feeds cp, vco, clkbuf, divbuf
```

| cell | function | document |
|---|---|---|
| pfd | tristate PFD of kit flip-flops | doc/pump.md |
| cp | cascode pump steered to out or to a dummy held at out, 200 µA × (code + 1) | doc/pump.md |
| lf | R1 8.5 kΩ and C1 57 pF with C2 0.25 pF, R3 5 kΩ into the varactors, preset switches | this page |
| vco, capbank | complementary LC oscillator, 4-bit cap_cmim bank | doc/vco.md |
| coil_pi | 1.2 nH pi model, differential Q of 10.0 at 2.0 GHz, outside every cell | cells/coil_pi.spice |
| bias | constant-gm core, pump reference from a bandgap on R1 units | doc/bias.md |
| clkbuf, divbuf | differential-to-CMOS buffers | doc/buffers.md |
| prescaler | the letter's divide-by-4/5 counter | doc/prescaler.md |
| pcounter, scounter, retime | TSPC program and swallow counters, retiming flip-flop | doc/divider.md |

The cells are xschem leaf schematics in cells/, each with the reason for every size beside the
device and its estimated wire loads. spice/divider.spice and spice/pll.spice join them. The first
drafts of the schematics were typed from netlists by short scripts that are not kept, and they
have been edited as schematics since, so the .sch files are the sources.

Three ports differ from the plan's block table. clkbuf and divbuf take their bias currents through
ports of their own (ibuf and idiv), bias has a separate idiv output for divbuf, and the loop has a
PFD enable (pfd_en) apart from en, so that the pump stays off while preset holds the filter and
the logic can enable it when preset is released.

## Results

Each row is the specification's limit. Every value comes from the schematic with estimated wire
loads: no block is drawn yet, and the loop model is not built yet. *block* is `signoff run
signoff/pll.toml` on 2026-12-21, *loop* is the loop bench at each corner (see below).

| row | limit | value | run | from |
|---|---|---|---|---|
| vco_low_edge | ≤ 1.925 GHz | 1.831 (tt), 1.764 (slow), 1.883 GHz (fast) | block, vco | schematic |
| vco_high_edge | ≥ 2.015 GHz | 2.114 (tt), 2.062 (slow), 2.160 GHz (fast) | block, vco | schematic |
| vco_band_overlap | ≥ 1 MHz | 13.7 MHz at worst (slow) | block, vco | schematic |
| coil_q | 9.9 to 10.1 | 9.999 | block, coil | the coil's pi model |
| prescaler_div4, prescaler_div5 | 0 errors | 0 and 0 at every corner, 1.14 V, 125 °C | block, prescaler | schematic (no layout yet) |
| prescaler_periods | ≥ 64 | 66 | block, prescaler | schematic (no layout yet) |
| prescaler_order_mc0, _mc1 | met | met at every corner | block, prescaler_order | schematic |
| divider_n32, divider_n31 | 0 errors | 0 and 0 at slow over 67 periods, 0 at N = 31 at fast | hand runs of the bench's deck, doc/divider.md; the signoff figures come from CI | schematic |
| lock_typical | ≤ 50 ps | 36.6 ps | loop at tt, settling run | schematic, behavioural oscillator and divider |
| lock_every_corner | ≤ 50 ps | 36.6 (tt), 35.6 (slow), 1.0 ps (fast) | loop, settling runs | schematic, behavioural oscillator and divider |
| lock_frequency | ≤ 20 ppm | 0.06 (tt), 0.10 (slow), 0.06 ppm (fast) | loop, settling runs | schematic, behavioural oscillator and divider |
| power | ≤ 36 mW | 12.2 mW at tt | loop at tt, transistor cycles | schematic |
| clock_duty | 45 to 55 % | 49.1 to 52.4 % | block, buffer | schematic |
| clock_edges | ≤ 60 ps | 58.2 ps at worst (slow) | block, buffer | schematic |
| bias_startup | met | met at every corner | block, bias | schematic |
| loop_bandwidth_low/high, phase_margin, jitter, supply_dj, lock_time, model_agreement | | not built | | the loop model |
| ref_spur, lock_n31, lock_flag, logic rows | | not built | | |

At slow the cycle runs start from a power-up and show no correction of the right sign (see the
loop bench below and signoff/pending). The transistor cycle runs show 32 output cycles in each of the ten divider periods at tt and fast, a first pump kick of the right sign (+35 mV at tt and +22 mV at fast for a reference 150 ps ahead) and a phase error that shrinks. The oscillator's bands at tt are drawn in
doc/img/tuning_tt.png (made by tools/plot_tuning.py from the oscillator bench's log), and the lock
transient of the settling run at tt in doc/img/lock_transient.png (tools/plot_lock.py). The
datasheet (doc/datasheet.md) has the block figures at each corner, and doc/design_review.rst the
review findings with their status.

## Tools

You need ngspice 45, xschem, Python 3 with the packages in requirements.txt, the IHP SG13G2 PDK
under $PDK_ROOT, and `signoff`, the project's sign-off command. signoff runs every bench at the
corners of signoff/pll.limits.toml and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

On a fresh machine, this runs the loop at tt, prints its figures and writes the lock transient to
doc/img/lock_transient.png:

    pip install -r requirements.txt && make loop

and this passes the tests:

    pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, and `make loop-behavioural` runs the loop with a
behavioural pump and oscillator around the filter cell, the development bench that closed the
loop first. CI runs .ci/run, which installs what it uses, builds the netlists, runs `make test`,
prints signoff/pending and runs `signoff run` on every configuration.

## The loop bench

A 199 ns run of the whole transistor deck at tt (the cycle run below) took 2,780 s of wall time
on one thread per simulated microsecond, about 46 minutes, so a settled lock from a 2 ns phase
error (about 3 µs) would need about 140 minutes a corner. The loop bench therefore uses the two
runs that the specification allows in its place, and every lock figure names its run:

- The settling run has the bias, PFD, pump and filter on transistors, and a behavioural oscillator
  and divider fitted at that corner. The fit comes from six short runs of the transistor
  oscillator, bank, coil and buffers at the preset band, from 0.25 to vdd - 0.25 V of vctrl, and
  from the charge that vctrl draws. The run starts with preset high, releases it at 20 ns with a
  2 ns reference phase error, and runs 4 µs. It gives settled_error_ps and freq_error_ppm.
- The cycle run is the whole loop on transistors. The filter starts at the settled control
  voltage, the reference is placed 150 ps ahead of a divider edge, and the PFD is enabled for ten
  reference cycles. It gives count_errors (output cycles in each divider period that are not N),
  correction_ok (the pump's first kick moves vctrl the right way and the phase error shrinks),
  power_mw and wall_s_per_us.

The preset band is a bench input for each corner (10 at tt, 13 at slow and 6 at fast), taken from
the oscillator bench, until the band search exists.

| corner | wall time of the loop bench | of which the transistor cycle runs | run |
|---|---|---|---|
| tt | 18.6 minutes | 8.5 minutes | CI run of .ci/run on a clean clone, 2026-12-21 |
| slow | about 44 minutes (estimate) | about 20 minutes | see below |
| fast | 19.6 minutes | 9.5 minutes | CI run of .ci/run on a clean clone, 2026-12-21 |

The times come from the files that each run wrote, with the other benches running beside them on
8 cores. In that CI run the slow corner's whole-loop operating point failed with every
convergence aid, so the slow loop gave no figures. The cycle runs now fall back to a power-up
start (uic, filter nodes held at the settled voltage) and look for the divider edge after 90 ns
instead of 28 ns, which adds about 4 minutes at tt and fast. The slow estimate adds the four
failed operating points of each cycle run (about 50 s each) and the power-up runs, which took 203
s and 570 s by hand at slow. That hand run counted 32 in every divider period, but its oscillator
had not reached the settled frequency, so the phase error grew and correction_ok was 0. The divider bench takes about 30 minutes a corner, and the whole CI run took 33 minutes.

## Folders

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and the coil model |
| spice/ | hand-written SPICE levels above the cells |
| benches/ | ngspice decks, the loop bench and the measurement package |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block documents, the design review and notes on each design failure |
| tests/ | tests of the measurement code, and the planted faults |
| tools/ | the lock transient plot |
