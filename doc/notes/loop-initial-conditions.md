# Filter preset lost at time zero

The behavioural loop (`make loop-behavioural`) started with vctrl at -0.44 V although `.ic` set it
to 0.6 V, and the loop spent its first microsecond pulling out of that.

Cause: the run used `uic`. Each cap_cmim of the kit is a 55 mΩ resistor in series with the plate
capacitance, and `uic` starts that inner node at 0 V. The `.ic` on the filter's node was shared
at once with four uncharged 14 pF plates.

Fix: no `uic`. The loop starts from an operating point with preset high, so the filter's switches
hold every filter node at vmid, and preset is released a few nanoseconds into the run. The
transistor loop bench starts the same way.
