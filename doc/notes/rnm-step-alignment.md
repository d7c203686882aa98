# Loop model: step response depending on the time step

The step run (`+mode=step +band=9`, 2000 ps) gave a first phase error after release of 2094 ps with
a 100 ps time step and 2020 ps with 25 ps, and the two responses differed by up to 90 ps.

Two causes added up. The solver integrates the oscillator's phase one step ahead of simulation
time, and the divider was realigned from that phase as if it were the present one, which placed the
first edge late by up to one time step. A pump pulse also moves the pump node by about 3.4 V/ns, and
spreading its charge over a whole step changed where the node saturated.

The divider is now realigned from the phase and the time up to which it has been integrated, and
div edges that were already scheduled are held back. Steps in which the pump current changes or
flows are solved in ten parts. The responses at 100 ps and 25 ps now agree within 15 ps.
