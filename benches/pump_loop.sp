* pump loop bench: pfd, cp and lf on transistors around a phase-domain oscillator

.param tref=16n fref=62.5e6 kvco=75e6 ndiv=32 v0={vdd/2} tstop=4u

* reference through kit inverters, filter preset released from the start
Vdd vdd 0 {vdd}
Vpre vpre 0 {vdd/2}
Vref refsrc 0 PULSE(0 {vdd} 1n 60p 60p {tref/2-60p} {tref})
Xr1 refi refsrc vdd 0 sg13g2_inv_1
Xr2 ref refi vdd 0 sg13g2_inv_4

* detector, pump and filter wired as at the top level
Xpfd ref div vdd up upb dn dnb vdd 0 pfd
XRref iref 0 0 rppd w=2e-6 l=101e-6 m=1 b=0
Xcp dn dnb up upb 0 vdd vdd iref out mid vdd 0 cp
Xlf out vctrl mid 0 vpre vdd 0 lf

* oscillator: excess phase in divider cycles, frequency falling as vctrl rises;
* the divider edge is squared by kit inverters like the reference
Cvar vctrl 0 1.5p
Gosc excess 0 cur={kvco/ndiv}*(v(vctrl)-v0)
Cphase excess 0 1
Bdivider div_src 0 v={vdd/2}*(1 + tanh(20*sin(2*pi*(time*fref + v(excess)))))
Xdiv1 div_n div_src vdd 0 sg13g2_inv_1
Xdiv2 div div_n vdd 0 sg13g2_inv_4
.ic v(excess)=0 v(out)={v0} v(mid)={v0} v(vctrl)={v0}

.control
set num_threads=1
option method=trap
save v(vdd) v(ref) v(div) v(vctrl) v(mid) v(xcp.dummy) v(xcp.nref)
option klu
tran 20p 4u 0 50p

* offset as div ahead of ref, averaged over eight cycles
let half = v(vdd)[0] / 2
let last = -1e9
let top = -1e9
let bottom = 1e9
let k = 2
let acc = 0
let cnt = 0
while k < 249
  meas tran tr when v(ref)=$&half rise=$&k
  meas tran td when v(div)=$&half rise=$&k
  let acc = acc + (tr - td) * 1e12
  let cnt = cnt + 1
  if cnt = 8
    let tnow = tr * 1e6
    let avg = acc / 8
    meas tran vc find v(vctrl) at=$&tr
    meas tran vm find v(mid) at=$&tr
    meas tran vd find v(xcp.dummy) at=$&tr
    meas tran vn find v(xcp.nref) at=$&tr
    let dm = (vm - vc) * 1e3
    let dd = (vd - vc) * 1e3
    echo "at $&tnow us: offset $&avg ps, vctrl $&vc V, mid - vctrl $&dm mV, dummy - vctrl $&dd mV, nref $&vn V"
    if tnow > 2.9
      let top = max(top, avg)
      let bottom = min(bottom, avg)
      let last = avg
    end
    let acc = 0
    let cnt = 0
  end
  let k = k + 1
end
let spread = top - bottom
if last > -1e6
  echo "offset_ps = $&last"
  echo "offset_last_us_pp_ps = $&spread"
end
.endc
.end
