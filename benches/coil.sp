* coil bench

Xcoil lp ln 0 coil_pi
Idrive ln lp dc 0 ac 1

* tank common mode, as the oscillator holds it
Vcm cm 0 {vdd/2}
Rbleed_p lp cm 1e9
Rbleed_n ln cm 1e9

.control
set num_threads=1
ac lin 21 1.9e9 2.1e9

* differential quality factor at 2.0 GHz
let zdiff = v(lp) - v(ln)
let qdiff = imag(zdiff) / real(zdiff)
meas ac q find qdiff at=2e9
.endc
.end
