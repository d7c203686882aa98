* clkbuf and divbuf at the weakest tank swing

.param amp=0.2 vcm=0.6 fclk=2.0e9 fdiv=2.4e9

* supplies
Vclk vdd_clk 0 {vdd}
Vdiv vdd_div 0 {vdd}
Ven en 0 {vdd}

* The bias stand-in keeps its own fixed source, because the bias block's outputs are built to be
* supply-insensitive and the supply steps below must move the buffers alone.
Vref vref 0 {vdd}
Xrref vref nref 0 rppd w=0.5e-6 l=22e-6 b=0 m=1
Xmref nref nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmibuf ibuf nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xmidiv idiv nref 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* tank stand-in for clkbuf, 2.0 GHz
Vclkp clk_sp 0 dc {vcm} ac 1 sin({vcm} {amp} {fclk} 0 0 0)
Vclkn clk_sn 0 dc {vcm} sin({vcm} {amp} {fclk} 0 0 180)
Xrclkp clk_sp clk_inp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrclkn clk_sn clk_inn 0 rppd w=4e-6 l=0.5e-6 b=0 m=1

* tank stand-in for divbuf, 2.4 GHz
Vdivp div_sp 0 dc {vcm} ac 1 sin({vcm} {amp} {fdiv} 0 0 0)
Vdivn div_sn 0 dc {vcm} sin({vcm} {amp} {fdiv} 0 0 180)
Xrdivp div_sp div_inp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrdivn div_sn div_inn 0 rppd w=4e-6 l=0.5e-6 b=0 m=1

* buffers
Xclk clk_inp clk_inn clk_out ibuf en vdd_clk 0 clkbuf
Xdiv div_inp div_inn div_out div_ckp div_ckn div_nbias idiv en vdd_div 0 divbuf

* sampling-switch load, 10 x 10 um
Xcload clk_out 0 cap_cmim w=10e-6 l=10e-6 m=1

* prescaler input: wiring estimate and one TSPC input pair
Xdivwire div_out 0 cparasitic C=15f
Vload vdd_load 0 {vdd}
Xtspcn_in tspc div_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xtspcp_in tspc div_out vdd_load vdd_load sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xtspcwire tspc 0 cparasitic C=1f

* load check, a lone copy of the load capacitor
Vcheck check 0 dc 0 ac 1
Xccheck check 0 cap_cmim w=10e-6 l=10e-6 m=1

.control
set num_threads=1
option method=trap

* input and load capacitance at 2 GHz
op
let vnom = v(vdd_clk)
let vlow = vnom - 0.012
let vhigh = vnom + 0.012
set vnom = $&vnom
set vlow = $&vlow
set vhigh = $&vhigh
ac lin 1 2e9 2e9
let cin_ff = imag(-i(vclkp)) / (2 * pi * 2e9) * 1e15
let div_cin_ff = imag(-i(vdivp)) / (2 * pi * 2e9) * 1e15
let cload_ff = imag(-i(vcheck)) / (2 * pi * 2e9) * 1e15
print cin_ff div_cin_ff cload_ff

* nominal supply
option klu
tran 1p 6n 0
let v20 = 0.2 * $vnom
let v50 = 0.5 * $vnom
let v80 = 0.8 * $vnom
meas tran clk_r20 when v(clk_out)=$&v20 td=3n rise=1
meas tran clk_r80 when v(clk_out)=$&v80 td=$&clk_r20 rise=1
meas tran clk_f80 when v(clk_out)=$&v80 td=3n fall=1
meas tran clk_f20 when v(clk_out)=$&v20 td=$&clk_f80 fall=1
meas tran clk_up when v(clk_out)=$&v50 td=3n rise=1
meas tran clk_down when v(clk_out)=$&v50 td=$&clk_up fall=1
meas tran clk_next when v(clk_out)=$&v50 td=$&clk_down rise=1
meas tran clk_iavg avg i(vclk) from=3n to=6n
meas tran div_iavg avg i(vdiv) from=3n to=6n

* A failed measure leaves its name undefined in this plot, so the lines below stop the run.
let edge_ps = max(clk_r80 - clk_r20, clk_f20 - clk_f80) * 1e12
let duty_pct = (clk_down - clk_up) / (clk_next - clk_up) * 100
let power_mw = -clk_iavg * $vnom * 1e3
let div_power_mw = -div_iavg * $vnom * 1e3
print edge_ps duty_pct power_mw div_power_mw

* divbuf duty
meas tran div_up when v(div_out)=$&v50 td=3n rise=1
meas tran div_down when v(div_out)=$&v50 td=$&div_up fall=1
meas tran div_next when v(div_out)=$&v50 td=$&div_down rise=1
let div_duty_pct = (div_down - div_up) / (div_next - div_up) * 100
print div_duty_pct

* divbuf edges, only where the output is rail to rail
meas tran div_low_v min v(div_out) from=3n to=6n
meas tran div_high_v max v(div_out) from=3n to=6n
if (div_low_v < v20) & (div_high_v > v80)
  meas tran div_r20 when v(div_out)=$&v20 td=3n rise=1
  meas tran div_r80 when v(div_out)=$&v80 td=$&div_r20 rise=1
  meas tran div_f80 when v(div_out)=$&v80 td=3n fall=1
  meas tran div_f20 when v(div_out)=$&v20 td=$&div_f80 fall=1
  let div_edge_ps = max(div_r80 - div_r20, div_f20 - div_f80) * 1e12
  print div_edge_ps
else
  echo "div_out does not reach 20 % and 80 % of the supply, so div_edge_ps is not printed"
end

* supply low
alter vclk dc = $vlow
alter vdiv dc = $vlow
tran 1p 6n 0
let v50 = 0.5 * $vlow
let vclkin = v(clk_inp) - v(clk_inn)
let vdivin = v(div_inp) - v(div_inn)
meas tran clk_inrise when vclkin=0 td=3n rise=1
meas tran clk_infall when vclkin=0 td=3n fall=1
meas tran clk_outrise when v(clk_out)=$&v50 td=$&clk_inrise rise=1
meas tran clk_outfall when v(clk_out)=$&v50 td=$&clk_infall fall=1
let clk_drise = clk_outrise - clk_inrise
let clk_dfall = clk_outfall - clk_infall
set clk_rise_low = $&clk_drise
set clk_fall_low = $&clk_dfall
meas tran div_inrise when vdivin=0 td=3n rise=1
meas tran div_infall when vdivin=0 td=3n fall=1
meas tran div_outrise when v(div_out)=$&v50 td=$&div_inrise rise=1
meas tran div_outfall when v(div_out)=$&v50 td=$&div_infall fall=1
let div_drise = div_outrise - div_inrise
let div_dfall = div_outfall - div_infall
set div_rise_low = $&div_drise
set div_fall_low = $&div_dfall

* supply high
alter vclk dc = $vhigh
alter vdiv dc = $vhigh
tran 1p 6n 0
let v50 = 0.5 * $vhigh
let vclkin = v(clk_inp) - v(clk_inn)
let vdivin = v(div_inp) - v(div_inn)
meas tran clk_inrise when vclkin=0 td=3n rise=1
meas tran clk_infall when vclkin=0 td=3n fall=1
meas tran clk_outrise when v(clk_out)=$&v50 td=$&clk_inrise rise=1
meas tran clk_outfall when v(clk_out)=$&v50 td=$&clk_infall fall=1
let clk_drise = clk_outrise - clk_inrise
let clk_dfall = clk_outfall - clk_infall
set clk_rise_high = $&clk_drise
set clk_fall_high = $&clk_dfall
meas tran div_inrise when vdivin=0 td=3n rise=1
meas tran div_infall when vdivin=0 td=3n fall=1
meas tran div_outrise when v(div_out)=$&v50 td=$&div_inrise rise=1
meas tran div_outfall when v(div_out)=$&v50 td=$&div_infall fall=1
let div_drise = div_outrise - div_inrise
let div_dfall = div_outfall - div_infall
set div_rise_high = $&div_drise
set div_fall_high = $&div_dfall

* delay change per mV, worse edge
let clk_rise_slope = abs($clk_rise_high - $clk_rise_low) / 24 * 1e12
let clk_fall_slope = abs($clk_fall_high - $clk_fall_low) / 24 * 1e12
let div_rise_slope = abs($div_rise_high - $div_rise_low) / 24 * 1e12
let div_fall_slope = abs($div_fall_high - $div_fall_low) / 24 * 1e12
let ps_per_mv = max(clk_rise_slope, clk_fall_slope)
let div_ps_per_mv = max(div_rise_slope, div_fall_slope)
print clk_rise_slope clk_fall_slope div_rise_slope div_fall_slope
print ps_per_mv div_ps_per_mv
.endc
.end
