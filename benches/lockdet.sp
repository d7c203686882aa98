* lock detector bench: pfd, pump switches and lockdet at static phase errors

.param tref=16n tedge=60p

* reference and divider sources; a positive error puts div behind ref
Vdrv drv 0 {vdd}
Vdd vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} 17n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_z divsrc_z 0 PULSE(0 {vdd} 17n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_pa divsrc_pa 0 PULSE(0 {vdd} 17.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_na divsrc_na 0 PULSE(0 {vdd} 16.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_pb divsrc_pb 0 PULSE(0 {vdd} 18.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_nb divsrc_nb 0 PULSE(0 {vdd} 15.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_pc divsrc_pc 0 PULSE(0 {vdd} 21n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv_nc divsrc_nc 0 PULSE(0 {vdd} 13n {tedge} {tedge} {tref/2-tedge} {tref})

* every case has its own ref and div inverters with equal loads, so the error at the
* PFD pins is the one set at the sources
Xr1_z refi_z refsrc drv 0 sg13g2_inv_1
Xr2_z ref_z refi_z drv 0 sg13g2_inv_4
Xd1_z divi_z divsrc_z drv 0 sg13g2_inv_1
Xd2_z div_z divi_z drv 0 sg13g2_inv_4
Xr1_pa refi_pa refsrc drv 0 sg13g2_inv_1
Xr2_pa ref_pa refi_pa drv 0 sg13g2_inv_4
Xd1_pa divi_pa divsrc_pa drv 0 sg13g2_inv_1
Xd2_pa div_pa divi_pa drv 0 sg13g2_inv_4
Xr1_na refi_na refsrc drv 0 sg13g2_inv_1
Xr2_na ref_na refi_na drv 0 sg13g2_inv_4
Xd1_na divi_na divsrc_na drv 0 sg13g2_inv_1
Xd2_na div_na divi_na drv 0 sg13g2_inv_4
Xr1_pb refi_pb refsrc drv 0 sg13g2_inv_1
Xr2_pb ref_pb refi_pb drv 0 sg13g2_inv_4
Xd1_pb divi_pb divsrc_pb drv 0 sg13g2_inv_1
Xd2_pb div_pb divi_pb drv 0 sg13g2_inv_4
Xr1_nb refi_nb refsrc drv 0 sg13g2_inv_1
Xr2_nb ref_nb refi_nb drv 0 sg13g2_inv_4
Xd1_nb divi_nb divsrc_nb drv 0 sg13g2_inv_1
Xd2_nb div_nb divi_nb drv 0 sg13g2_inv_4
Xr1_pc refi_pc refsrc drv 0 sg13g2_inv_1
Xr2_pc ref_pc refi_pc drv 0 sg13g2_inv_4
Xd1_pc divi_pc divsrc_pc drv 0 sg13g2_inv_1
Xd2_pc div_pc divi_pc drv 0 sg13g2_inv_4
Xr1_nc refi_nc refsrc drv 0 sg13g2_inv_1
Xr2_nc ref_nc refi_nc drv 0 sg13g2_inv_4
Xd1_nc divi_nc divsrc_nc drv 0 sg13g2_inv_1
Xd2_nc div_nc divi_nc drv 0 sg13g2_inv_4

* each PFD drives the pump's four steering switches, crossed as at the top level,
* with their channels at the pump's cascode and output levels; lockdet's sample
* goes to a kit flip-flop clocked by a buffer of its own, as the logic's
* synchroniser is
Xc1 clki refsrc drv 0 sg13g2_inv_1
Xc2 clk clki drv 0 sg13g2_inv_4
Vhold hold 0 {vdd/2}
Vpcas pcas 0 {vdd-0.2}
Vncas ncas 0 0.2
Xpfd_z ref_z div_z vdd up_z upb_z dn_z dnb_z vdd 0 pfd
XMso_z hold dnb_z pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_z hold dn_z pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_z hold up_z ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_z hold upb_z ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_z ref_z div_z up_z dn_z sample_z vdd 0 lockdet
Xsy_z sq_z sqn_z clk sample_z vdd vdd 0 sg13g2_dfrbp_1
Xpfd_pa ref_pa div_pa vdd up_pa upb_pa dn_pa dnb_pa vdd 0 pfd
XMso_pa hold dnb_pa pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_pa hold dn_pa pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_pa hold up_pa ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_pa hold upb_pa ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_pa ref_pa div_pa up_pa dn_pa sample_pa vdd 0 lockdet
Xsy_pa sq_pa sqn_pa clk sample_pa vdd vdd 0 sg13g2_dfrbp_1
Xpfd_na ref_na div_na vdd up_na upb_na dn_na dnb_na vdd 0 pfd
XMso_na hold dnb_na pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_na hold dn_na pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_na hold up_na ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_na hold upb_na ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_na ref_na div_na up_na dn_na sample_na vdd 0 lockdet
Xsy_na sq_na sqn_na clk sample_na vdd vdd 0 sg13g2_dfrbp_1
Xpfd_pb ref_pb div_pb vdd up_pb upb_pb dn_pb dnb_pb vdd 0 pfd
XMso_pb hold dnb_pb pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_pb hold dn_pb pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_pb hold up_pb ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_pb hold upb_pb ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_pb ref_pb div_pb up_pb dn_pb sample_pb vdd 0 lockdet
Xsy_pb sq_pb sqn_pb clk sample_pb vdd vdd 0 sg13g2_dfrbp_1
Xpfd_nb ref_nb div_nb vdd up_nb upb_nb dn_nb dnb_nb vdd 0 pfd
XMso_nb hold dnb_nb pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_nb hold dn_nb pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_nb hold up_nb ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_nb hold upb_nb ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_nb ref_nb div_nb up_nb dn_nb sample_nb vdd 0 lockdet
Xsy_nb sq_nb sqn_nb clk sample_nb vdd vdd 0 sg13g2_dfrbp_1
Xpfd_pc ref_pc div_pc vdd up_pc upb_pc dn_pc dnb_pc vdd 0 pfd
XMso_pc hold dnb_pc pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_pc hold dn_pc pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_pc hold up_pc ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_pc hold upb_pc ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_pc ref_pc div_pc up_pc dn_pc sample_pc vdd 0 lockdet
Xsy_pc sq_pc sqn_pc clk sample_pc vdd vdd 0 sg13g2_dfrbp_1
Xpfd_nc ref_nc div_nc vdd up_nc upb_nc dn_nc dnb_nc vdd 0 pfd
XMso_nc hold dnb_nc pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMsd_nc hold dn_nc pcas vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
XMno_nc hold up_nc ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMnd_nc hold upb_nc ncas 0 sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Xld_nc ref_nc div_nc up_nc dn_nc sample_nc vdd 0 lockdet
Xsy_nc sq_nc sqn_nc clk sample_nc vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap
option klu
tran 20p 150n 0 40p
let half = v(vdd)[0] / 2

* errors at the PFD pins, from the fifth ref and div edges
let tr = -1
let td = -1
meas tran tr when v(ref_z)=$&half rise=5
meas tran td when v(div_z)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_zero_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case zero was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_pa)=$&half rise=5
meas tran td when v(div_pa)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_plus_0.5ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case plus_0.5ns was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_na)=$&half rise=5
meas tran td when v(div_na)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_minus_0.5ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case minus_0.5ns was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_pb)=$&half rise=5
meas tran td when v(div_pb)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_plus_1.5ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case plus_1.5ns was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_nb)=$&half rise=5
meas tran td when v(div_nb)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_minus_1.5ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case minus_1.5ns was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_pc)=$&half rise=5
meas tran td when v(div_pc)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_plus_4ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case plus_4ns was not found"
end
let tr = -1
let td = -1
meas tran tr when v(ref_nc)=$&half rise=5
meas tran td when v(div_nc)=$&half rise=5
if tr > 0 & td > 0
  let err = (td - tr) * 1e9
  echo "pins_minus_4ns_error_ns = $&err"
else
  echo "error: the fifth ref or div edge of case minus_4ns was not found"
end

* static errors: sample just before the ref edges of cycles 4 to 7
let n_z = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_z) at=$&tk
  if sv > half
    let n_z = n_z + 1
  end
  let k = k + 1
end
echo "static_zero_set_of_4 = $&n_z"
let n_pa = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_pa) at=$&tk
  if sv > half
    let n_pa = n_pa + 1
  end
  let k = k + 1
end
echo "static_plus_0.5ns_set_of_4 = $&n_pa"
let n_na = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_na) at=$&tk
  if sv > half
    let n_na = n_na + 1
  end
  let k = k + 1
end
echo "static_minus_0.5ns_set_of_4 = $&n_na"
let n_pb = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_pb) at=$&tk
  if sv > half
    let n_pb = n_pb + 1
  end
  let k = k + 1
end
echo "static_plus_1.5ns_set_of_4 = $&n_pb"
let n_nb = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_nb) at=$&tk
  if sv > half
    let n_nb = n_nb + 1
  end
  let k = k + 1
end
echo "static_minus_1.5ns_set_of_4 = $&n_nb"
let n_pc = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_pc) at=$&tk
  if sv > half
    let n_pc = n_pc + 1
  end
  let k = k + 1
end
echo "static_plus_4ns_set_of_4 = $&n_pc"
let n_nc = 0
let k = 4
while k < 8
  let tk = 17n + k * 16n - 0.3n
  meas tran sv find v(sample_nc) at=$&tk
  if sv > half
    let n_nc = n_nc + 1
  end
  let k = k + 1
end
echo "static_minus_4ns_set_of_4 = $&n_nc"

.endc
.end
