* divider at one modulus

.include spice/divider.spice
.option method=trap

* The dynamic nodes of the divider have no dc path and the operating point fails at tt and fast,
* so each run starts with uic from a 2 ns supply ramp.
Vdd vdd 0 pwl(0 0 2n {vdd})

* input clock: a sine squared by two kit inverters sets no breakpoints, unlike a pulse
Vsource source 0 SIN({vdd/2} {vdd/2} {fin})
Xdrive1 sourceb source vdd 0 sg13g2_inv_1
Xdrive2 in sourceb vdd 0 sg13g2_inv_4

* static P and S bits, each through a kit inverter
Vp3 p3b 0 {vdd*(1-pbit3)}
Vp2 p2b 0 {vdd*(1-pbit2)}
Vp1 p1b 0 {vdd*(1-pbit1)}
Vp0 p0b 0 {vdd*(1-pbit0)}
Vs1 s1b 0 {vdd*(1-sbit1)}
Vs0 s0b 0 {vdd*(1-sbit0)}
Xp3 p3 p3b vdd 0 sg13g2_inv_1
Xp2 p2 p2b vdd 0 sg13g2_inv_1
Xp1 p1 p1b vdd 0 sg13g2_inv_1
Xp0 p0 p0b vdd 0 sg13g2_inv_1
Xs1 s1 s1b vdd 0 sg13g2_inv_1
Xs0 s0 s0b vdd 0 sg13g2_inv_1

Xdivider in p3 p2 p1 p0 s1 s0 pre div vdd 0 divider

* next stages: the PFD clock pin on div, and on pre a copy of fcount's input stage (two kit
* flip-flop clocks and the clock gate)
Xload_div div_load div vdd 0 sg13g2_inv_1
Xload_pre1 pre_q1 pre_qn1 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre2 pre_q2 pre_qn2 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre3 pre_g pre 0 vdd 0 sg13g2_lgcp_1

.save v(in) v(div) v(pre) v(xdivider.xretime.frame) v(xdivider.xretime.ck)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep uic
let frame = v(xdivider.xretime.frame)
let ck = v(xdivider.xretime.ck)
wrdata divider.txt v(in) v(div) v(pre) frame ck
.endc
.end
