# divbuf: retime's clock wire on the second stage stops the prescaler at slow

Seen: hand copies of benches/divider.sp at slow, 2.4 GHz, N = 31, with divbuf's second stage
(o2p, o2n) brought out as ckp and ckn and 20 fF of wire on each port of divbuf and retime. ckp
swung 0.20 V peak to peak (0.45 V at dc), divbuf's output was high for 56 to 60 % of each period,
and pre's periods ran 8 to 12 input periods instead of 4 and 5. With the tank stand-in at 0.3 V a
side and 40 fF on each clock net the prescaler divided correctly, and at 0.2 V a side it failed
again.

Cause: the second stage drives the pre-driver's two coupling capacitors through 1 kΩ. The clock
wire doubles that load, so the second stage's swing falls at 2.4 GHz, and the AC-coupled
pre-driver moves the duty cycle towards its bias ratio.

Fix: divbuf has a third CML stage (8 µm pair, 0.45 mA tail, 1 kΩ loads) that takes o2p and o2n
and drives ckp and ckn, so the pre-driver sees the second stage as before. Its delay also sets
where the CML master samples.
