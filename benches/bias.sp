* bias bench: start-up after 100 ns and 100 us supply ramps, preset levels, temperature ends

* supply: 100 ns ramp, off, then 100 us ramp, through a few ohms of rppd
Vramp sup 0 PWL(0 0 100n {vdd} 3u {vdd} 3.1u 0 8u 0 108u {vdd} 124u {vdd})
XRsup sup vdd 0 rppd w=10e-6 l=0.2e-6 m=1 b=0
Xbias vdd presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias

* consumer diodes on their own supply
Vload vl 0 {vdd}
Vi_cp a_cp iref_cp 0
XMcp a_cp a_cp vl vl sg13_lv_pmos w=30u l=0.52u ng=2 m=1
Vi_tail a_tail vtail 0
XMtail a_tail a_tail vl vl sg13_lv_pmos w=280u l=0.5u ng=70 m=1
Vi_buf a_buf ibuf 0
XMbuf a_buf a_buf vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1
Vi_div a_div idiv 0
XMdiv a_div a_div vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1

* presel from kit inverters: 00 until 112 us, then 01, 10 and 11 three microseconds apart
Vlogic vlogic 0 {vdd}
Vp1 np1 0 PWL(0 {vdd} 115u {vdd} 115.1u 0)
Vp0 np0 0 PWL(0 {vdd} 112u {vdd} 112.1u 0 115u 0 115.1u {vdd} 118u {vdd} 118.1u 0)
XIp1 presel1 np1 vlogic 0 sg13g2_inv_1
XIp0 presel0 np0 vlogic 0 sg13g2_inv_1

* loop filter held at vpre by its preset gates, and a 10 uA test current near the end
Xlf in vctrl mid preset vpre vl 0 lf
Vpr npr 0 0
XIpr preset npr vl 0 sg13g2_inv_1
Itest vpre 0 PWL(0 0 121u 0 121.01u 10u)

* copy of R1 to read its resistance at this corner
Vr1 r1p 0 0.5
XR1copy r1p 0 0 rppd w=2e-6 l=65.4e-6 m=1 b=0

.control
set num_threads=1
option method=trap
* Stay on Sparse: KLU stopped this run at 118 us with too small a time step at tt.
tran 5n 124u 0 20n

* settled values before the presel changes, checks 2 us after each ramp
let fail = 0
foreach out i_cp i_tail i_buf i_div
  meas tran final avg i(v$out) from=111u to=112u
  meas tran fast avg i(v$out) from=2.0u to=2.1u
  meas tran slow avg i(v$out) from=110u to=110.1u
  let dfast = abs(fast / final - 1)
  let dslow = abs(slow / final - 1)
  let ua = final * 1e6
  echo "$out: final $&ua uA, error $&dfast after 100 ns, $&dslow after 100 us"
  if dfast > 0.05
    let fail = 1
  end
  if dslow > 0.05
    let fail = 1
  end
  if abs(final) < 5e-6
    let fail = 1
  end
end
let startup_ok = 1 - fail
echo "startup_ok = $&startup_ok"

* pump reference against the R1 copy
meas tran iref avg i(vi_cp) from=111u to=112u
meas tran ir1 avg i(vr1) from=111u to=112u
let rcopy = -0.5 / ir1
let iref_ua = iref * 1e6
let icp_r1_v = iref * rcopy
echo "iref_ua = $&iref_ua"
echo "r1_copy_ohm = $&rcopy"
echo "icp_r1_v = $&icp_r1_v"
meas tran itail avg i(vi_tail) from=111u to=112u
meas tran ibuf avg i(vi_buf) from=111u to=112u
let vtail_ua = itail * 1e6
let ibuf_ua = ibuf * 1e6
echo "vtail_ua = $&vtail_ua"
echo "ibuf_ua = $&ibuf_ua"
meas tran vtemp_v avg v(vtemp) from=111u to=112u
echo "vtemp_v = $&vtemp_v"
meas tran vth_v avg v(vth) from=111u to=112u
echo "vth_v = $&vth_v"

* vpre after the fast ramp, within 5 %
meas tran vpre_end find v(vpre) at=2.9u
let vpre_lo = 0.95 * vpre_end
let vpre_at = 0
meas tran vpre_at when v(vpre)=$&vpre_lo rise=1
if vpre_at > 100n
  let vpre_settle_ns = (vpre_at - 100n) * 1e9
  echo "vpre_settle_ns = $&vpre_settle_ns"
end

* preset levels and their settling within 1 mV after each presel change
meas tran vpre_mid_v find v(vpre) at=111.9u
meas tran vpre_low_v find v(vpre) at=114.9u
meas tran vpre_high_v find v(vpre) at=117.9u
meas tran vpre_back_v find v(vpre) at=120.9u
echo "vpre_mid_v = $&vpre_mid_v"
echo "vpre_low_v = $&vpre_low_v"
echo "vpre_high_v = $&vpre_high_v"
echo "vpre_back_v = $&vpre_back_v"

* errors of vpre and vctrl 1 us after each change, in mV
meas tran e_low find v(vpre) at=113u
meas tran e_high find v(vpre) at=116u
meas tran e_back find v(vpre) at=119u
meas tran c_low find v(vctrl) at=113u
meas tran c_high find v(vctrl) at=116u
meas tran c_back find v(vctrl) at=119u
let vpre_error_mv = 1e3 * max(abs(vecmax(e_low - vpre_low_v)), max(abs(vecmax(e_high - vpre_high_v)), abs(vecmax(e_back - vpre_back_v))))
let vctrl_error_mv = 1e3 * max(abs(vecmax(c_low - vpre_low_v)), max(abs(vecmax(c_high - vpre_high_v)), abs(vecmax(c_back - vpre_back_v))))
echo "vpre_error_1us_mv = $&vpre_error_mv"
echo "vctrl_error_1us_mv = $&vctrl_error_mv"

* A failed meas keeps its old value, so each time is preset and checked.
let t_low = 0
let t_high = 0
let t_back = 0
let band_low = vpre_low_v + 1m
meas tran t_low when v(vpre)=$&band_low fall=1 from=112u
let band_high = vpre_high_v - 1m
meas tran t_high when v(vpre)=$&band_high rise=1 from=115u
let band_back = vpre_back_v + 1m
meas tran t_back when v(vpre)=$&band_back fall=1 from=118u
if t_low > 112u
  let low_ns = (t_low - 112u) * 1e9
  echo "vpre_to_low_ns = $&low_ns"
end
if t_high > 115u
  let high_ns = (t_high - 115u) * 1e9
  echo "vpre_to_high_ns = $&high_ns"
end
if t_back > 118u
  let back_ns = (t_back - 118u) * 1e9
  echo "vpre_to_mid_ns = $&back_ns"
end

* source impedance from the 10 uA test current
meas tran vpre_loaded find v(vpre) at=123.9u
let vpre_source_ohm = (vpre_back_v - vpre_loaded) / 10u
echo "vpre_source_ohm = $&vpre_source_ohm"

* bias supply power, settled
meas tran isup avg i(vramp) from=111u to=112u
let power_mw = -isup * v(vdd)[length(v(vdd)) - 1] * 1e3
echo "power_mw = $&power_mw"

* pump reference and vtemp at both temperature ends, 3 us after the fast ramp
foreach temperature -40 125
  set temp = $temperature
  tran 5n 3u 0 20n
  meas tran iref_end avg i(vi_cp) from=2.8u to=2.9u
  meas tran ir1_end avg i(vr1) from=2.8u to=2.9u
  meas tran vtemp_end avg v(vtemp) from=2.8u to=2.9u
  meas tran itail_end avg i(vi_tail) from=2.8u to=2.9u
  meas tran vth_end avg v(vth) from=2.8u to=2.9u
  let product = -iref_end * 0.5 / ir1_end
  let tail_ua = itail_end * 1e6
  echo "bias at $temperature C: icp_r1 $&product V, vtemp $&vtemp_end V, vtail $&tail_ua uA"
  if $temperature < 0
    echo "icp_r1_cold_v = $&product"
    echo "vtemp_cold_v = $&vtemp_end"
    echo "vth_cold_v = $&vth_end"
  else
    echo "icp_r1_hot_v = $&product"
    echo "vtemp_hot_v = $&vtemp_end"
    echo "vth_hot_v = $&vth_end"
  end
end
.endc
.end
