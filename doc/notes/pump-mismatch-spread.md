# Up and down part by up to 4 % with device mismatch

The trim makes the replica's sink equal its source, so any mismatch between the replica and the
main units is not corrected. Ten hand DC runs at tt with the kit's mismatch models (mos_tt_mismatch,
seeds 1 to 10), each of a pump with both currents steered to a held out and mid, gave a net current
of -3.9 to +3.9 % of Icp at 0.3, 0.6 and 0.9 V, a standard deviation of 2.3 % over the ten seeds. The replica's
devices are a quarter of one unit (7.8 µm² of sink gate), the smallest matched devices in the
path, and the spread shrank with a larger replica (below).

A replica of a full unit, with the reference copy Mpx re-centred at 29.0 µm, narrowed the same ten
seeds to -1.6 to +4.1 % and also brought tt at 125 °C under 1 %. It was not kept: in the
acquisition case at slow the trim was 1.9 to 3.1 % off one cycle after the error (against 0.3 to
1.2 % now), because the larger replica takes a larger share of the bias kicks of a railed output.

Open: the ±1 % matching holds at the three corners without mismatch only. The spur bench's mismatch
samples will show the effect on the loop, and a larger replica together with a wider trim clamp or
larger reference copies is the next step.
