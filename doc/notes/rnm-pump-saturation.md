# Loop model: false static phase error from the pump's compliance

The first loop model settled at a steady phase error of 305 ps (band 8, vctrl 0.49 V) in a cold start
with the curves moved by 5.5 MHz, where the charge balance predicts -6.7 ps.

C2 is only 0.25 pF, so a sink pulse of 855 µA drives the pump node by about 3.4 V/ns and reaches the
rail within a few time steps. The pump model scaled its currents by the headroom found at the start
of each 100 ps step, so during the overlap that followed a saturated sink pulse the source ran at full
current against a sink still switched off. That charge of the wrong sign balanced the lead, and the
filter's clamp at 0 V discarded the rest.

The pump now delivers its full currents, and the filter holds vin, vmid and vctrl between 0.15 V and
vdd - 0.15 V, dropping the charge beyond that range as a saturated pump would. The same run settles
at -6.7 ps and locks at 12.1 µs. Note that the real pump node also swings by about a volt for a
300 ps error, so large errors are corrected at less than the linear gain.
