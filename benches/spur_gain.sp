* oscillator gain around the lock voltage

.include benches/drivers.spice

Vdd vdd 0 {vdd}
Xen en vdd 0 bit level=1
Xband band3 band2 band1 band0 vdd 0 code4 value={band}
Xpresel1 presel1 vdd 0 bit level=0
Xpresel0 presel0 vdd 0 bit level=0
Xbias en presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias

* two oscillators that swap control voltages at tswap; each instance carries its own mismatch,
* so each gain is read within one instance, and the opposite order cancels the start drift
Xvco_a lpa lna vctrl_a vtail vtemp en vdd 0 vco
Xbank_a lpa lna band3 band2 band1 band0 vdd 0 capbank
Xcoil_a lpa lna 0 coil_pi
Vctrl_a vctrl_a 0 pwl(0 {vlow} {tswap} {vlow} {tswap+0.5n} {vhigh})
Xvco_b lpb lnb vctrl_b vtail vtemp en vdd 0 vco
Xbank_b lpb lnb band3 band2 band1 band0 vdd 0 capbank
Xcoil_b lpb lnb 0 coil_pi
Vctrl_b vctrl_b 0 pwl(0 {vhigh} {tswap} {vhigh} {tswap+0.5n} {vlow})

* kick both tanks once; an .ic on a tank stalls the operating point
Ikick_a lpa lna pulse(0 200u 0.1n 10p 10p 200p 1)
Ikick_b lpb lnb pulse(0 200u 0.1n 10p 10p 200p 1)

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(lpa) v(lna) v(lpb) v(lnb)
option klu
tran 10p $&tstop_gain 0 10p
wrdata gain.txt v(lpa) v(lna) v(lpb) v(lnb)
.endc
.end
