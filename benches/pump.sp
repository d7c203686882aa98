* pump bench: pfd and cp at zero phase error, cp currents held at dc

.param tref=16n

* reference and divider edges through kit inverters
Vdrv drv 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 1n 60p 60p {tref/2-60p} {tref})
Vdiv divsrc 0 PULSE(0 {vdd} 1n 60p 60p {tref/2-60p} {tref})
Xr1 refi refsrc drv 0 sg13g2_inv_1
Xr2 ref refi drv 0 sg13g2_inv_1
Xd1 divi divsrc drv 0 sg13g2_inv_1
Xd2 div divi drv 0 sg13g2_inv_1

* pfd and cp at code 3, each on its own supply
Vpfd vpfd 0 {vdd}
Vcp vdd 0 {vdd}
Xpfd ref div vpfd up upb dn dnb vpfd 0 pfd
Xcp up upb dn dnb 0 vdd vdd iref out vdd 0 cp
Viref iref irefr 0
XRref irefr 0 0 rppd w=2e-6 l=101e-6 m=1 b=0

* filter: R1 and C1 with C2 across, C1 starts at the hold voltage
XRr1 out mid 0 rppd w=2e-6 l=65e-6 m=1 b=0
XC1a mid 0 cap_cmim w=97e-6 l=97e-6 m=1
XC1b mid 0 cap_cmim w=97e-6 l=97e-6 m=1
XC1c mid 0 cap_cmim w=97e-6 l=97e-6 m=1
XC2 out 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
.ic v(out)=0.6 v(mid)=0.6

* static copies of cp, one sourcing and one sinking into a held output
Vstatic vdds 0 {vdd}
Xup vdds 0 0 vdds 0 vdds vdds irefu outu vdds 0 cp
XRrefu irefu 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Xdn 0 vdds vdds 0 0 vdds vdds irefd outd vdds 0 cp
XRrefd irefd 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vhold hold 0 0.6
Vup outu hold 0
Vdn outd hold 0

.control
set num_threads=1
option method=trap

* held-output currents over the control window
op
let top = v(vdd) - 0.3
set topv = $&top
let iref = i(viref) * 1e6
echo "iref_ua = $&iref"
dc vhold 0.3 $topv 0.01
let iu = i(vup) * 1e6
let id = -i(vdn) * 1e6
let mm = 200 * (iu - id) / (iu + id)
let worst = vecmax(abs(mm))
meas dc up_lo find iu at=0.3
meas dc up_mid find iu at=0.6
meas dc up_hi find iu at=$topv
meas dc dn_lo find id at=0.3
meas dc dn_mid find id at=0.6
meas dc dn_hi find id at=$topv
echo "up_ua_0v3 = $&up_lo"
echo "up_ua_0v6 = $&up_mid"
echo "up_ua_top = $&up_hi"
echo "down_ua_0v3 = $&dn_lo"
echo "down_ua_0v6 = $&dn_mid"
echo "down_ua_top = $&dn_hi"
echo "mismatch_pct = $&worst"

* zero phase error with the filter load
tran 5p 160n 0 20p
let half = v(vpfd)[0] / 2
meas tran uprise when v(up)=$&half rise=8
meas tran upfall when v(up)=$&half fall=8
meas tran dnrise when v(dn)=$&half rise=8
meas tran dnfall when v(dn)=$&half fall=8
let upw = (upfall - uprise) * 1e12
let dnw = (dnfall - dnrise) * 1e12
let overlap = upw
if dnw < upw
  let overlap = dnw
end
echo "up_width_ps = $&upw"
echo "down_width_ps = $&dnw"
echo "overlap_ps = $&overlap"

* supply power over the last five reference cycles
meas tran ipfd avg i(vpfd) from=112n to=160n
meas tran icp avg i(vcp) from=112n to=160n
let pfd_mw = -ipfd * v(vpfd)[0] * 1e3
let cp_mw = -icp * v(vpfd)[0] * 1e3
let power = pfd_mw + cp_mw
echo "pfd_mw = $&pfd_mw"
echo "cp_mw = $&cp_mw"
echo "power_mw = $&power"
meas tran vout find v(out) at=160n
meas tran vdummy find v(xcp.dummy) at=160n
echo "out_v = $&vout"
echo "dummy_v = $&vdummy"
.endc
.end
