* divider restart from hold

.include spice/divider.spice
.option method=trap

* The dynamic nodes of the divider have no dc path and the operating point fails at tt and fast,
* so the start run powers up with uic from a 2 ns supply ramp. The other runs start with uic from
* its last state (held = 1), on a supply that is already up.
Vdd vdd 0 pwl(0 {vdd*held} 2n {vdd})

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

* hold from the logic's preset through a kit inverter, falling at release
Vhold hold_b 0 pwl(0 0 {release} 0 {release+50p} {vdd})
Xhold hold hold_b vdd 0 sg13g2_inv_1

Xdivider in ckp ckn nbias p3 p2 p1 p0 s1 s0 hold pre div copy vdd 0 divider

* next stages: the PFD clock pin on div, lockdet and the logic on copy
Xload_div div_load div vdd 0 sg13g2_inv_1
Xload_copy1 copy_load1 copy vdd 0 sg13g2_inv_1
Xload_copy2 copy_load2 copy vdd 0 sg13g2_inv_1

* fcount's input stage on pre: the CLK pins of its two synchroniser flip-flops (sg13g2_dfrbp_1)
* and its clock gate (sg13g2_lgcp_1). Each pin's own transistors are copied from the kit cell,
* and the gates behind them are capacitance at 1.57 fF/um, since the whole cells cost a fifth of
* each run's CPU time. The clock gate's NAND input sees gate low, as between count windows.
Xsync1_clock sync1_clock pre vdd 0 sg13g2_inv_1
Csync1_load sync1_clock 0 6.5f
Xsync2_clock sync2_clock pre vdd 0 sg13g2_inv_1
Csync2_load sync2_clock 0 6.5f
Xgate_clockp gate_clock pre vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
Xgate_clockn gate_clock pre 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Cgate_load gate_clock 0 4.1f
Xgate_nandp vdd pre vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
Xgate_nandn 0 pre 0 0 sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1

.save v(in) v(div) v(pre) v(hold) v(xdivider.clk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran $&tstep $&tstop 0 $&tstep uic
wrnodev nodes.txt
let clk = v(xdivider.clk)
wrdata restart.txt v(in) v(div) v(pre) v(hold) clk
.endc
.end
