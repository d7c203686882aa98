# Prescaler: lowest input frequency

Seen: hand runs of benches/prescaler_order.sp with a slower input failed in both modes at 100 and 150 MHz with ff models at 1.14 V and 125 °C, and passed at 250 MHz. At 27 °C (tt) they passed at 5 MHz and failed at 1 MHz. The 150 MHz run shows OUT rising in the middle of a phase with no clock edge.

Cause: OUT, OUT2 and the flip-flops' inner nodes are dynamic and float for up to three input periods, and leakage at 125 °C flips them. The letter's counter ran down to about 2 MHz in a 3 V, 0.6 µm process with far lower leakage.

Fix: none needed for the PLL, because the prescaler input stays between 1.9 and 2.4 GHz. Note that the prescaler must not be relied on with a slow or stopped input (for example while the oscillator starts), and that its state is lost then.
