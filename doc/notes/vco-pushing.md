# Supply pushing far above the ripple budget

## Seen

With the first varactor ladder and an ideal 200 µA sink on vtail, band 9 at vctrl 0.6 V moved from
1995.19 MHz at 1.17 V to 1994.11 MHz at 1.23 V. That is -18 MHz/V, against the 1.5 MHz/V that the
ripple budget allows.

## Cause

About -14.5 MHz/V came from that ladder, an rppd string to vss. Its top tap sat at 0.92 V, so the
cascoded PMOS copy that feeds it had 0.28 V for two devices and its cascode ran with about 60 mV
across it. The tap followed vdd at 0.3 V/V, and a higher gate bias acts like a lower vctrl. With
the ladder copy held on a fixed supply, the rest of the core still pushes by -3.5 MHz/V.

## Fix

The resistor ladder was replaced by two diode-connected NMOS devices (12 µm by 1 µm) under two
1 kΩ steps. A diode stack turns a change of its feed current into a far smaller change of voltage
than a resistor does, and it follows the varactors' own threshold over process and temperature.
The tap now follows vdd at 0.1 V/V and the pushing is -8.3 MHz/V, still above the budget. A mirror
of three times the width on top of that (reference 96 µm, tail 2208 µm, ladder copy 24 µm, cascode
resistor cut to 2.5 µm) gave -6.3 MHz/V and was not taken. The turned-round varactor (note
"Oscillator gain falls across the control window") needs offsets of only 0.1 to 0.5 V, which leave
room for a well-saturated cascode.

## Run

Hand runs of the bench deck at tt with vdd stepped by ±30 mV and vtail on an ideal 200 µA sink,
band 9, vctrl 0.6 V. These are estimates and were not run through signoff.
