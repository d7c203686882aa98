* lock detector bench: pfd, pump switches and lockdet with the divider off frequency

.param tref=16n tedge=60p

* reference and divider sources
Vdrv drv 0 {vdd}
Vdd vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 17n {tedge} {tedge} {tref/2-tedge} {tref})

* dividers 0.5 % slow (ref pulls ahead) and 0.5 % fast (div pulls ahead): the error
* grows by 80 ps a cycle
Vdiv_fs divsrc_fs 0 PULSE(0 {vdd} 17n {tedge} {tedge} {tref*1.005/2-tedge} {tref*1.005})
Vdiv_ff divsrc_ff 0 PULSE(0 {vdd} 17n {tedge} {tedge} {tref*0.995/2-tedge} {tref*0.995})

* own ref and div inverters for each case, with equal loads
Xr1_fs refi_fs refsrc drv 0 sg13g2_inv_1
Xr2_fs ref_fs refi_fs drv 0 sg13g2_inv_4
Xr1_ff refi_ff refsrc drv 0 sg13g2_inv_1
Xr2_ff ref_ff refi_ff drv 0 sg13g2_inv_4
Xd1_fs divi_fs divsrc_fs drv 0 sg13g2_inv_1
Xd2_fs div_fs divi_fs drv 0 sg13g2_inv_4
Xd1_ff divi_ff divsrc_ff drv 0 sg13g2_inv_1
Xd2_ff div_ff divi_ff drv 0 sg13g2_inv_4

* each PFD drives the pump's four steering switches, crossed as at the top level,
* with their channels at the pump's cascode and output levels; lockdet's sample
* goes to a kit flip-flop clocked by a buffer of its own, as the logic's
* synchroniser is
Xc1 clki refsrc drv 0 sg13g2_inv_1
Xc2 clk clki drv 0 sg13g2_inv_4
Vhold hold 0 {vdd/2}
Vpcas pcas 0 {vdd-0.2}
Vncas ncas 0 0.2
Xpfd_fs ref_fs div_fs vdd up_fs upb_fs dn_fs dnb_fs vdd 0 pfd
XMso_fs hold dnb_fs pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_fs hold dn_fs pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_fs hold up_fs ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_fs hold upb_fs ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_fs ref_fs div_fs up_fs dn_fs sample_fs vdd 0 lockdet
Xsy_fs sq_fs sqn_fs clk sample_fs vdd vdd 0 sg13g2_dfrbp_1
Xpfd_ff ref_ff div_ff vdd up_ff upb_ff dn_ff dnb_ff vdd 0 pfd
XMso_ff hold dnb_ff pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_ff hold dn_ff pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_ff hold up_ff ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_ff hold upb_ff ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_ff ref_ff div_ff up_ff dn_ff sample_ff vdd 0 lockdet
Xsy_ff sq_ff sqn_ff clk sample_ff vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap
option klu
tran 20p 0.76u 0 40p
let half = v(vdd)[0] / 2

* sliding errors: each cycle's error at the PFD inputs against the sample that
* follows it; counts cycles above 1.5 ns left unset and cycles below 0.5 ns set
let miss_fs = 0
let false_fs = 0
let first_fs = 0
let big_fs = 0
let k = 1
while k < 45
  meas tran tr when v(ref_fs)=$&half rise=$&k
  meas tran td when v(div_fs)=$&half rise=$&k
  let err = (td - tr) * 1e9
  let tk = tr + 16n - 0.3n
  meas tran sv find v(sample_fs) at=$&tk
  if abs(err) > 1.5
    let big_fs = big_fs + 1
    if sv < half
      let miss_fs = miss_fs + 1
    end
  end
  if abs(err) < 0.5
    if sv > half
      let false_fs = false_fs + 1
    end
  end
  if first_fs = 0
    if sv > half
      let first_fs = err
    end
  end
  let k = k + 1
end
echo "ref_ahead_cycles_above_1n5 = $&big_fs"
echo "ref_ahead_missed = $&miss_fs"
echo "ref_ahead_false = $&false_fs"
echo "ref_ahead_first_error_ns = $&first_fs"
let miss_ff = 0
let false_ff = 0
let first_ff = 0
let big_ff = 0
let k = 1
while k < 45
  meas tran tr when v(ref_ff)=$&half rise=$&k
  meas tran td when v(div_ff)=$&half rise=$&k
  let err = (td - tr) * 1e9
  let tk = tr + 16n - 0.3n
  meas tran sv find v(sample_ff) at=$&tk
  if abs(err) > 1.5
    let big_ff = big_ff + 1
    if sv < half
      let miss_ff = miss_ff + 1
    end
  end
  if abs(err) < 0.5
    if sv > half
      let false_ff = false_ff + 1
    end
  end
  if first_ff = 0
    if sv > half
      let first_ff = err
    end
  end
  let k = k + 1
end
echo "div_ahead_cycles_above_1n5 = $&big_ff"
echo "div_ahead_missed = $&miss_ff"
echo "div_ahead_false = $&false_ff"
echo "div_ahead_first_error_ns = $&first_ff"
.endc
.end
