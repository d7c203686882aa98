# Divider chain still moves with the supply

Seen: `signoff sim signoff/pll.toml push --corner tt` on the integrated cells (after the merge of
the reworked oscillator and bias) gave divider_ps_per_mv = -0.388 against the plan's 0.08 ps/mV.
A split of the same runs puts -0.12 ps/mV in divbuf and the rest in retime's two clock inverters,
stage 3 and output inverter, each moving about 0.15 % of its delay per mV.

Cause: every stage between the tank and div after divbuf's CML stages is a CMOS gate whose gate
swings rail to rail, and about 350 ps of such delay lie in the path. Retime needs about 100 ps of
clock delay after divbuf's output, so that the slow corner's prescaler edge (up to 421 ps after an
input edge at 2.4 GHz) is clear of the next sampling edge.

Tried, each as a hand copy of the bench's two supply runs at tt (±12 mV, integrated cells, and at
fast where given) with only the retime subcircuit or the divider's last stage replaced, judged by
`python3 -m benches.measure push --low LOW/push.txt --high HIGH/push.txt --vdd 1.2`:

| attempt | change in retime | divider_ps_per_mv at tt |
|---|---|---|
| cells as committed | | -0.388 |
| fewer and faster CMOS stages | clock inverters 2/1 µm and 6/3 µm, stage 2 and 3 and output inverter 1.4 to 1.5 times wider | -0.379 |
| clock delay from an RC | 1 kΩ rppd and a 7 × 7 µm cap_cmim ahead of the first clock inverter, with the wider stages | -0.445 |
| clock inverters on fixed currents | first clock inverter between an NMOS (1 µm) and a PMOS (2 µm) current source, gates held 0.8 V from ground and from vdd by stand-in sources | -0.295 |
| both clock inverters on fixed currents | as above, and the second inverter between 3 µm and 6 µm sources | -0.293 |
| the first, with 0.6 and 1.2 µm sources | | div stops, the clock edge is too slow |
| CML retiming flip-flop, first clock phase | see below | -0.472 |
| CML retiming flip-flop, other clock phase | see below | -0.237 |
| CML flip-flop, faster CML-to-CMOS stage | see below | -0.072 (tt), -0.050 (fast) |

The CML rows replace retime's oscillator-clocked flip-flop by a master-slave pair of CML latches
(4 µm clock pairs, 2 µm data and hold pairs, 2 kΩ rppd loads, 4 µm by 0.5 µm tails) clocked by
divbuf's second CML stage (o2p, o2n, brought out as ports in the hand copy), with the CMOS data
NAND(frame, pre) and its complement on the master's input pair. The slave drives an NMOS pair with
a PMOS mirror load (6 µm, 16 µm by 0.5 µm tail), whose output drives one 4/2 µm inverter to div.
The tails' gates are held at 0.65 V by a stand-in source. On the first clock phase the data arrives
while the slave is transparent, so the prescaler's timing reaches div (-0.369 ps/mV from clock to
slave output). On the other phase the latches move by under 0.005 ps/mV, and the slope left is the
CML-to-CMOS stage's. div kept 32 input periods in every run. The slow corner was not run, because
at that corner the integrated block finds no operating point and does not start from a power-up
within 160 ns. On the good phase at tt and 2.0 GHz the data edges lay at least 306 ps after the
sampling crossing and 120 ps before the next, so at 2.4 GHz and the slow corner (83 ps less period,
about 100 ps more prescaler delay) the sampling crossing would have to move later, for example by a
CML delay stage, which moves little with the supply.

The starved first inverter also held the retime margins in hand runs of spice/divider.spice at
2.4 GHz, N = 31: 284 ps after and 134 ps before the sampling edge at slow, 106 and 310 ps at fast.
Its delay grows with the supply (C·V/I with a fixed I), which offsets part of the other stages.

Fix: none in the cells yet. The best figure, -0.072 ps/mV at tt and -0.050 at fast with the CML
flip-flop, meets the plan's 0.08 ps/mV there. Building it needs divbuf to bring out o2p and o2n
and a tail bias (for example its own nb), retime to take them, and spice/divider.spice and the top
level to carry three more nets. Its margins at 2.4 GHz and the slow corner must then be shown by
the divider testbench, which will need a CML clock source. The fixed-current clock inverters
(-0.295 ps/mV) need two bias lines and the same port changes, for a smaller gain.
