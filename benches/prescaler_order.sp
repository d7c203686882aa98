* prescaler node order against the letter's timing

.param tin=416.67p
.option method=trap

* supplies, the prescaler on its own source for power
Vdd vdd 0 {vdd}
Vpre vddpre 0 {vdd}

* input clock through kit inverters
Vclk clkraw 0 PULSE(0 {vdd} 0 40p 40p {tin/2-40p} {tin})
Xd1 clkb clkraw vdd 0 sg13g2_inv_1
Xd2 in clkb vdd 0 sg13g2_inv_4

* mode control, 0 for 16 ns then 1
Vmc mcraw 0 PWL(0 0 16n 0 16.05n {vdd})
Xm1 mcb mcraw vdd 0 sg13g2_inv_1
Xm2 mc mcb vdd 0 sg13g2_inv_1

X1 in mc out vddpre 0 prescaler

* counters and retime estimate
Xload out 0 cparasitic C=10f
Xl1 loadb1 out vdd 0 sg13g2_inv_1
Xl2 loadb2 out vdd 0 sg13g2_inv_1

.control
set num_threads=1
option klu
tran 4p 40n 0 4p uic

* supply power over whole output periods in each mode
let ppre = -1000 * i(Vpre) * v(vddpre)
meas tran power_mc0_mw avg ppre from=4n to=14n
meas tran power_mc1_mw avg ppre from=22n to=38.6667n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata order.txt v(in) v(mc) v(x1.a) v(x1.b) v(x1.ckx) v(x1.mcx) v(x1.out2) v(out)
.endc
.end
