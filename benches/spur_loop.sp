* reference spur, oscillator and divider behavioural

.include benches/drivers.spice

Vdd vdd 0 {vdd}
Xen en vdd 0 bit level=1
Xpfd_en pfd_en vdd 0 step at=1n from=0 to=1
Xcode code3 code2 code1 code0 vdd 0 code4 value={code}
Xpresel1 presel1 vdd 0 bit level=0
Xpresel0 presel0 vdd 0 bit level=0
Xpreset preset vdd 0 bit level=0

* bias, detector, pump and filter on transistors, crossed as at the top level
Xbias en presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias
Xpfd ref div pfd_en up upb dn dnb vdd 0 pfd
Xcp dn dnb up upb code2 code1 code0 iref_cp pump mid vdd 0 cp
Xlf pump vctrl mid preset vpre vdd 0 lf

* varactors at the lock voltage
Cvaractor vctrl 0 {cvctrl}

* excess phase in divider cycles from the measured gain; the soft divider edge is squared by kit
* inverters, as in the settling run
Bphase 0 excess i={kvco/ratio}*(v(vctrl)-{vlock})
Cphase excess 0 1
Bdivider div_src 0 v={vdd/2}*(1 + tanh(3*sin(2*pi*(time*fref + v(excess)))))
Xdiv1 div_n div_src vdd 0 sg13g2_inv_1
Xdiv2 div div_n vdd 0 sg13g2_inv_4

* Give the reference the divider's own edge and inverters. Its delay then matches the divider's
* at every corner, so the divider can start at a chosen lead.
Bref ref_src 0 v={vdd/2}*(1 + tanh(3*sin(2*pi*(time - tref)*fref)))
Xref1 ref_n ref_src vdd 0 sg13g2_inv_1
Xref2 ref ref_n vdd 0 sg13g2_inv_4

* hold the filter at the lock voltage
.ic v(excess)={excess0} v(pump)={vlock} v(mid)={vlock} v(vctrl)={vlock}

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(ref) v(div) v(vctrl) v(mid) v(excess)
option klu
tran 20p $&tstop_spur 0 $&tstep_max
wrdata spur.txt v(ref) v(div) v(vctrl) v(mid) v(excess)
.endc
.end
