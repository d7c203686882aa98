* pll

.subckt pll ref en pfd_en preset band3 band2 band1 band0 code2 code1 code0 p3 p2 p1 p0 s1 s0
+ clk_out div pre vctrl lp ln vdd vss

* bias
Xbias en iref_cp vtail ibuf idiv vmid vdd vss bias

* phase detector, pump and filter
Xpfd ref div pfd_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb code2 code1 code0 iref_cp pump vdd vss cp
Xlf pump vctrl preset vmid vss lf

* oscillator, bank and coil
Xvco lp ln vctrl vtail en vdd vss vco
Xbank lp ln band3 band2 band1 band0 vdd vss capbank
Xcoil lp ln vss coil_pi

* buffers
Xclkbuf lp ln clk_out ibuf en vdd vss clkbuf
Xdivbuf lp ln vin_div idiv en vdd vss divbuf

* feedback divider
Xdivider vin_div p3 p2 p1 p0 s1 s0 pre div vdd vss divider

.ends pll
