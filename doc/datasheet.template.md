# modulus-harbor datasheet

{{notice}}

modulus-harbor is a 2 GHz integer-N sampling-clock PLL in IHP SG13G2 (sg13_lv devices) for a 2 GS/s
data converter. It runs from one 1.2 V ±5 % supply over -40 to 125 °C, locks a complementary LC
oscillator to a 62.5 MHz reference through the divide-by-4/5 counter of Yang, Dehng and Liu, and
drives a 150 fF sampling-switch load. A band search picks one of 16 oscillator bands before the
loop closes.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V ±5 % |
| temperature | -40 to 125 °C |
| reference | 62.5 MHz CMOS |
| division | N = 4P + S, N = 32 (2.000 GHz) and N = 31 (1.9375 GHz) |
| pump current | 200 µA × (code + 1), default code 3 |
| output load | 150 fF |

## Ports

The analog top level (subcircuit pll) has these ports. The control inputs are driven by the logic.

| port | direction | function |
|---|---|---|
| ref | input | 62.5 MHz reference, into refbuf and the logic's clock buffer |
| en | input | enables the bias and the oscillator |
| presel1, presel0 | input | vpre level during the band search (00 vdd/2, 01 0.3 V, 10 vdd - 0.3 V) |
| pfd_en | input | enables the PFD |
| preset | input | holds the filter at vpre and the divider at rest |
| band3 to band0 | input | oscillator band |
| code2 to code0 | input | pump current code |
| p3 to p0, s1 and s0 | input | divider counts P and S |
| gate, clear | input | frequency counter window and clear |
| clk_out | output | 2 GHz sampling clock into 150 fF |
| div | output | divided clock to the logic |
| pre | output | prescaler output |
| sample | output | lock detector sample |
| q10 to q0 | output | frequency counter count |
| ref_clk | output | the logic's clock, a kit buffer (sg13g2_buf_4) on ref |
| vctrl | analog | oscillator control voltage |
| lp, ln | analog | tank nodes |
| vdd, vss | supply | 1.2 V supply and ground |

## Corners

The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, worst-case resistors and
capacitors) and fast (ff, 1.26 V, -40 °C, best-case resistors and capacitors). The rows on the
loop's dynamics also run each corner at -40 and 125 °C, and the prescaler's rows run each process
at 1.14 V and 125 °C.

## Figures

The table gives every row of the specification at each corner. The source column says whether a
figure comes from the loop model, the schematics, the extracted layout or the RTL. The divider's
rows use the schematics with the prescaler's extracted layout. Block figures that no row judges
are given in the block documents.

{{figures}}

The bias_startup row comes from the bias bench, which loads iref_cp with a diode stand-in. With the
cp cell on iref_cp the pump's reference starts only once leakage pulls the pump's cascode bias
down, so the 5 % start fails after the 100 ns ramp at every corner and after the 100 µs ramp at
fast. The lock_time figures assume a pump that runs from en. With the cp cell's own start, the lock
from power-up misses the 25 µs at tt and fast. At slow the reference is up before the band search
ends, and the figure stands.

## Plots

The first four plots below are made by `make plots` (tools/plot_tuning.py, plot_lock.py,
plot_noise.py and plot_layout.py) from the bench folders of the clean-clone CI run of 55854c6
(2026-12-24) at tt. The cells that they show are unchanged since, except the pump's trim
mirrors (doc/pump.md), which leave the pump's currents within 0.1 %.

The oscillator's bands at -40 °C (solid) and 125 °C (dashed) come from the schematic (oscillator
bench at tt, its runs at both temperature ends). The shaded strip is the range that the N = 31 and
N = 32 targets need.

![tuning curves](img/tuning_tt.png)

The cold start on the left comes from the loop model. It is the real-number loop in Icarus at
N = 32 with the model bench's fit at tt, run again with a probe on the band and vctrl, and it
repeats that run's trace exactly. You can see the band search (bands 8, 12, 10 and 11) with vctrl
held at vpre, then the release and the lock flag. The settling run on the right comes from the
schematic (loop bench at tt). It starts from the preset level with the band already chosen.

![cold start and settling](img/lock_transient.png)

The phase noise by source comes from the loop model at tt, at the noisiest lock point. The model
bench's block runs are read back from their logs and passed through the noise budget, which gives
the same 491 fs as the run. The shaded span is the 10 kHz to 31 MHz integration band, and each
label gives that source's jitter over it. These are estimates from the impulse sensitivity
function and .noise.

![phase noise by source](img/phase_noise.png)

The prescaler's layout is drawn from the GDS that `make layout` builds from its Magic script,
which is unchanged since 55854c6. Its figures above come from this layout after extraction.

![prescaler layout](img/prescaler_layout.png)

The logic's routed layout is drawn by tools/plot_layout.py (`make flow-plot`) from the GDS of the
logic_flow bench in the clean-clone CI run of d327f48 (2026-12-24), whose rows it gave.

![logic layout](img/logic_layout.png)
