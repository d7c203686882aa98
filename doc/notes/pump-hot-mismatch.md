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

## The trim amplifier at the top of the window

A DC sweep of the static copies at the fast process and 125 °C showed rep 76 mV below mid at
vdd - 0.3 V, with the trim at -3.0 %, well inside its clamp. There the NMOS pair's tail node tnt
sits at 0.79 V while Mnd2's drain tdp, one diode drop of the 1 × 1 µm mirror device Mdp1 below vdd,
is at 0.82 V. Mnd2 is in triode, so the NMOS pair hardly steers and the PMOS pair's tail is out of
headroom too. Doubling the tails changed nothing for this reason.

## Attempts on 2026-12-24

The first figures are from hand DC sweeps of two static copies (out and mid held together, as in
the pump bench) with the cp netlist edited, on the schematic from commit fc53ed9. The worst
up/down mismatch over the window is given in percent.

| change | tt, 125 °C | fast, 125 °C | fast_hot_low | slow | kept |
|---|---|---|---|---|---|
| none | 1.19 | 2.00 | 1.65 | 0.77 | |
| Mvpd 4.5, 6 and 9 µm (vcasp higher, source units at lower Vds) | 1.30, 1.63, 2.68 | 2.02, 2.34, 4.05 | 1.71, 2.06, 3.69 | 0.84, 1.21, 2.10 | no |
| Mpx 28.5, 28.2 and 27.9 µm (untrimmed balance higher) | 0.90, 1.09, 1.31 | 1.76, 1.49, 1.18 | 1.44, 1.20, 0.91 | 0.96, 1.19, 1.49 | no |
| Mup1, Mup2, Mdp1 and Mdp2 8 µm wide | 1.03 | 1.76 | 1.46 | 0.76 | yes |
| the same and the trim tails doubled (Mtp, Mtn 1.2 µm) | 0.81 | 1.37 | 1.14 | 0.45 | no |

Raising vcasp starves the source units instead of the cascodes and moves the current. Moving Mpx
trades the top of the window for the bottom, where slow reaches 1.2 to 1.5 %. The wider mirrors
keep Mnd2 saturated and were kept. Doubling the tails as well gave the best match, but it doubles
the trim's clamp, and in the acquisition case at the fast process and 125 °C the trim was then
3.2 % off one cycle after the error against 1.7 % (note 'Trim disturbed for several cycles after
acquisition'), so it was not kept.

With the wider mirrors the pump bench gives these figures on the schematic, from the runs of
2026-12-24 on the commit that brings the change (whose parent is fc53ed9):

| run | worst mismatch (%) | up / down at the top (µA) | trim one cycle after the error, lead / lag (%) |
|---|---|---|---|
| `signoff sim signoff/pll.toml pump --corner fast --at temp=125 --out build/pump1` | 1.76 (was 2.00) | 1063.8 / 1082.6 | -1.72 / -1.11 (was -1.68 / -1.14) |
| `signoff sim signoff/pll.toml pump --corner tt --at temp=125 --out build/pump2` | 1.03 (was 1.19) | 858.4 / 867.3 | -1.13 / -1.09 (was -1.22 / -1.11) |
| `signoff sim benches/crossings.toml pump --corner fast_hot_low --out build/pump3` | 1.46 (was 1.65) | 931.2 / 944.9 | -1.34 / -1.09 (was -1.36 / -1.09) |

The 1 % aim is still missed at all three conditions, again only near the top of the window.

At the three corners the pump bench gives 0.43, 0.76 and 0.25 % (tt, slow, fast) with up and down
within 0.1 % of their earlier values, from `signoff sim signoff/pll.toml pump --corner tt,slow,fast -j 1`.
The pump loop bench (`signoff sim signoff/pll.toml pump_loop --corner tt,slow,fast -j 1`) settles at
25, 13 and 11 ps with div ahead of ref and holds it over the last microsecond. The whole loop's
benches were not run.
