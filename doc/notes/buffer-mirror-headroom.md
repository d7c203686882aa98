# Tail mirror starved at the first try

## Seen

The first operating point gave the CML tails a few µA instead of 0.5 and 1.2 mA, and the supply
current of clkbuf was 0.25 mA at tt.

## Cause

The enable switch was an NMOS in series with the PMOS mirror output, with its source at the input
bias node (0.73 V), so its gate drive was under 0.5 V. After that was changed to a PMOS, the
shared branch that set both the input bias and the tail reference left the PMOS mirror with
0.1 V at 1.14 V.

## Fix

The tail reference and the input bias have separate PMOS mirror branches, each with a PMOS enable
switch, so the tail reference branch keeps about 0.6 V across its mirror.
