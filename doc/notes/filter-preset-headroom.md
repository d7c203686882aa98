# Filter preset cannot reach vdd - 0.3 V through NMOS switches

With single NMOS switches (4 / 0.13 µm) on a gate at vdd, a hold at vpre = 0.84 V left mid at
0.714 V after 2 µs and 0.769 V after 6 µs at the slow corner, and 0.872 V of 0.96 V at fast and
-40 °C (hand runs of lf with 1.2 pF on vctrl). The switch sits near its threshold once the body
effect is added, so the band search's recount at the top of the window would count at the wrong
vctrl.

Fix: each switch is a transmission gate (NMOS 4 / 0.26 µm, PMOS 8 / 0.26 µm) with a kit inverter
for the PMOS gates, which adds vdd to lf's ports. mid now settles within 5 mV of 0.84 V in 2.6 µs
at slow.
