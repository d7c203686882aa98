# Phase detector and charge pump

## pfd

The phase-frequency detector is two sg13g2_dfrbp_1 flip-flops. A ref edge sets up and a div edge
sets dn. When both are set, one sg13g2_a21oi_1 pulls RESET_B low and clears both. The flip-flops'
D input is en, and the same gate holds RESET_B low while en is low, so both outputs stay inactive.
Each output and its complement come from Q and Q_N through equal stages (sg13g2_inv_1, then
sg13g2_inv_4), so up/upb and dn/dnb switch together and can drive the pump's 100 µm switches.

| port | direction | function |
|---|---|---|
| ref | in | reference clock, rising edge sets up |
| div | in | divider clock, rising edge sets dn |
| en | in | high enables, low holds up and dn low |
| up, upb | out | pump source to out while up is high |
| dn, dnb | out | pump sink from out while dn is high |
| vdd, vss | supply | |

No delay is added in the reset path. The kit's flip-flop already gives a minimum pulse of 372 ps at
tt, which is above the 200 ps that the pump needs to hide its turn-on.

## cp

The pump reference is a cascoded diode-connected PMOS at iref. You must sink 50 µA out of iref
(bias does this). The reference is mirrored to eight 200 µA PMOS sources and, through a 50 µA copy
into an NMOS diode, to eight 200 µA NMOS sinks. One unit on each side is always on, and code0,
code1 and code2 switch the gates of 1, 2 and 4 more units between the reference and the rail, so
Icp = 200 µA × (code + 1). The default code 3 gives 800 µA. The code is static and must not change
while the loop is locked.

Each side has one shared cascode, biased by a diode at five times the unit current density so that
the source keeps about one overdrive of drain voltage. The mirrors use 0.52 µm and the cascodes
0.26 µm. Up raises out. The up current is steered to out while up is high (PMOS switch on upb) and
to the dummy node otherwise. The down current is steered the same way by dn and dnb. A follower of
two 5-transistor amplifiers (NMOS and PMOS input pairs, 25 µA each) holds the dummy node at out
across the whole window, and 1 pF of cap_cmim on the dummy node absorbs the switch edges.

| port | direction | function |
|---|---|---|
| up, upb, dn, dnb | in | from pfd |
| code2, code1, code0 | in | pump current, 200 µA × (code + 1) |
| iref | in | sink 50 µA here |
| out | inout | to the loop filter |
| vdd, vss | supply | |

Note that the follower can only absorb 25 µA per input pair. While a single source is steered to
out for a long time (during acquisition) the dummy node drifts and recovers at the next overlap.
In lock both sources switch together and the follower only carries the up-down mismatch.

## Testbench

benches/pump.sp drives ref and div from 62.5 MHz PULSE sources through two sg13g2_inv_1 each, at
zero phase error. The pump drives an 8.5 kΩ rppd in series with 57 pF of cap_cmim, with 0.25 pF
across, started at 0.6 V. iref is an rppd of 2 × 101 µm to vss, about 50 µA at tt. Two static
copies of cp with the output held by a voltage source give the up and down currents over the
control window. Run it with

    signoff sim signoff/pll.toml pump --corner tt

## Results

Code 3. The currents follow iref, which comes from the rppd and changes with the corner. Icp is
16.0 times iref at every corner, within 0.2 %.

| figure | tt | slow | fast |
|---|---|---|---|
| iref (µA) | 52.5 | 43.9 | 65.1 |
| up at 0.3 / 0.6 / vdd - 0.3 V (µA) | 841 / 840 / 831 | 702 / 702 / 690 | 1043 / 1042 / 1031 |
| down at 0.3 / 0.6 / vdd - 0.3 V (µA) | 839 / 855 / 858 | 700 / 717 / 719 | 1042 / 1060 / 1064 |
| worst mismatch over the window (%) | 3.2 | 4.1 | 3.2 |
| overlap at zero phase error (ps) | 372 | 524 | 277 |
| pfd power (mW) | 0.063 | 0.056 | 0.070 |
| cp power (mW) | 1.27 | 1.00 | 1.66 |

The overlap at the slow corner is above the 450 ps aim. The mismatch is 4.1 % at the slow corner,
mostly because the down current still rises by about 2 % between 0.3 and 0.6 V.
