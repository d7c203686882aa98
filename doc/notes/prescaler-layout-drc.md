# Prescaler layout: first DRC errors

Seen: once the layout matched its schematic, the kit's KLayout deck reported four rule classes.

| rule | count | place |
|---|---|---|
| NW.e | 2 | both ends of the VDD tap |
| M2.d | 10 | Metal2 tracks with one pin and a jumper |
| M3.b | 1 | jumpers of a and b at MPB2 |
| V1.b | 3 | gate vias on channel tracks |

Cause: the n+ tap strip ran to 0.2 µm from the well's ends against the 0.24 µm enclosure. A track that serves one strip and a jumper at the same x was only 0.3 µm long, under the 0.144 µm² minimum area of Metal2. The jumper of a stood on MPB2's gate, 0.25 µm from the jumper of b on MPB2's drain. Where a PMOS and an NMOS gate of one net nearly line up (MPB2 and MNB2 on a, MP1X and MN1X1 on out2, MPKI and MNKI on ckx), both stubs dropped a via on the same track less than 0.22 µm apart.

Fix: the tap strip stops 0.35 µm from the well's ends, short tracks grow to 0.7 µm, the jumper of a moves to MPA's drain, and two nearly aligned gates of one net share one via with a Metal1 bridge between their stubs.
