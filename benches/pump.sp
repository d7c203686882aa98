* pump bench: pfd, cp and lf wired as at the top level

.param tref=16n tedge=60p

* reference and zero-error divider through kit inverters
Vdrv drv 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv divsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Xr1 refi refsrc drv 0 sg13g2_inv_1
Xr2 ref refi drv 0 sg13g2_inv_4
Xd1 divi divsrc drv 0 sg13g2_inv_1
Xd2 div divi drv 0 sg13g2_inv_4

* an edge 8 ns late for three cycles, then aligned with ref
Vlate latesrc 0 PWL(0 0 9n 0 9.06n {vdd} 13n {vdd} 13.06n 0 25n 0 25.06n {vdd} 29n {vdd} 29.06n 0 41n 0 41.06n {vdd} 45n {vdd} 45.06n 0 49n 0 49.06n {vdd} 53n {vdd} 53.06n 0 65n 0 65.06n {vdd} 69n {vdd} 69.06n 0 81n 0 81.06n {vdd} 85n {vdd} 85.06n 0 97n 0 97.06n {vdd} 101n {vdd} 101.06n 0 113n 0 113.06n {vdd} 117n {vdd} 117.06n 0 129n 0 129.06n {vdd} 133n {vdd} 133.06n 0 145n 0 145.06n {vdd} 149n {vdd} 149.06n 0 161n 0 161.06n {vdd} 165n {vdd} 165.06n 0)
Xl1 latei latesrc drv 0 sg13g2_inv_1
Xl2 late latei drv 0 sg13g2_inv_4

* shared levels: code 3, preset low, vpre at vdd/2
Vdd vdd 0 {vdd}
Vpre vpre 0 {vdd/2}

* loops at zero phase error, filter started at the window ends and in the middle;
* the PFD's up drives the pump's down inputs and its dn the pump's up inputs
Xpfd_lo ref div vdd up_lo upb_lo dn_lo dnb_lo vdd 0 pfd
Xcp_lo dn_lo dnb_lo up_lo upb_lo 0 vdd vdd iref_lo out_lo mid_lo vdd 0 cp
XRref_lo iref_lo 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vq_lo out_lo in_lo 0
Xlf_lo in_lo vctrl_lo mid_lo 0 vpre vdd 0 lf
Cvar_lo vctrl_lo 0 1.5p
Xpfd_md ref div vdd up_md upb_md dn_md dnb_md vpfd 0 pfd
Xcp_md dn_md dnb_md up_md upb_md 0 vdd vdd iref_md out_md mid_md vcp 0 cp
XRref_md iref_md 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vq_md out_md in_md 0
Xlf_md in_md vctrl_md mid_md 0 vpre vdd 0 lf
Cvar_md vctrl_md 0 1.5p
Vpfd vpfd 0 {vdd}
Vcp vcp 0 {vdd}
Xpfd_hi ref div vdd up_hi upb_hi dn_hi dnb_hi vdd 0 pfd
Xcp_hi dn_hi dnb_hi up_hi upb_hi 0 vdd vdd iref_hi out_hi mid_hi vdd 0 cp
XRref_hi iref_hi 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vq_hi out_hi in_hi 0
Xlf_hi in_hi vctrl_hi mid_hi 0 vpre vdd 0 lf
Cvar_hi vctrl_hi 0 1.5p

* acquisition: ref 8 ns ahead from near the top, 8 ns behind from near the bottom
Xpfd_ld ref late vdd up_ld upb_ld dn_ld dnb_ld vdd 0 pfd
Xcp_ld dn_ld dnb_ld up_ld upb_ld 0 vdd vdd iref_ld out_ld mid_ld vdd 0 cp
XRref_ld iref_ld 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vq_ld out_ld in_ld 0
Xlf_ld in_ld vctrl_ld mid_ld 0 vpre vdd 0 lf
Cvar_ld vctrl_ld 0 1.5p
Xpfd_lg late div vdd up_lg upb_lg dn_lg dnb_lg vdd 0 pfd
Xcp_lg dn_lg dnb_lg up_lg upb_lg 0 vdd vdd iref_lg out_lg mid_lg vdd 0 cp
XRref_lg iref_lg 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Vq_lg out_lg in_lg 0
Xlf_lg in_lg vctrl_lg mid_lg 0 vpre vdd 0 lf
Cvar_lg vctrl_lg 0 1.5p
.ic v(in_lo)=0.3 v(mid_lo)=0.3 v(vctrl_lo)=0.3
.ic v(in_md)={vdd/2} v(mid_md)={vdd/2} v(vctrl_md)={vdd/2}
.ic v(in_hi)={vdd-0.3} v(mid_hi)={vdd-0.3} v(vctrl_hi)={vdd-0.3}
.ic v(in_ld)=0.78 v(mid_ld)=0.78 v(vctrl_ld)=0.78
.ic v(in_lg)=0.42 v(mid_lg)=0.42 v(vctrl_lg)=0.42

* static copies, one sourcing and one sinking, output and mid held together
Vstatic vdds 0 {vdd}
Xup vdds 0 0 vdds 0 vdds vdds irefu outu hold vdds 0 cp
XRrefu irefu 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Xdn 0 vdds vdds 0 0 vdds vdds irefd outd hold vdds 0 cp
XRrefd irefr 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Viref irefd irefr 0
Vhold hold 0 0.6
Vup outu hold 0
Vdn outd hold 0

.control
set num_threads=1
option method=trap

* held-output currents over the control window
op
let iref = i(viref) * 1e6
echo "iref_ua = $&iref"
let top = v(vdds) - 0.3
let mid = v(vdds) / 2
set topv = $&top
set midv = $&mid
dc vhold 0.3 $topv 0.01
let iu = i(vup) * 1e6
let id = -i(vdn) * 1e6
let mm = 200 * (iu - id) / (iu + id)
let worst = vecmax(abs(mm))
meas dc up_lo find iu at=0.3
meas dc up_md find iu at=$midv
meas dc up_hi find iu at=$topv
meas dc dn_lo find id at=0.3
meas dc dn_md find id at=$midv
meas dc dn_hi find id at=$topv
set icp_lo = $&up_lo
set icp_md = $&up_md
set icp_hi = $&up_hi
if length(mm) > 40
  echo "up_ua_0v3 = $&up_lo"
  echo "up_ua_mid = $&up_md"
  echo "up_ua_top = $&up_hi"
  echo "down_ua_0v3 = $&dn_lo"
  echo "down_ua_mid = $&dn_md"
  echo "down_ua_top = $&dn_hi"
  echo "mismatch_pct = $&worst"
end

* zero phase error and acquisition
save all @n.xcp_ld.xmup2.nsg13_lv_pmos[ids] @n.xcp_ld.xmpa.nsg13_lv_pmos[ids] @n.xcp_ld.xmdn2.nsg13_lv_nmos[ids] @n.xcp_ld.xmpx.nsg13_lv_pmos[ids]
save @n.xcp_lg.xmup2.nsg13_lv_pmos[ids] @n.xcp_lg.xmpa.nsg13_lv_pmos[ids] @n.xcp_lg.xmdn2.nsg13_lv_nmos[ids] @n.xcp_lg.xmpx.nsg13_lv_pmos[ids]
option klu
tran 5p 160n 0 20p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8

* reset pulse at the flip-flops, judged against the slow Liberty: RESET_B minimum
* pulse width 0.1695 ns at 18.6 ps and 0.852 ns at 516.4 ps of transition (20 to 80 %)
meas tran rfall when v(xpfd_md.resetb)=$&half fall=1 td=125n
meas tran rrise when v(xpfd_md.resetb)=$&half rise=1 td=125n
meas tran r80 when v(xpfd_md.resetb)=$&high fall=1 td=125n
meas tran r20 when v(xpfd_md.resetb)=$&low fall=1 td=125n
let reset_ps = (rrise - rfall) * 1e12
let slew_ps = (r20 - r80) * 1e12
let mpw_ps = 169.5 + (852.1 - 169.5) * (slew_ps - 18.6) / (516.4 - 18.6)
let ratio = reset_ps / mpw_ps
if reset_ps > 0
  echo "reset_low_ps = $&reset_ps"
  echo "reset_transition_ps = $&slew_ps"
  echo "reset_min_pulse_ps = $&mpw_ps"
  echo "reset_ratio = $&ratio"
end

* overlap of the PFD outputs at zero phase error
meas tran uprise when v(up_md)=$&half rise=1 td=125n
meas tran upfall when v(up_md)=$&half fall=1 td=125n
meas tran dnrise when v(dn_md)=$&half rise=1 td=125n
meas tran dnfall when v(dn_md)=$&half fall=1 td=125n
let upw = (upfall - uprise) * 1e12
let dnw = (dnfall - dnrise) * 1e12
let overlap = (min(upfall, dnfall) - max(uprise, dnrise)) * 1e12
if overlap > 0
  echo "up_width_ps = $&upw"
  echo "down_width_ps = $&dnw"
  echo "overlap_ps = $&overlap"
end

* net charge into the filter per cycle over cycles 6 to 8, and the phase
* offset that cancels it (positive: ref ahead of div)
meas tran qlo integ i(vq_lo) from=95n to=143n
meas tran qmd integ i(vq_md) from=95n to=143n
meas tran qhi integ i(vq_hi) from=95n to=143n
meas tran vlo find v(vctrl_lo) at=143n
meas tran vmd find v(vctrl_md) at=143n
meas tran vhi find v(vctrl_hi) at=143n
let q_lo = qlo / 3 * 1e15
let q_md = qmd / 3 * 1e15
let q_hi = qhi / 3 * 1e15
let off_lo = q_lo / $icp_lo * 1e3
let off_md = q_md / $icp_md * 1e3
let off_hi = q_hi / $icp_hi * 1e3
if $icp_md > 0
  echo "vctrl_low_v = $&vlo"
  echo "vctrl_mid_v = $&vmd"
  echo "vctrl_top_v = $&vhi"
  echo "charge_low_fc = $&q_lo"
  echo "charge_mid_fc = $&q_md"
  echo "charge_top_fc = $&q_hi"
  echo "offset_low_ps = $&off_lo"
  echo "offset_mid_ps = $&off_md"
  echo "offset_top_ps = $&off_hi"
end

* trim after acquisition, between pulses: 14.5 ns after the last error pulse
* ends and one cycle later, against its settled value. The trim is the current
* that the amplifier adds to the sink reference, as a share of the reference copy.
let trim_ld = 100 * (abs(@n.xcp_ld.xmup2.nsg13_lv_pmos[ids]) + abs(@n.xcp_ld.xmpa.nsg13_lv_pmos[ids]) - abs(@n.xcp_ld.xmdn2.nsg13_lv_nmos[ids])) / abs(@n.xcp_ld.xmpx.nsg13_lv_pmos[ids])
let trim_lg = 100 * (abs(@n.xcp_lg.xmup2.nsg13_lv_pmos[ids]) + abs(@n.xcp_lg.xmpa.nsg13_lv_pmos[ids]) - abs(@n.xcp_lg.xmdn2.nsg13_lv_nmos[ids])) / abs(@n.xcp_lg.xmpx.nsg13_lv_pmos[ids])
meas tran tld1 find trim_ld at=56n
meas tran tld2 find trim_ld at=72n
meas tran tldf find trim_ld at=152n
meas tran tlg1 find trim_lg at=56n
meas tran tlg2 find trim_lg at=72n
meas tran tlgf find trim_lg at=152n
meas tran tldx max trim_ld from=1n to=56n
meas tran tldn min trim_ld from=1n to=56n
meas tran tlgx max trim_lg from=1n to=56n
meas tran tlgn min trim_lg from=1n to=56n
meas tran nld1 find v(xcp_ld.nref) at=56n
meas tran nldf find v(xcp_ld.nref) at=152n
meas tran nlg1 find v(xcp_lg.nref) at=56n
meas tran nlgf find v(xcp_lg.nref) at=152n
meas tran mld find v(mid_ld) at=152n
meas tran mlg find v(mid_lg) at=152n
let back_ld1 = tld1 - tldf
let back_ld2 = tld2 - tldf
let back_lg1 = tlg1 - tlgf
let back_lg2 = tlg2 - tlgf
let span_ld = tldx - tldn
let span_lg = tlgx - tlgn
let kick_ld = (nld1 - nldf) * 1e3
let kick_lg = (nlg1 - nlgf) * 1e3
if nldf > 0
  echo "acq_lead_mid_v = $&mld"
  echo "acq_lag_mid_v = $&mlg"
  echo "acq_lead_trim_settled_pct = $&tldf"
  echo "acq_lag_trim_settled_pct = $&tlgf"
  echo "acq_lead_trim_span_pct = $&span_ld"
  echo "acq_lag_trim_span_pct = $&span_lg"
  echo "acq_lead_trim_after_cycle_pct = $&back_ld1"
  echo "acq_lag_trim_after_cycle_pct = $&back_lg1"
  echo "acq_lead_trim_after_two_pct = $&back_ld2"
  echo "acq_lag_trim_after_two_pct = $&back_lg2"
  echo "acq_lead_nref_after_cycle_mv = $&kick_ld"
  echo "acq_lag_nref_after_cycle_mv = $&kick_lg"
end

* supply power of one loop over the last three cycles
meas tran ipfd avg i(vpfd) from=112n to=160n
meas tran icp avg i(vcp) from=112n to=160n
let pfd_mw = -ipfd * v(vdd)[0] * 1e3
let cp_mw = -icp * v(vdd)[0] * 1e3
if cp_mw > 0
  echo "pfd_mw = $&pfd_mw"
  echo "cp_mw = $&cp_mw"
end
.endc
.end
