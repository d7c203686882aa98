* divider at one modulus

.include spice/divider.spice
.option method=trap

* The dynamic nodes of the divider have no dc path and the operating point fails at tt and fast,
* so each run starts with uic from a 2 ns supply ramp.
Vdd vdd 0 pwl(0 0 2n {vdd})

* tank stand-in: antiphase sines at the oscillator's swing and common mode, each through 50 Ohm
* of rppd, into divbuf as in the loop
Vtankp tank_sp 0 sin({vcm} {amp} {fin} 0 0 0)
Vtankn tank_sn 0 sin({vcm} {amp} {fin} 0 0 180)
Xrtankp tank_sp lp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrtankn tank_sn ln 0 rppd w=4e-6 l=0.5e-6 b=0 m=1

* bias stand-in for idiv: an NMOS mirror fed through rppd from the supply, about 50 uA
Xrref vdd nref 0 rppd w=0.5e-6 l=22e-6 b=0 m=1
Xmref nref nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmidiv idiv nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Ven en_b 0 0
Xen en en_b vdd 0 sg13g2_inv_1

Xdivbuf lp ln in ckp ckn nbias idiv en vdd 0 divbuf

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

Xdivider in ckp ckn nbias p3 p2 p1 p0 s1 s0 pre div copy vdd 0 divider

* next stages: the PFD clock pin on div, lockdet and the logic on copy, and on pre a copy of
* fcount's input stage (two kit flip-flop clocks and the clock gate)
Xload_div div_load div vdd 0 sg13g2_inv_1
Xload_copy1 copy_load1 copy vdd 0 sg13g2_inv_1
Xload_copy2 copy_load2 copy vdd 0 sg13g2_inv_1
Xload_pre1 pre_q1 pre_qn1 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre2 pre_q2 pre_qn2 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre3 pre_g pre 0 vdd 0 sg13g2_lgcp_1

.save v(in) v(div) v(copy) v(pre) v(ckp) v(ckn) v(xdivider.xretime.frame) v(xdivider.xretime.ck)
+ v(xdivider.xretime.r_q) v(xdivider.xretime.r_qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep uic
let frame = v(xdivider.xretime.frame)
let ck = v(xdivider.xretime.ck)
let rq = v(xdivider.xretime.r_q)
let rqb = v(xdivider.xretime.r_qb)
wrdata divider.txt v(in) v(div) v(copy) v(pre) frame ck v(ckp) v(ckn) rq rqb
.endc
.end
