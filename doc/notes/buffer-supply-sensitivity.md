# Buffer delay moves with the supply

## Seen

With a self-biased pre-driver (an inverter with 10 kΩ feedback, AC-coupled from the second CML
stage), the buffer testbench gave 0.29 ps/mV at tt for both buffers, against 0.05 ps/mV
(`signoff sim signoff/pll.toml buffer --corner tt`, first cells). At the slow corner it was 0.50
for clkbuf and 0.70 for divbuf.

## Cause

A node-by-node split of the ±12 mV steps in a hand-run copy of the testbench showed that the CML
stages move by under 0.01 ps/mV. The pre-driver and the final inverter gave the rest. An inverter
whose input swings only ±0.2 V around its threshold draws a current that depends on how far the
rails sit from that input, so its delay follows the supply several times more strongly than with a
rail-to-rail input.

## Fix

The pre-driver gates are now AC-coupled separately, with the NMOS gate biased from a
ground-referenced diode and the PMOS gate from a vdd-referenced diode, so its slew current no
longer follows the supply. clkbuf went to 0.073 ps/mV at tt and 0.133 ps/mV at slow. The final
inverter still gives 0.09 to 0.12 ps/mV at slow, so the figure remains unmet.
