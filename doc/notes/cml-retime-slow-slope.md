# CML retime: the div edge still moves with the supply at slow

Seen: hand copies of divbuf and retime alone (divbuf from the tank stand-in at 2.0 GHz, pre from a
pulse through kit inverters, idiv from a fixed 53, 61.5 and 51.1 µA as the bias bench gives),
supply 12 mV below and above nominal, delay from the tank's rising crossing to div's rising edge:

| CML-to-CMOS stage and output | slow | tt | fast |
|---|---|---|---|
| PMOS mirror load, 8 µm tail, 4/2 µm inverter | -0.344 | -0.052 | -0.025 |
| PMOS mirror load, 24 µm tail, 6/0.5 µm inverter | -0.205 | -0.077 | -0.031 |
| push-pull stage (two mirrors), rail to rail | -0.36 to -0.40 | | |
| 0.75 V CML stage on rppd loads driving the PMOS | -0.53 to -0.62 | | |
| PMOS pull-up through 1 to 2 kΩ of rppd | -0.19 to -0.23 | | |
| PMOS pull-up through a current source on a PMOS diode | -0.23 to -0.27 | | |
| as built: 16 µm tail, 12 µm mirror, 6/0.5 µm inverter | -0.209 | -0.070 | |

All figures are ps/mV. The latches moved under 0.01 ps/mV in every row.

Cause: c_o falls fast to about 0.4 V and then slowly to 0.13 V as the pair and its tail leave
saturation, so the div inverter's PMOS gains drive while c_o still falls. At slow the inverter takes
about 75 ps after c_o crosses half the supply, and that delay moves 0.19 % per mV. A 2/4 µm
inverter driven by a 20 ps edge moves -0.063 ps/mV at slow in a hand run, so a clean edge alone
does not bring the chain under 0.08 ps/mV there.

Fix: none yet. The built cell meets the chain's 0.08 ps/mV at tt and fast and misses it at slow.
An output stage whose drive does not follow the supply (for example the div inverter on a rail
regulated from the constant-gm core) has not been tried.
