* divider bench

.include spice/divider.spice
.option method=trap

.param fin=2.4e9
.param pbit3=1 pbit2=0 pbit1=0 pbit0=0 sbit1=0 sbit0=0

* power up from zero: the dynamic nodes of the divider have no dc path, and the operating point
* failed at tt and fast, so the run starts with uic and a 2 ns supply ramp
Vdd vdd 0 pwl(0 0 2n {vdd})

* input clock through two kit inverters
* A sine source is squared by the inverters. It sets no breakpoints, unlike a pulse, which saves
* a fifth of the run time.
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

* next stages: PFD clock pin on div, frequency counter on pre
Xload_div div_load div vdd 0 sg13g2_inv_1
Xload_pre pre_load pre vdd 0 sg13g2_inv_1

.save v(in) v(div)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* N = 32 (P 8, S 0): 70 output periods
tran 8.33p 950n 0 8.33p uic
wrdata divider_n32.txt v(in) v(div)

* N = 31 (P 7, S 3)
alterparam pbit3=0
alterparam pbit2=1
alterparam pbit1=1
alterparam pbit0=1
alterparam sbit1=1
alterparam sbit0=1
reset
tran 8.33p 920n 0 8.33p uic
wrdata divider_n31.txt v(in) v(div)
.endc
.end
