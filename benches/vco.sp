* vco bench

* Schedule: vctrl is held at each of five points (three at the temperature ends) in turn, and at
* each point every band is visited in Gray order, forwards and backwards in turn, so that one band
* bit toggles at a time and vctrl steps only at the band where the last pass ended. The band after
* the band3 toggle in the middle of each pass gets extra time, because its plates settle slowest.
.param points=5 start=150n hold=30n dwell=10n extra=18n
.param pass={hold+16*dwell+extra} stop={start+points*pass-hold}
.param vlow=0.3 step={(vdd-0.6)/(points-1)}
.csparam stop={stop}
.csparam halfsupply={vdd/2}
.func level(t) {min(max(floor((t-start+hold)/pass),0),points-1)}
.func elapsed(t) {t-start-level(t)*pass}
.func slot(t) {min(max(min(floor(elapsed(t)/dwell),8)+max(floor((elapsed(t)-8*dwell-extra)/dwell),0),0),15)}
.func order(t) {slot(t)+(level(t)-2*floor(level(t)/2))*(15-2*slot(t))}
.func odd(x) {x-2*floor(x/2)}
.func gray(t,d) {odd(floor(order(t)/d)+floor(order(t)/(2*d)))}

* supplies of the oscillator, its bias, the loads and the logic
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Vload vl 0 {vdd}
Vlogic vlogic 0 {vdd}

* oscillator, bank, coil and buffer inputs
Xvco lp ln vctrl vtail vtemp en vdd 0 vco
Xbank lp ln band3 band2 band1 band0 vdd 0 capbank
Xcoil lp ln 0 coil_pi
XCbufp lp 0 cparasitic C=15f
XCbufn ln 0 cparasitic C=15f

* bias block, its other outputs loaded by diodes of their consumers' size
Xbias en presel presel iref_cp vtail ibuf idiv vtemp vpre vth vddb 0 bias
XMcp iref_cp iref_cp vl vl sg13_lv_pmos w=30u l=0.52u ng=2 m=1
XMbuf ibuf ibuf vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1
XMdiv idiv idiv vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1
XCpre vpre 0 cap_cmim w=30e-6 l=30e-6 m=1

* enable and presel through kit inverters
Ven enb 0 0
XIen en enb vlogic 0 sg13g2_inv_1
Vps psb 0 {vdd}
XIps presel psb vlogic 0 sg13g2_inv_1

* band bits and the vctrl source, each through a kit inverter or rppd
Bb0 nb0 0 V={vdd*(1-gray(time,1))}
Bb1 nb1 0 V={vdd*(1-gray(time,2))}
Bb2 nb2 0 V={vdd*(1-gray(time,4))}
Bb3 nb3 0 V={vdd*(1-gray(time,8))}
XIb0 band0 nb0 vlogic 0 sg13g2_inv_1
XIb1 band1 nb1 vlogic 0 sg13g2_inv_1
XIb2 band2 nb2 vlogic 0 sg13g2_inv_1
XIb3 band3 nb3 vlogic 0 sg13g2_inv_1
Bctl vsrc 0 V={vlow+step*level(time)}
XRctl vsrc vctrl 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* kick the tank once
Ikick ln lp pulse(0 500u 0.1n 50p 50p 100p 1)

* read the temperature back
Btemp tsense 0 V=temper
Rtemp tsense 0 1k

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(lp) v(ln) v(vsrc) v(band3) v(band2) v(band1) v(band0) i(bctl) i(vdd) v(tsense)

* run the corner's own temperature, then whichever end it is not, with three points a band
op
let sensed = v(tsense)
set corner = "$&sensed"
echo "vco bench: corner at $corner C"
set first = 1
foreach temperature $corner -40 125
  let go = 1
  if $first = 0
    if abs($temperature - $corner) < 0.5
      let go = 0
    end
    alterparam points=3
  end
  if go = 1
    if $first = 0
      reset
    end
    set stoptime = "$&stop"
    set half = "$&halfsupply"
    set temp = $temperature
    * Start with a 1 ps step: with 10 ps the first step failed to converge at some vctrl values.
    * Keep the 10 ps step. The measurement undoes the 0.13 % warping of the tank frequency, but at
    * 20 ps the gain between points moved by up to 3.5 % at fast.
    option klu
    tran 1p $stoptime 0 10p
    let vd = v(lp) - v(ln)
    let band = 8 * (v(band3) gt $half) + 4 * (v(band2) gt $half) + 2 * (v(band1) gt $half) + (v(band0) gt $half)
    wrdata vco_t$temperature vd v(vsrc) band i(bctl) i(vdd) v(tsense)
    echo "vco bench: wrote vco_t$temperature, $stoptime s"
  end
  set first = 0
end
.endc

.end
