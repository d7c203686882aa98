# VCO tail out of headroom

## Seen

With cross-coupled pairs of 24 µm (NMOS) and 48 µm (PMOS) the oscillator drew 1.2 mA instead of about
5 mA and did not start within 20 ns at tt. The tail and its cascode together had 40 mV across them.

## Cause

The complementary pairs and the PMOS cascode tail are stacked on 1.2 V. Small pairs need about
0.55 V of gate drive each at 2.3 mA, so the pair stack took the whole supply and the tail fell into
triode.

## Fix

The pairs were widened to 240 µm and 480 µm, the PMOS pair has its body on its common source, and
the tail mirror was widened (reference 32 µm, tail 736 µm). The tail now has about 0.2 V and its
cascode about 0.15 V while the oscillator runs at tt.

## Run

Hand runs of the prototype deck at tt, before the cells were drawn in xschem. The bench
(benches/vco.sp) confirms the tail current through power_mw.
