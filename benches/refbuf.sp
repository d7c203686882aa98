* refbuf bench: threshold, steering, edge beside retime's, delay and parking

* supplies and enables, each enable through a kit inverter
Vdd vdd 0 {vdd}
Ven en_b 0 0
Xen en en_b vdd 0 sg13g2_inv_1
Vrb_en rb_en_b 0 pwl(0 0 30n 0 30.1n {vdd} 62n {vdd} 62.1n 0)
Xrb_en rb_en rb_en_b vdd 0 sg13g2_inv_1

* bias block for vth and idiv, its other outputs on resistors as the block benches load them
Xbias en 0 0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias
Riref vdd iref_cp 2k
Rtail vdd vtail 3k
Ribuf vdd ibuf 5k
Rpre vpre 0 1e9

* tank stand-in at 2 GHz with the divider bench's swing, into divbuf for nbias and ckp/ckn
Vtankp tank_sp 0 sin(0.6 0.3 2e9 0 0 0)
Vtankn tank_sn 0 sin(0.6 0.3 2e9 0 0 180)
Xrtankp tank_sp lp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xrtankn tank_sn ln 0 rppd w=4e-6 l=0.5e-6 b=0 m=1
Xdivbuf lp ln ck ckp ckn nbias idiv en vdd 0 divbuf
Xck_load ck_load ck vdd 0 sg13g2_inv_1

* retime with frame held high (d at vdd) and pre a 250 MHz pulse, so q toggles every 2 ns
Vpre pre_b 0 pulse(0 {vdd} 0.35n 50p 50p 1.95n 4n)
Xpre pre pre_b vdd 0 sg13g2_inv_1
Xretime vdd pre ck ckp ckn nbias q rcopy vdd 0 retime

* reference: a clean 62.5 MHz square, 0 to vdd with 100 ps edges
Vref ref 0 pulse(0 {vdd} 4n 100p 100p 7.9n 16n)

* refbuf's en is low from 30 to 62 ns, and its nbias is held at 0 V from 62 ns. The checks run in
* the one transient because a second operating point with en low failed at ss and -40 C.
Vnb_off nb_off 0 pwl(0 0 62n 0 62.1n 1)
Snb_on nbias nb_rb nb_off 0 opens_high
Snb_off nb_rb 0 nb_off 0 closes_high
.model closes_high sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model opens_high sw vt=0.5 vh=0.1 ron=1e12 roff=1
Xrefbuf ref vth nb_rb rb_en out copy vdd 0 refbuf

* next stages: a PFD clock pin on out and q, lockdet on copy, lockdet and the logic on rcopy
Xload_out out_load out vdd 0 sg13g2_inv_1
Xload_q q_load q vdd 0 sg13g2_inv_1
Xload_copy copy_load copy vdd 0 sg13g2_inv_1
Xload_rcopy1 rcopy_load1 rcopy vdd 0 sg13g2_inv_1
Xload_rcopy2 rcopy_load2 rcopy vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap
option klu
let fail = 0

* one run: both cells enabled until 30 ns, then the parking cases
tran 2p 94n 0 2p
let supply = v(vdd)[0]
let half = supply / 2

* threshold
meas tran vth_v avg v(vth) from=20n to=26n
echo "vth_v = $&vth_v"

* comparator steering from the load drops, since both loads are equal
let drop_ref = supply - v(xrefbuf.a_n)
let drop_vth = supply - v(xrefbuf.a_p)
let share_ref = drop_ref / (drop_ref + drop_vth)
meas tran share_high avg share_ref from=9n to=11n
meas tran share_low avg share_ref from=17n to=19n
let steer_high_pct = share_high * 100
let steer_low_pct = (1 - share_low) * 100
echo "steer_ref_high_pct = $&steer_high_pct"
echo "steer_ref_low_pct = $&steer_low_pct"

* edges at the CML-to-CMOS inputs, refbuf on ref's rise at 20 ns, retime on q's next rise
let rb_in = v(xrefbuf.s_p) - v(xrefbuf.s_n)
let rt_in = v(xretime.s_p) - v(xretime.s_n)
meas tran rb_top max rb_in from=9n to=11n
meas tran rb_bottom min rb_in from=17n to=19n
meas tran rt_top max rt_in from=14n to=22n
meas tran rt_bottom min rt_in from=14n to=22n
let rb_20 = rb_bottom + 0.2 * (rb_top - rb_bottom)
let rb_80 = rb_bottom + 0.8 * (rb_top - rb_bottom)
let rt_20 = rt_bottom + 0.2 * (rt_top - rt_bottom)
let rt_80 = rt_bottom + 0.8 * (rt_top - rt_bottom)
let t_rb20 = 0
let t_rb80 = 0
let t_rb80f = 0
let t_rb20f = 0
let t_rt20 = 0
let t_rt80 = 0
let t_rt80f = 0
let t_rt20f = 0
meas tran t_rb20 when rb_in=$&rb_20 rise=1 from=19.5n
meas tran t_rb80 when rb_in=$&rb_80 rise=1 from=19.5n
meas tran t_rb80f when rb_in=$&rb_80 fall=1 from=11.5n
meas tran t_rb20f when rb_in=$&rb_20 fall=1 from=11.5n
meas tran t_rt20 when rt_in=$&rt_20 rise=1 from=16n
meas tran t_rt80 when rt_in=$&rt_80 rise=1 from=$&t_rt20
meas tran t_rt80f when rt_in=$&rt_80 fall=1 from=16n
meas tran t_rt20f when rt_in=$&rt_20 fall=1 from=$&t_rt80f
* An edge counts only where both swings exceed 0.1 V and each time falls in its window.
if (rb_top - rb_bottom > 0.2) & (rt_top - rt_bottom > 0.2) & (t_rb80 > t_rb20) & (t_rt80 > t_rt20) & (t_rb20f > t_rb80f) & (t_rt20f > t_rt80f) & (t_rb20 > 19.5n) & (t_rb80 < 22n) & (t_rb80f > 11.5n) & (t_rb20f < 14n)
  let rb_rise_ps = (t_rb80 - t_rb20) * 1e12
  let rt_rise_ps = (t_rt80 - t_rt20) * 1e12
  let rb_fall_ps = (t_rb20f - t_rb80f) * 1e12
  let rt_fall_ps = (t_rt20f - t_rt80f) * 1e12
  let rise_ratio = rb_rise_ps / rt_rise_ps
  let fall_ratio = rb_fall_ps / rt_fall_ps
  let rb_swing_v = (rb_top - rb_bottom) / 2
  let rt_swing_v = (rt_top - rt_bottom) / 2
  echo "refbuf_swing_v = $&rb_swing_v"
  echo "retime_swing_v = $&rt_swing_v"
  echo "refbuf_rise_20_80_ps = $&rb_rise_ps"
  echo "retime_rise_20_80_ps = $&rt_rise_ps"
  echo "rise_ratio = $&rise_ratio"
  echo "refbuf_fall_20_80_ps = $&rb_fall_ps"
  echo "retime_fall_20_80_ps = $&rt_fall_ps"
  echo "fall_ratio = $&fall_ratio"
else
  echo "edge measure failed at the CML-to-CMOS inputs"
  let fail = 1
end

* delay from ref to out on both edges
let t_ref_rise = 0
let t_out_rise = 0
let t_ref_fall = 0
let t_out_fall = 0
meas tran t_ref_rise when v(ref)=$&half rise=1 from=19n
meas tran t_out_rise when v(out)=$&half rise=1 from=$&t_ref_rise
meas tran t_ref_fall when v(ref)=$&half fall=1 from=11n
meas tran t_out_fall when v(out)=$&half fall=1 from=$&t_ref_fall
if (t_out_rise > t_ref_rise) & (t_ref_rise > 19n) & (t_out_rise < 22n) & (t_out_fall > t_ref_fall) & (t_ref_fall > 11n) & (t_out_fall < 14n)
  let delay_rise_ps = (t_out_rise - t_ref_rise) * 1e12
  let delay_fall_ps = (t_out_fall - t_ref_fall) * 1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
else
  echo "delay measure failed from ref to out"
  let fail = 1
end
let first_ok = 1 - fail

* out and copy with refbuf's en low (34 to 62 ns), then with its nbias at 0 V (66 to 94 ns)
let low_rail = 0.05 * supply
let high_rail = 0.95 * supply
let en_low_parked = 0
let nbias_zero_parked = 0
meas tran out_top max v(out) from=34n to=62n
meas tran out_bottom min v(out) from=34n to=62n
meas tran copy_top max v(copy) from=34n to=62n
meas tran copy_bottom min v(copy) from=34n to=62n
echo "en low: out from $&out_bottom to $&out_top V, copy from $&copy_bottom to $&copy_top V"
if ((out_top < low_rail) | (out_bottom > high_rail)) & ((copy_top < low_rail) | (copy_bottom > high_rail))
  let en_low_parked = 1
end
echo "en_low_parked = $&en_low_parked"
meas tran out_top max v(out) from=66n to=94n
meas tran out_bottom min v(out) from=66n to=94n
meas tran copy_top max v(copy) from=66n to=94n
meas tran copy_bottom min v(copy) from=66n to=94n
echo "nbias at 0 V: out from $&out_bottom to $&out_top V, copy from $&copy_bottom to $&copy_top V"
if ((out_top < low_rail) | (out_bottom > high_rail)) & ((copy_top < low_rail) | (copy_bottom > high_rail))
  let nbias_zero_parked = 1
end
echo "nbias_zero_parked = $&nbias_zero_parked"

* one flag for every measure above
let bench_ok = first_ok * en_low_parked * nbias_zero_parked
echo "bench_ok = $&bench_ok"
.endc
.end
