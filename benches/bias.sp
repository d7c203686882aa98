* bias bench: start-up after 100 ns and 100 us supply ramps

* supply: 100 ns ramp, off, then 100 us ramp, through a few ohms of rppd
Vramp sup 0 PWL(0 0 100n {vdd} 3u {vdd} 3.1u 0 8u 0 108u {vdd} 115u {vdd})
XRsup sup vdd 0 rppd w=10e-6 l=0.2e-6 m=1 b=0
Xbias vdd iref_cp vtail ibuf idiv vmid vdd 0 bias

* consumer diodes on their own supply
Vload vl 0 {vdd}
Vi_cp a_cp iref_cp 0
XMcp a_cp a_cp vl vl sg13_lv_pmos w=30u l=0.52u ng=2 m=1
Vi_tail a_tail vtail 0
XMtail a_tail a_tail vl vl sg13_lv_pmos w=40u l=0.26u ng=4 m=1
Vi_buf a_buf ibuf 0
XMbuf a_buf a_buf vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1
Vi_div a_div idiv 0
XMdiv a_div a_div vl vl sg13_lv_pmos w=10u l=0.26u ng=1 m=1

* filter C1 on vmid, as while preset is high
XC1a vmid 0 cap_cmim w=97e-6 l=97e-6 m=1
XC1b vmid 0 cap_cmim w=97e-6 l=97e-6 m=1
XC1c vmid 0 cap_cmim w=97e-6 l=97e-6 m=1

* copy of R1 to read its resistance at this corner
Vr1 r1p 0 0.5
XR1copy r1p 0 0 rppd w=2e-6 l=65.4e-6 m=1 b=0

.control
set num_threads=1
option method=trap
tran 5n 115u 0 20n

* settled values at the end, checks 2 us after each ramp
let fail = 0
foreach out i_cp i_tail i_buf i_div
  meas tran final avg i(v$out) from=114u to=115u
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
meas tran iref avg i(vi_cp) from=114u to=115u
meas tran ir1 avg i(vr1) from=114u to=115u
let rcopy = -0.5 / ir1
let iref_ua = iref * 1e6
let icp_r1_v = iref * rcopy
echo "iref_ua = $&iref_ua"
echo "r1_copy_ohm = $&rcopy"
echo "icp_r1_v = $&icp_r1_v"
meas tran itail avg i(vi_tail) from=114u to=115u
meas tran ibuf avg i(vi_buf) from=114u to=115u
let vtail_ua = itail * 1e6
let ibuf_ua = ibuf * 1e6
echo "vtail_ua = $&vtail_ua"
echo "ibuf_ua = $&ibuf_ua"

* vmid into C1 after the fast ramp
meas tran vmid_end find v(vmid) at=2.9u
let vmid_lo = 0.95 * vmid_end
meas tran vmid_at when v(vmid)=$&vmid_lo rise=1
let vmid_settle_ns = (vmid_at - 100n) * 1e9
echo "vmid_v = $&vmid_end"
echo "vmid_settle_ns = $&vmid_settle_ns"

* bias supply power, settled
meas tran isup avg i(vramp) from=114u to=115u
let power_mw = -isup * v(vdd)[length(v(vdd)) - 1] * 1e3
echo "power_mw = $&power_mw"
.endc
.end
