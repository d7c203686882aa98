* loop settling, oscillator and divider behavioural

.include benches/drivers.spice

Vdd vdd 0 {vdd}
Xen en vdd 0 bit level=1
Xpfd_en pfd_en vdd 0 step at={trelease} from=0 to=1
Xpreset preset vdd 0 step at={trelease} from=1 to=0
Xcode code3 code2 code1 code0 vdd 0 code4 value={code}
Xref ref vdd 0 clock delay={tref} period={1/fref}

* bias, detector, pump and filter on transistors
Xbias en iref_cp vtail ibuf idiv vmid vdd 0 bias
Xpfd ref div pfd_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb code2 code1 code0 iref_cp pump vdd 0 cp
Xlf pump vctrl preset vmid 0 lf

* oscillator fitted at this corner: excess phase in divider cycles. The divider
* edge is kept soft so that the time step resolves it; the kit inverters square it.
Cvaractor vctrl 0 {cvctrl}
Xoscillator vctrl excess fitted_oscillator
Cphase excess 0 1
Bdivider div_src 0 v={vdd/2*(1 + tanh(3*sin(2*pi*(time*fref + v(excess)))))}
Xdiv1 div_n div_src vdd 0 sg13g2_inv_1
Xdiv2 div div_n vdd 0 sg13g2_inv_4

.ic v(excess)={excess0}

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(ref) v(div) v(vctrl) v(excess)
tran 50p $&tstop_settle 0 100p
wrdata settle.txt v(ref) v(div) v(vctrl) v(excess)
.endc
.end
