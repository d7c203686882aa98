* oscillator fit at the corner

.include benches/drivers.spice

Vdd vdd 0 {vdd}
Xen en vdd 0 bit level=1
Xband band3 band2 band1 band0 vdd 0 code4 value={band}
Xpresel1 presel1 vdd 0 bit level=0
Xpresel0 presel0 vdd 0 bit level=0

* oscillator with its buffers and their loads
Xbias en presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias
Xvco lp ln vctrl vtail vtemp en vdd 0 vco
Xbank lp ln band3 band2 band1 band0 vdd 0 capbank
Xcoil lp ln 0 coil_pi
Xclkbuf lp ln clk ibuf en vdd 0 clkbuf
Xdivbuf lp ln vin_div ckp ckn nbias idiv en vdd 0 divbuf
Xprescaler vin_div 0 pre vdd 0 prescaler
XCload clk 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1
Xpre_load pre_n pre vdd 0 sg13g2_inv_1

* control voltage through the filter, whose impedance carries the varactors' ripple
Xpreset preset vdd 0 bit level=0
Vctrl vin 0 {vfit}
Xlf vin vctrl mid preset vpre vdd 0 lf

* kick the tank once; an .ic on it stalls the operating point
Ikick lp ln pulse(0 200u 0.1n 10p 10p 200p 1)

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(lp) v(ln) v(vctrl)
option klu
tran 5p $&tstop_fit
wrdata fit.txt v(lp) v(ln) v(vctrl)
wrnodev nodes.txt
.endc
.end
