* coil_pi
* Differential pi model of the tank coil, which lies outside every drawn cell. The kit has no
* inductor model, so the coil is ideal elements sized for a differential Q of 10.0 at 2.0 GHz.

.subckt coil_pi lp ln vss

* series branch
Lcoil lp mid 1.2n
Rcoil mid ln 1.494

* oxide and substrate, each side
Coxp lp subp 40f
Rsubp subp vss 300
Coxn ln subn 40f
Rsubn subn vss 300

.ends coil_pi
