# netgen ignores the wire-load capacitors

Changing one wire-load capacitor of the pcounter netlist from 1 fF to 2 fF left netgen's result at
"Circuits match uniquely.", and so does moving an inverter's output load onto its input (a case in
tests/test_schematic.py). The kit's netgen setup (ihp-sg13g2_setup.tcl) lists cparasitic and
Rparasitic as ignored classes, so a wire-load capacitor can sit on any net or have any value
without netgen noticing.

The drawing tool therefore also compares the two netlists instance by instance. Every instance
must exist in both, keep its parameters and connect to nets of the same names. The misplaced
load stays in the tests as a case that must fail.
