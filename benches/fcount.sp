* frequency counter on the divider

.include spice/divider.spice
.option method=trap

* divider held at the start run's last state, as in the divider runs
Vdd vdd 0 pwl(0 {vdd*held} 2n {vdd})

* tank stand-in and divbuf, as in the divider runs
Vtankp tank_sp 0 sin({vcm} {amp} {fin} 0 0 0)
Vtankn tank_sn 0 sin({vcm} {amp} {fin} 0 0 180)
Xrtankp tank_sp lp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrtankn tank_sn ln 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrref vdd nref 0 rppd w=0.5e-6 l=22e-6 b=0 m=1
Xmref nref nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmidiv idiv nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xdivbuf lp ln in ckp ckn nbias idiv en vdd 0 divbuf

* P 8 and S 0, so the prescaler divides by exactly 4 as in the band search
Vlow low 0 0
Vhigh high 0 {vdd}
Xp3 p3 low vdd 0 sg13g2_inv_1
Xp2 p2 high vdd 0 sg13g2_inv_1
Xp1 p1 high vdd 0 sg13g2_inv_1
Xp0 p0 high vdd 0 sg13g2_inv_1
Xs1 s1 high vdd 0 sg13g2_inv_1
Xs0 s0 high vdd 0 sg13g2_inv_1
Xen en low vdd 0 sg13g2_inv_1

Xdivider in ckp ckn nbias p3 p2 p1 p0 s1 s0 0 pre div copy vdd 0 divider
Xload_div div_load div vdd 0 sg13g2_inv_1
Xload_copy copy_load copy vdd 0 sg13g2_inv_1

* clear, then a gate window of a whole number of prescaler cycles, both from the reference
* domain through kit inverters
Vclear clear_source 0 pwl(0 {vdd} {tclear} {vdd} {tclear+100p} 0)
Xclear1 clear_b clear_source vdd 0 sg13g2_inv_1
Xclear2 clear clear_b vdd 0 sg13g2_inv_2
Vgate gate_source 0 pwl(0 0 {tgate} 0 {tgate+100p} {vdd} {tgate+window} {vdd} {tgate+window+100p} 0)
Xgate1 gate_b gate_source vdd 0 sg13g2_inv_1
Xgate2 gate gate_b vdd 0 sg13g2_inv_2

* fcount on a supply of its own, to weigh its power
Vfcount vdd_fcount 0 pwl(0 0 2n {vdd})
Xfcount pre gate clear q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_fcount 0 fcount

* logic inputs on every count bit
Xload10 load10 q10 vdd 0 sg13g2_inv_1
Xload9 load9 q9 vdd 0 sg13g2_inv_1
Xload8 load8 q8 vdd 0 sg13g2_inv_1
Xload7 load7 q7 vdd 0 sg13g2_inv_1
Xload6 load6 q6 vdd 0 sg13g2_inv_1
Xload5 load5 q5 vdd 0 sg13g2_inv_1
Xload4 load4 q4 vdd 0 sg13g2_inv_1
Xload3 load3 q3 vdd 0 sg13g2_inv_1
Xload2 load2 q2 vdd 0 sg13g2_inv_1
Xload1 load1 q1 vdd 0 sg13g2_inv_1
Xload0 load0 q0 vdd 0 sg13g2_inv_1

.save i(vfcount) v(pre) v(gate) v(xfcount.gate1) v(xfcount.gclk) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran $&tstep $&tstop 0 $&tstep uic
let gclk = v(xfcount.gclk)
let gate1 = v(xfcount.gate1)
let supply = -i(vfcount)
wrdata fcount.txt v(pre) v(gate) gate1 gclk supply v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
