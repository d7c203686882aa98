* feedback divider

.subckt divider in ckp ckn nbias p3 p2 p1 p0 s1 s0 hold pre div copy vdd vss
Xprescaler in mc pre vdd vss prescaler

* The prescaler's out cannot swing the counters' clock ports and their wire at 600 MHz,
* so a kit buffer drives them. The counters take its falling edge.
Xclock clk pre vdd vss sg13g2_buf_4

* While hold is high the counters reload on every cycle and div stays low. The first frame starts
* one half to one and a half prescaler cycles after hold falls, since pcounter takes hold through a
* synchroniser of its own, and it is two prescaler cycles short to make up for that wait.
Xpcounter clk p3 p2 p1 p0 hold load last vdd vss pcounter
Xscounter clk load s1 s0 mc vdd vss scounter

* The div edge is timed by divbuf's CML clock alone. Retime marks the frame on pre, samples pre's
* own edges on the prescaler's clock, and retimes them in CML latches on ckp and ckn. div goes to
* the PFD alone, copy to lockdet and the logic.
Xretime last pre in ckp ckn nbias div copy vdd vss retime

* wires between cells
Xwire_pre pre vss cparasitic C=20f
Xwire_clk clk vss cparasitic C=20f
Xwire_load load vss cparasitic C=20f
Xwire_last last vss cparasitic C=20f
Xwire_hold hold vss cparasitic C=20f
Xwire_mc mc vss cparasitic C=20f
.ends divider
