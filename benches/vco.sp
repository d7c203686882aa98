* vco bench

.param band=0 vc=0.6 dv=0
.param bit3={floor(band/8)} bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}

* power the cell and the logic
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* place the oscillator, bank, coil and buffer inputs
Xvco lp ln vctrl vtail en vdd 0 vco
Xbank lp ln band3 band2 band1 band0 vdd 0 capbank
Xcoil lp ln 0 coil_pi
XCbufp lp 0 cparasitic C=15f
XCbufn ln 0 cparasitic C=15f

* sink the tail reference, 200 uA at tt until the bias block exists
XRtail vtail 0 0 rppd w=1e-6 l=7.2e-6 m=1 b=0

* drive enable and band bits through kit inverters
Ven enb 0 0
XIen en enb vlogic 0 sg13g2_inv_1
Vbit3 nb3 0 {vdd*(1-bit3)}
Vbit2 nb2 0 {vdd*(1-bit2)}
Vbit1 nb1 0 {vdd*(1-bit1)}
Vbit0 nb0 0 {vdd*(1-bit0)}
XIb3 band3 nb3 vlogic 0 sg13g2_inv_1
XIb2 band2 nb2 vlogic 0 sg13g2_inv_1
XIb1 band1 nb1 vlogic 0 sg13g2_inv_1
XIb0 band0 nb0 vlogic 0 sg13g2_inv_1

* drive vctrl through 1 k, with a step for the charge
Vctl vsrc 0 pwl(0 {vc} 12n {vc} 12.1n {vc+dv})
XRctl vsrc vctrl 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* kick the tank once
Ikick ln lp pulse(0 500u 0.1n 50p 50p 100p 1)

.control
set num_threads=1
option method=trap

* find the window
op
let vsup = v(vdd)
set supply = "$&vsup"
setplot const
let vsup = $supply
let vlow = 0.3
let vhigh = vsup - 0.3
let vmid = vsup / 2
let span = vhigh - vlow
echo "window $&vlow to $&vhigh V"

* keep results across runs
let flow = vector(16) * 0
let fmid = vector(16) * 0
let fhigh = vector(16) * 0
let qmid = vector(16) * 0
let imid = vector(16) * 0
let cmid = vector(16) * 0
let wf = vector(7) * 0
let weakest = 10
let f05 = -1
let f07 = -1
let qstep = 0
let sel = 0
let failed = 0

foreach job 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54
  let jj = $job
  let dvrun = 0

  * pick the band and vctrl of this run
  if jj < 48
    let bnd = floor(jj / 3)
    let which = jj - 3 * bnd
    let vrun = vlow + which * span / 2
  else
    let bnd = sel
    if jj = 48
      let vrun = 0.5
    end
    if jj = 49
      let vrun = 0.7
    end
    if jj > 49
      let point = jj - 49 + floor((jj - 50) / 2)
      let vrun = vlow + point * span / 6
    end
    if jj = 54
      let vrun = vmid
      let dvrun = 0.02
    end
  end
  alterparam band=$&bnd
  alterparam vc=$&vrun
  alterparam dv=$&dvrun
  reset
  tran 10p 20n 0 10p

  * measure ten periods, swing, charge and supply
  * A failed meas keeps its old value, so each result is preset first. The meas lines are sent
  * to /dev/null to keep them out of the printed figures.
  let vd = v(lp) - v(ln)
  let t1 = -1
  let t2 = -1
  let vmax = 0
  let vmin = 0
  meas tran t1 when vd=0 rise=1 from=13n > /dev/null
  meas tran t2 when vd=0 rise=11 from=13n > /dev/null
  meas tran vmax max vd from=17n to=20n > /dev/null
  meas tran vmin min vd from=17n to=20n > /dev/null
  meas tran qrun integ i(Vctl) from=12n to=20n > /dev/null
  meas tran irun avg i(Vdd) from=15n to=20n > /dev/null
  meas tran cmp avg v(lp) from=15n to=20n > /dev/null
  meas tran cmn avg v(ln) from=15n to=20n > /dev/null
  let frun = 0
  if t1 > 0
    if t2 > t1
      let frun = 10 / (t2 - t1) / 1e9
    end
  end
  if frun = 0
    let const.failed = failed + 1
  end
  let amp = (vmax - vmin) / 2
  echo "run band $&bnd vctrl $&vrun step $&dvrun f $&frun GHz amplitude $&amp V"

  if jj < 48
    if amp < weakest
      let const.weakest = amp
    end
    if which = 0
      let const.flow[bnd] = frun
    end
    if which = 1
      let const.fmid[bnd] = frun
      let const.qmid[bnd] = qrun
      let const.imid[bnd] = irun
      let const.cmid[bnd] = (cmp + cmn) / 2
    end
    if which = 2
      let const.fhigh[bnd] = frun
    end
  end

  * choose the band nearest 2.0 GHz at mid-window
  if jj = 47
    let dist = abs(fmid - 2.0)
    let best = 1e6
    let k = 0
    while k < 16
      if dist[k] < best
        let best = dist[k]
        let const.sel = k
      end
      let k = k + 1
    end
    let const.wf[0] = flow[sel]
    let const.wf[3] = fmid[sel]
    let const.wf[6] = fhigh[sel]
    echo "kvco band $&sel"
  end

  if jj = 48
    let const.f05 = frun
  end
  if jj = 49
    let const.f07 = frun
  end
  if jj = 50
    let const.wf[1] = frun
  end
  if jj = 51
    let const.wf[2] = frun
  end
  if jj = 52
    let const.wf[4] = frun
  end
  if jj = 53
    let const.wf[5] = frun
  end
  if jj = 54
    let const.qstep = qrun
  end
end

* report the figures
setplot const
let fmin = flow[0]
let fmax = fhigh[15]
let overlap = 1e6
let k = 0
while k < 15
  let gap = (fhigh[k] - flow[k + 1]) * 1e3
  if gap < overlap
    let overlap = gap
  end
  let k = k + 1
end
let slope_min = 1e6
let slope_max = -1e6
let k = 0
while k < 6
  let slope = (wf[k + 1] - wf[k]) / (span / 6) * 1e3
  if slope < slope_min
    let slope_min = slope
  end
  if slope > slope_max
    let slope_max = slope
  end
  let k = k + 1
end
let kvco = (f07 - f05) / 0.2 * 1e3
let cvctrl = (qmid[sel] - qstep) / 0.02 * 1e15
let vcm = cmid[sel]
let power = -imid[sel] * vsup * 1e3

if failed > 0
  echo "error: $&failed runs did not oscillate"
else
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_mhz = $&overlap"
  echo "kvco_band = $&sel"
  echo "kvco_mhz_per_v = $&kvco"
  echo "kvco_min_mhz_per_v = $&slope_min"
  echo "kvco_max_mhz_per_v = $&slope_max"
  echo "cvctrl_ff = $&cvctrl"
  echo "amplitude_v = $&weakest"
  echo "common_mode_v = $&vcm"
  echo "power_mw = $&power"
end
.endc

.end
