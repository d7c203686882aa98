# Up and down part at 125 °C

The replica-trimmed pump matched within 0.42 % (tt), 0.70 % (slow) and 0.26 % (fast), but a DC
sweep of the static copies at 125 °C gave 1.48 % at tt and 2.73 % at the fast process, both at
vdd - 0.3 V (hand runs of the cp schematic, out and mid held together). With the trim amplifier
replaced by an ideal one, the fast process at 125 °C still parted by 1.0 to 1.2 % across the whole
window.

Causes:
- At code 3 four units on each side are off, with their gates at the rail. At 125 °C their
  leakage adds to the main currents, the NMOS side more than the PMOS side, and the replica has no
  off units.
- At the top of the window the source's cascode is near triode when hot, so the replica node's
  output resistance falls and the trim loop leaves rep 40 to 60 mV below mid, where the source's
  slope is steepest.

Fix: the replica carries a quarter unit on each side with its gate at the off level (the four off
units of code 3, scaled to the replica), which brings the ideal-trim mismatch to 0.2 % at the fast
process and 125 °C. The worst mismatch is now 1.20 % at tt and 125 °C and 2.03 % at the fast process
and 125 °C, both at vdd - 0.3 V only. Source switches of 200 µm halved their drop and gave 0.91 %
and 1.66 %, but they put 12 fC more into out a cycle at zero phase error (-19.8 against -8.1 fC at
tt, hand run of the pump bench's middle loop with the new filter), so they were not kept. Neither
condition is one of the three corners, where the worst mismatch stays at 0.76 %.
