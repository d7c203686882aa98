# Pump: up and down part by 1.65 % when fast and hot at low supply

Seen: at the fast_hot_low crossing (ff, 1.14 V, 125 °C, best-case passives) the pump bench's static
copies give a worst up/down mismatch of 1.65 %, against the 1 % that the pump is designed to hold
over the control window. The whole of it is at the top of the window (0.84 V), where the up
current is 931.3 µA and the down current 946.8 µA. At 0.3 V and at vdd/2 the two agree within
0.3 %. At slow_best_passives (ss, 1.14 V, 125 °C, best-case passives) the worst is 0.96 %, again at
the top, and at the other two crossings it is 0.41 % and 0.25 %. The figures come from
`signoff sim benches/crossings.toml pump --corner slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives -j 2`
on the schematic.

Likely cause: the one in the note 'Up and down part at 125 °C'. The up current falls by 2.3 % from
0.3 V to the top of the window while the down current falls by 0.5 %, because the source's
cascode nears triode at 125 °C and the trim loop then leaves rep below mid, where the source's
slope is steepest. The leakage of the four off units adds to it. That note gave 2.00 % at the fast
process, 1.26 V and 125 °C, and the lower supply does not remove it.

Fix: none made here, since the crossings change no design. Every hot condition of the fast
process misses the 1 % aim at the top of the window, so the case belongs with the pump's open
points.

Later: with the trim mirrors widened to 8 µm (note 'Up and down part at 125 °C') the same crossing
gives 1.46 % (up 931.2 µA and down 944.9 µA at the top), from
`signoff sim benches/crossings.toml pump --corner fast_hot_low` on the schematic, 2026-12-24.
