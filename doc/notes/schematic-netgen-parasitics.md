# netgen ignores the wire-load capacitors

A test drew an inverter with its 20 fF output load moved onto the input net, and netgen still
reported "Circuits match uniquely." The kit's netgen setup (ihp-sg13g2_setup.tcl) puts
cparasitic and Rparasitic on its list of ignored classes, so a wire-load capacitor can sit on
any net or have any value without netgen noticing.

The drawing tool now also compares the two netlists instance by instance: every instance must
exist in both, keep its parameters and connect to the same nets, with inner nets allowed to be
renamed. The test keeps the misplaced load as a case that must fail.
