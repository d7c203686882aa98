# Phase detector, charge pump and lock detector

The loop is crossed at the top level. The PFD's up drives the pump's dn and dnb inputs and the
PFD's dn drives the pump's up and upb inputs, so a leading reference lowers vctrl and raises the
oscillator's frequency. Every figure on this page comes from the schematics with the pump wired
that way.

## pfd

The phase-frequency detector is two sg13g2_dfrbp_1 flip-flops. A ref edge sets qu and a div edge
sets qd. When both are set, an sg13g2_a21oi_1 pulls its output low, and an sg13g2_buf_1 passes it
on to both RESET_B pins. The flip-flops' D input is en, and the same gate holds RESET_B low while
en is low, so both outputs stay inactive.

The buffer is the reset delay. It is the least delay of kit cells that meets the rule for the
reset pulse: RESET_B must stay low for 1.5 times the flip-flop's minimum pulse width in the slow
Liberty (sg13g2_stdcell_slow_1p08V_125C), read at the transition that RESET_B really has. Without
the buffer the a21oi drives both RESET_B pins itself. Its 20 to 80 % fall then takes 108 ps at the
slow corner, where the Liberty asks for 292 ps, and the pulse is 497 ps long (1.70 times). The
buffer sharpens the edge to 55 ps, which lowers the requirement to 219 ps, and lengthens the pulse
to 567 ps (2.6 times). It adds about 40 ps to the overlap.

up and upb come from Q and Q_N through an sg13g2_inv_1 and an sg13g2_inv_4 each. dn is a single
sg13g2_inv_4 from Q_N and dnb one from Q. With the crossed loop, dn and dnb drive the pump's source
switches (see the note on the static offset with the crossed loop).

| port | direction | function |
|---|---|---|
| ref | in | reference clock, rising edge sets up |
| div | in | divider clock, rising edge sets dn |
| en | in | high enables, low holds up and dn low |
| up, upb | out | high while ref leads, to the pump's dn and dnb |
| dn, dnb | out | high while div leads, to the pump's up and upb |
| vdd, vss | supply | |

## cp

The pump reference is a cascoded diode-connected PMOS at iref. You must sink 50 µA out of iref
(the bias block does this). The reference is mirrored to eight 200 µA PMOS sources and, through a
copy into an NMOS diode (nref), to eight 200 µA NMOS sinks. One unit on each side is always on,
and code0, code1 and code2 switch the gates of 1, 2 and 4 more units between the reference and the
rail, so Icp = 200 µA × (code + 1). The default code 3 gives 800 µA (16 times iref). The code is
static and must not change while the loop is locked.

Each side has four shared cascodes biased by a diode at five times the unit density. The up
current is steered to out while up is high (PMOS switch on upb) and to the dummy node otherwise,
and the down current the same way by dn and dnb. A follower of two five-transistor amplifiers
(NMOS and PMOS input pairs, 200 µA tails) holds the dummy node at out, and 1 pF on the dummy node
absorbs the switch edges.

### Replica and trim

The replica is a quarter of one unit on each side (50 µA), with its own cascodes and switches held
on at the main switches' current density, and its node rep carries 0.86 pF. The trim amplifier
compares rep with mid, the filter's R1-C1 node. mid only moves with the charge on C1, so unlike
out it stays inside the window during acquisition. The amplifier has a PMOS pair (1 µA tail) for
the lower part of the window and an NMOS pair (about 2 µA tail) for the upper part. Their outputs
are mirrored so that each pair adds to or takes from the NMOS reference current at nref, and each
pair can move it by at most its own tail current. The trim of the sink against the source is
therefore clamped to about ±4 to ±5 % of the sink current, and the amplifier pulls rep onto mid,
where the replica's sink equals its source, so that the main sink matches the main source at out.

The copy into the NMOS reference (Mpx) is 4 % narrower than the PMOS reference diode. The
untrimmed sink then balances near the top of the window, where the source's cascode nears triode
and an offset between rep and mid costs most.

When the phase error is large, out rails and the main sources or sinks go into triode. Their gate
charge would kick the shared bias lines and with them the replica. To keep the trim quiet, the
follower's tails take their gates through 49 kΩ and 1 pF, and the cascode bias lines vcasn and
vcasp carry 4 pF each.

| port | direction | function |
|---|---|---|
| up, upb | in | source to out while up is high (from the PFD's dn and dnb) |
| dn, dnb | in | sink from out while dn is high (from the PFD's up and upb) |
| code2, code1, code0 | in | pump current, 200 µA × (code + 1) |
| iref | inout | sink 50 µA here |
| out | inout | to the loop filter's in |
| mid | in | the loop filter's R1-C1 node, sensed by the trim amplifier |
| vdd, vss | supply | |

## lockdet

The lock detector samples (up or dn) a delay D after each ref edge and after each div edge, in two
sg13g2_dfrbp_1 flip-flops, and ORs the two results into sample. A flip-flop is set when the PFD's
pulse outlasts D, which happens when the phase error of either sign exceeds about 1 ns. D starts
with copies of the reset path's own cells (an sg13g2_a21oi_1 and an sg13g2_buf_1), so it tracks
the in-lock pulse. An rppd-MIM delay of about 1 ns follows (49 kΩ... see the table below), squared
by an inverter and a buffer. The RC moves far less over the corners than a chain of delay cells,
whose delay spreads by more than 2:1 between the fast and the slow Liberty.

| port | direction | function |
|---|---|---|
| ref, div | in | the PFD's clocks |
| up, dn | in | the PFD's outputs |
| sample | out | high for a cycle after an error of more than about 1 ns |
| vdd, vss | supply | |
