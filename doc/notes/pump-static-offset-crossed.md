# Static offset with the crossed loop

Crossing the PFD's outputs at the top level puts the one-stage drive of the PFD's dn path, which
made the first cut's sink switch to out close before its dummy-side switch opened, onto the pump's
source. Moving that drive to the up path instead (up from Q_N and upb from Q in one stage, dn and
dnb in two) was tried, so that the sink keeps it. With the pump wired as at the top level, it gave
a net charge at zero phase error of +3.0, +4.3 and +22.0 fC a cycle at vctrl 0.3 V, mid-window
and vdd - 0.3 V at tt (pump bench with that PFD), against -0.5, -6.1 and -1.3 fC with the
arrangement kept.

Fix: the output stages stay as in the first cut (up and upb in two stages each, dn and dnb in one),
and the static offset is now at most 11 ps at every window point at tt and slow.
