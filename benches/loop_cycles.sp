* loop cycles on transistors, started in lock

.include benches/drivers.spice
.include spice/divider.spice
.include spice/pll.spice

Vpll vdd_pll 0 {vdd}
Vbench vdd_bench 0 {vdd}

* codes, enables and reference
Xen en vdd_bench 0 bit level=1
Xpreset preset vdd_bench 0 bit level=0
Xpfd_en pfd_en vdd_bench 0 step at={tenable} from=0 to=1
Xband band3 band2 band1 band0 vdd_bench 0 code4 value={band}
Xpresel1 presel1 vdd_bench 0 bit level=0
Xpresel0 presel0 vdd_bench 0 bit level=0
Xgate gate vdd_bench 0 bit level=0
Xclear clear vdd_bench 0 bit level=0
Xcode code3 code2 code1 code0 vdd_bench 0 code4 value={code}
Xdivide p3 p2 p1 p0 vdd_bench 0 code4 value={pval}
Xs1 s1 vdd_bench 0 bit level={floor(sval/2)}
Xs0 s0 vdd_bench 0 bit level={sval-2*floor(sval/2)}
Xref ref vdd_bench 0 clock delay={tref} period={1/fref}

* the loop with its sampling-switch load and the logic's clock input
Xpll ref en presel1 presel0 pfd_en preset band3 band2 band1 band0 code2 code1 code0
+ p3 p2 p1 p0 s1 s0 gate clear clk_out div pre sample q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vctrl ref_clk lp ln vdd_pll 0 pll
XCload clk_out 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
Xref_clk_load ref_clk_n ref_clk vdd_bench 0 sg13g2_inv_1

* filter charged to the settled control voltage, tank kicked once
.ic v(xpll.pump)={vlock} v(xpll.mid)={vlock} v(vctrl)={vlock}
Ikick lp ln pulse(0 200u 0.1n 10p 10p 200p 1)

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(ref) v(div) v(clk_out) v(vctrl) i(vpll) v(xpll.ref_pfd) v(xpll.div_pfd)
option klu
tran 10p $&tstop_cycles
let clk = v(clk_out)
let supply = i(vpll)
let ref_pfd = v(xpll.ref_pfd)
let div_pfd = v(xpll.div_pfd)
wrdata cycles.txt v(ref) v(div) clk v(vctrl) supply ref_pfd div_pfd
.endc
.end
