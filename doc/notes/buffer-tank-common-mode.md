# NMOS pair cannot sit on the tank common mode

## Seen

With the first stage DC-coupled to the tank (common mode 0.55 to 0.65 V), the NMOS pair leaves its
tail with under 0.15 V, and a PMOS pair has no headroom at 1.14 V. The device check at the slow
corner gave about 5 µA/µm for an sg13_lv_nmos at a gate-source voltage of 0.5 V.

## Cause

The sg13_lv threshold is near 0.45 V, so a pair biased at the tank common mode runs in weak
inversion with its tail in triode.

## Fix

Each tank node is AC-coupled through a cap_cmim (7 × 7 µm in clkbuf, 8 × 8 µm in divbuf), and the
pair gates are biased at about 0.8 V through 10 kΩ of rppd. The bias node carries 25 µA of the
reference current through 12 kΩ of rppd and an NMOS diode, so it follows process and temperature
rather than the supply.
