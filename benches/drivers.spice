* bench drivers

* a static logic level from a kit inverter
.subckt bit out vdd vss level=0
Vlevel in vss {vdd*(1-level)}
Xdrive out in vdd vss sg13g2_inv_1
.ends bit

* a four-bit code
.subckt code4 b3 b2 b1 b0 vdd vss value=0
X3 b3 vdd vss bit level={floor(value/8)}
X2 b2 vdd vss bit level={floor(value/4)-2*floor(value/8)}
X1 b1 vdd vss bit level={floor(value/2)-2*floor(value/4)}
X0 b0 vdd vss bit level={value-2*floor(value/2)}
.ends code4

* a CMOS clock through two kit inverters
.subckt clock out vdd vss delay=0 period=16n edge=100p
Vsource in vss pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
X1 mid in vdd vss sg13g2_inv_1
X2 out mid vdd vss sg13g2_inv_4
.ends clock

* a level that steps once, through two kit inverters
.subckt step out vdd vss at=0 from=0 to=1
Vsource in vss pwl(0 {vdd*from} {at} {vdd*from} {at+100p} {vdd*to})
X1 mid in vdd vss sg13g2_inv_1
X2 out mid vdd vss sg13g2_inv_1
.ends step

* a low pulse, for a reset that the logic sees fall
.subckt pulse_low out vdd vss start=0 stop=1n
Vsource in vss pwl(0 {vdd} {start} {vdd} {start+100p} 0 {stop} 0 {stop+100p} {vdd})
X1 mid in vdd vss sg13g2_inv_1
X2 out mid vdd vss sg13g2_inv_1
.ends pulse_low
