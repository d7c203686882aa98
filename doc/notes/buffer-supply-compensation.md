# Buffer supply sensitivity not reduced further

Seen: hand runs of clkbuf alone at the slow corner, with the buffer testbench's stand-in bias and
the supply at 12 mV below and above nominal, gave -0.077 ps/mV on the rising output edge and
-0.132 ps/mV on the falling one. Timing each node at fixed levels showed where the change arises.
On the falling edge, the pre-driver's PMOS pulls mid up 2 ps earlier over the 24 mV step, because
its drain-source voltage grows with the supply at 0.13 µm length. On the rising edge, the final
PMOS gains 24 mV of gate drive as mid falls to ground, and its edge comes 4.7 ps earlier, of which
the later start of mid (it falls from a higher rail) gives back 1.9 ps.

Tried, each on the same hand-run copy at the slow corner:

| change | rising edge | falling edge | edge time | result |
|---|---|---|---|---|
| first cut | -0.077 | -0.132 | 58.9 ps | |
| pre-driver 12/24 µm | -0.075 | -0.138 | 57.3 ps | no gain |
| final inverter 20/40 µm | -0.065 | -0.131 | 56.4 ps | small gain on one edge |
| final inverter 12/24 µm | -0.090 | -0.140 | 66.4 ps | worse, and past 60 ps |
| pre-driver and its bias diodes at 0.2 µm length | -0.047 | -0.180 | 71.8 ps | duty 58.5 %, past both limits |
| NMOS and PMOS drawing current from the bias diodes, gates on a supply divider | -0.066 to -0.071 | -0.130 to -0.131 | 59.5 to 60.3 ps | no gain before the bias collapses |
| final gates driven separately between ground and a fixed level, and between vdd and vdd minus a fixed level | | | | the idle current of the class-AB pre-drivers loads both fixed levels, which collapse |

Cause: an inverter whose gate swings from rail to rail moves by about 0.1 % of its delay per mV,
and the pre-driver's short-channel PMOS adds its output conductance. Neither the sizes nor the
bias of the existing stages change that.

Fix: none in this revision, and the cells are unchanged. Fixed-level gate drives for the final
inverter need references that can carry the pre-driver's idle current (source followers with a
decoupling capacitor), and a class-B pre-driver to keep that current small. The edge time at the
slow corner leaves 1.8 ps, so the final devices must grow with any such change.
