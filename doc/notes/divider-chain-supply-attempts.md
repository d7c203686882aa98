# Divider chain still moves with the supply

Seen: `signoff sim signoff/pll.toml push --corner tt` on the integrated cells (after the merge of
the reworked oscillator and bias) gave divider_ps_per_mv = -0.388 against the plan's 0.08 ps/mV.
A split of the same runs puts -0.12 ps/mV in divbuf and the rest in retime's two clock inverters,
stage 3 and output inverter, each moving about 0.15 % of its delay per mV.

Cause: every stage between the tank and div after divbuf's CML stages is a CMOS gate whose gate
swings rail to rail, and about 350 ps of such delay lie in the path. Retime needs about 100 ps of
clock delay after divbuf's output, so that the slow corner's prescaler edge (up to 421 ps after an
input edge at 2.4 GHz) is clear of the next sampling edge.

Tried, each as a hand copy of the bench's two supply runs at tt (±12 mV, integrated cells) with
only the retime subcircuit replaced, judged by
`python3 -m benches.measure push --low LOW/push.txt --high HIGH/push.txt --vdd 1.2`:

| attempt | change in retime | divider_ps_per_mv at tt |
|---|---|---|
| cells as committed | | -0.388 |
| fewer and faster CMOS stages | clock inverters 2/1 µm and 6/3 µm, stage 2 and 3 and output inverter 1.4 to 1.5 times wider | -0.379 |
| clock delay from an RC | 1 kΩ rppd and a 7 × 7 µm cap_cmim ahead of the first clock inverter, with the wider stages | -0.445 |
| clock inverters on fixed currents | first clock inverter between an NMOS (1 µm) and a PMOS (2 µm) current source, gates held 0.8 V from ground and from vdd by stand-in sources | -0.295 |
| both clock inverters on fixed currents | as above, and the second inverter between 3 µm and 6 µm sources | -0.293 |
| the first, with 0.6 and 1.2 µm sources | | div stops, the clock edge is too slow |

The starved first inverter also held the retime margins in hand runs of spice/divider.spice at
2.4 GHz, N = 31: 284 ps after and 134 ps before the sampling edge at slow, 106 and 310 ps at fast.
Its delay grows with the supply (C·V/I with a fixed I), which offsets part of the other stages.

Fix: none in the cells yet, so the best figure, -0.295 ps/mV, needs a bias that this revision does
not have. Starving retime's clock inverters needs two bias lines (an NMOS gate voltage and a PMOS
gate voltage from diodes on a supply-insensitive current, for example divbuf's own nb and pb), so
retime, spice/divider.spice and the top level gain ports. The plan's 0.08 ps/mV needs more: a
retiming latch pair in current-mode logic clocked straight from divbuf's second CML stage, with
one CML-to-CMOS stage after it, would leave about divbuf's own -0.12 ps/mV. That was not tried.
