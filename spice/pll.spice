* pll

.subckt pll ref en presel1 presel0 pfd_en preset band3 band2 band1 band0 code2 code1 code0
+ p3 p2 p1 p0 s1 s0 gate clear clk_out div pre sample q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vctrl ref_clk lp ln vdd vss

* bias
Xbias en presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd vss bias

* reference receiver for the PFD and lockdet, and the logic's clock
* The logic's clock comes from a kit buffer on the pin, because refbuf waits for the bias and
* divbuf's nbias, which the logic itself enables.
Xrefbuf ref vth nbias en ref_pfd ref_copy vdd vss refbuf
Xrefclk ref_clk ref vdd vss sg13g2_buf_4

* detector, pump and filter
* The oscillator's frequency falls as vctrl rises, so the detector's up drives the pump's down
* inputs and its dn the pump's up inputs.
Xpfd ref_pfd div_pfd pfd_en up upb dn dnb vdd vss pfd
Xcp dn dnb up upb code2 code1 code0 iref_cp pump mid vdd vss cp
Xlf pump vctrl mid preset vpre vdd vss lf

* oscillator, bank and coil
Xvco lp ln vctrl vtail vtemp en vdd vss vco
Xbank lp ln band3 band2 band1 band0 vdd vss capbank
Xcoil lp ln vss coil_pi

* buffers
Xclkbuf lp ln clk_out ibuf en vdd vss clkbuf
Xdivbuf lp ln vin_div ckp ckn nbias idiv en vdd vss divbuf

* feedback divider and frequency counter; the PFD takes div_pfd alone, and the port div is
* retime's copy for lockdet and the logic. preset holds the divider as well as the filter, so the
* first div edge after the release comes one divider period later, beside the next ref edge.
Xdivider vin_div ckp ckn nbias p3 p2 p1 p0 s1 s0 preset pre div_pfd div vdd vss divider
Xfcount pre gate clear q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount

* lock detector
Xlockdet ref_copy div up dn sample vdd vss lockdet

.ends pll
