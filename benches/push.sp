* oscillator pushing and clock-path delays against the supply

.include spice/divider.spice
.include benches/drivers.spice
.option method=trap

* The whole block, bias included, hangs on the stepped supply. Every logic level comes from a
* kit inverter on that supply.
Vdd vdd 0 pwl(0 {vsup*(1-power_up)} 2n {vsup})
Xen en vdd 0 bit level=1
Xlow low vdd 0 bit level=0
Xband band3 band2 band1 band0 vdd 0 code4 value={band}

* pump reference input stand-in: the pump's PMOS mirror diode
Xiref iref_cp iref_cp vdd vdd sg13_lv_pmos w=30u l=0.52u ng=2 m=1
Xvpre_wire vpre 0 cparasitic C=20f

* tank
Xbank lp ln band3 band2 band1 band0 vdd 0 capbank
Xcoil lp ln 0 coil_pi

* Control voltage at mid-window through the filter's 5 kOhm R3, referred to ground as the
* filter holds it.
Vctrl vctrl_source 0 {vctrl_v}
Xr3 vctrl_source vctrl 0 rppd w=1e-6 l=19e-6 b=0 m=1

* output buffer into the sampling switch
Xclkbuf lp ln clk ibuf en vdd 0 clkbuf
XCload clk 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1

* divider chain at N = 32 into the PFD, copy into lockdet and the logic, pre into fcount's
* input stage
Xdivbuf lp ln vin_div ckp ckn nbias idiv en vdd 0 divbuf
Xhigh high vdd 0 bit level=1
Xdivider vin_div ckp ckn nbias high low low low low low low pre div copy vdd 0 divider
Xload_copy copy_load copy vdd 0 sg13g2_inv_1
Xload_pre1 pre_q1 pre_qn1 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre2 pre_q2 pre_qn2 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre3 pre_g pre 0 vdd 0 sg13g2_lgcp_1

* reference at 62.5 MHz through 50 ohm into refbuf. Its swing is fixed at the nominal supply
* for the first edges; from tfollow a second source in series adds the supply's step, so the
* high level follows the stepped supply.
Vref_clean ref_clean 0 pulse(0 {vnom} {settle+tref} 100p 100p {ref_period/2-100p} {ref_period})
Vref_follow ref_src ref_clean pulse(0 {vsup-vnom} {settle+tfollow} 100p 100p {ref_period/2-100p} {ref_period})
Rref_src ref_src ref 50
Xrefbuf ref vth nbias en ref_pfd ref_copy vdd 0 refbuf

* PFD and lockdet on both paths, as at the top level
Xpfd ref_pfd div en up upb dn dnb vdd 0 pfd
Xlockdet ref_copy copy up dn sample vdd 0 lockdet
Xsample_wire sample 0 cparasitic C=20f

* kick the tank once, after the supply ramp of a power-up run and once the bias runs; an .ic on
* it stalls the operating point
Ikick lp ln pulse(0 200u {tkick} 10p 10p 200p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lp) v(ln) v(clk) v(div) v(ref_src) v(ref_pfd)
option klu
if $&power_up > 0
  tran $&tstep $&tstop 0 $&tstep uic
else
  tran $&tstep $&tstop 0 $&tstep
end
wrdata push.txt v(lp) v(ln) v(clk) v(div) v(ref_src) v(ref_pfd)
.endc
.end
