* prescaler divide-by-4 and divide-by-5 at 2.4 GHz

.param tin=416.67p
.option method=trap

Vdd vdd 0 {vdd}

* input clock through kit inverters
Vclk clkraw 0 PULSE(0 {vdd} 0 40p 40p {tin/2-40p} {tin})
Xd1 clkb clkraw vdd 0 sg13g2_inv_1
Xd2 in clkb vdd 0 sg13g2_inv_4

* mode control, 0 until 118 ns then 1
Vmc mcraw 0 PWL(0 0 118n 0 118.05n {vdd})
Xm1 mcb mcraw vdd 0 sg13g2_inv_1
Xm2 mc mcb vdd 0 sg13g2_inv_1

X1 in mc out vdd 0 prescaler

* counters and retime estimate
Xload out 0 cparasitic C=10f
Xl1 loadb1 out vdd 0 sg13g2_inv_1
Xl2 loadb2 out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(in) v(mc) v(out)
option klu
tran 8p 262n 0 8p uic

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata prescaler.txt v(in) v(mc) v(out)
.endc
.end
