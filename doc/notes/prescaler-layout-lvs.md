# Prescaler layout: gate stubs shorted in the channel

Seen: the first extraction of layout/prescaler.tcl did not match the schematic. Net in was joined to mcx, and mc to out2, so the layout had 24 nets against the schematic's 26 and one PMOS fewer after parallel devices were merged.

Cause: the PMOS and NMOS rows face their gate contacts into a shared channel, and each gate reaches its Metal2 track through a vertical Metal1 stub. Where a PMOS gate sits over an NMOS gate of another net, the two stubs overlap unless the NMOS track lies below the PMOS one. MPPRE (in) sits over MNMCX (mcx), and in the NAND MPN1 (mc) sat over MNN1 (out2).

Fix: mcx takes the lowest channel track, and the NAND's PMOS are placed in the order MPN3, MPN2, MPN1, so that each sits over the NMOS of the same input. The script now checks every pair of gate stubs and every pair of tracks on one level for a clash between nets, and stops without writing the GDS if it finds one.
