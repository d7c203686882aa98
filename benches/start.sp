* oscillator start after a power-up, from en to a settled prescaler output

.include benches/drivers.spice
.option method=trap

* Supply ramped in 100 ns through a few ohms of rppd. The logic leaves reset at the end of the
* ramp, and the sequencer raises en at the third reference edge after that (ten).
Vramp sup 0 pwl(0 0 100n {vsup})
XRsup sup vdd 0 rppd w=10e-6 l=0.2e-6 m=1 b=0
Xen en vdd 0 step at={ten} from=0 to=1
Xlow low vdd 0 bit level=0
Xhigh high vdd 0 bit level=1
Xband band3 band2 band1 band0 vdd 0 code4 value=8

* bias, with the pump's reference diode on iref_cp
Xbias en low low iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias
Xiref iref_cp iref_cp vdd vdd sg13_lv_pmos w=30u l=0.52u ng=2 m=1

* filter held at vpre by its preset gates, as the sequencer holds it through the band search
Xlf pump vctrl mid high vpre vdd 0 lf

* tank
Xvco lp ln vctrl vtail vtemp en vdd 0 vco
Xbank lp ln band3 band2 band1 band0 vdd 0 capbank
Xcoil lp ln 0 coil_pi

* Kick the tank every 10 ns by about 20 uV, near its thermal noise (kT/C is about 30 uV rms).
* Devices are silent in transient, and a balanced tank left alone grows from rounding error, which
* would put the start late by some tens of time constants.
Ikick lp ln pulse(0 1u 0 10p 10p 100p 10n)

* output buffer into the sampling switch
Xclkbuf lp ln clk ibuf en vdd 0 clkbuf
XCload clk 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1

* divbuf into the prescaler at divide-by-4; the retime latches' clock pins as wire loads
Xdivbuf lp ln vin_div ckp ckn nbias idiv en vdd 0 divbuf
Xwire_ckp ckp 0 cparasitic C=20f
Xwire_ckn ckn 0 cparasitic C=20f
Xwire_nbias nbias 0 cparasitic C=20f
Xprescaler vin_div low pre vdd 0 prescaler

* prescaler loads: the counters' clock buffer, retime's input inverter and fcount's input stage
Xwire_pre pre 0 cparasitic C=20f
Xclock clk_count pre vdd 0 sg13g2_buf_4
Xwire_clk clk_count 0 cparasitic C=20f
Xload_retime pre_retime pre vdd 0 sg13g2_inv_1
Xload_pre1 pre_q1 pre_qn1 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre2 pre_q2 pre_qn2 pre 0 vdd vdd 0 sg13g2_dfrbp_1
Xload_pre3 pre_g pre 0 vdd 0 sg13g2_lgcp_1

* Run in segments and stop once three windows of 16 prescaler periods, one each segment, agree
* within 0.1 %, but not before tminimum. The output can hold a low frequency at a small swing for
* 150 ns while vtemp rises, and the windows alone would take that plateau for the end.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pre) v(en) v(vdd) v(vtemp) v(vctrl) v(lp) v(ln)
let threshold = $&vsup / 2
let tnext = $&ten + $&tsegment
let span = -1
let last = -1
let before = -1
let settled = 0
stop when time > $&tnext
option klu
tran $&tstep $&tlimit 0 $&tmax uic
while tnext < $&tlimit
  let tfrom = tnext - $&tsegment
  let span = -1
  meas tran span trig v(pre) val=$&threshold rise=1 td=$&tfrom targ v(pre) val=$&threshold rise=17 td=$&tfrom
  if span > 0
    if last > 0
      if before > 0
        let spread = (abs(span - last) + abs(last - before) + abs(span - before)) / span
        if spread < 2e-3
          if tnext >= $&tminimum
            let settled = 1
            break
          end
        end
      end
    end
  end
  let before = last
  let last = span
  let tnext = tnext + $&tsegment
  delete all
  stop when time > $&tnext
  resume
end
wrdata start.txt v(pre) v(en) v(vdd) v(vtemp) v(vctrl) v(lp) v(ln)
echo "start_deck_settled = $&settled"
echo "start_deck_stop_ns = $&tnext"
.endc
.end
