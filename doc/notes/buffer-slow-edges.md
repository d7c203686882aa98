# Output edges too slow at the slow corner

## Seen

The first clkbuf gave 111.6 ps of 20-80 % edge time into 150 fF at the slow corner (ss, 1.14 V,
125 °C), against 60 ps (`signoff sim signoff/pll.toml buffer --corner slow`). divbuf did not reach
20 % and 80 % of the supply at all (0.27 to 1.02 V).

## Cause

The second CML stage swung only 0.34 V at the slow corner, and the self-biased pre-driver could not
turn its 6 and 12 µm devices fully on from that swing, so the final inverter saw a sine of 0.3 to
0.9 V. The final inverter alone, with a sharp input, needs 12 and 24 µm for about 50 ps.

## Fix

Larger stage loads (1.3 kΩ and 860 Ω) raise the swing at the slow corner to about 0.5 V, the
split-gate pre-driver (9 and 18 µm) is biased by its own diodes, and the final inverter is 16 and
32 µm. clkbuf now gives 58.2 ps at slow and 2.97 mW at tt. divbuf is rail to rail at slow but
still at 61.1 ps against 40 ps.
