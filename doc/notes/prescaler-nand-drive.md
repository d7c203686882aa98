# Prescaler: NAND drive

Seen: in hand runs of benches/prescaler_order.sp at ss, 1.14 V, 125 °C and 2.4 GHz, a NAND of 0.5 µm devices let MCx fall 451 ps after the input rise that sets OUT2, later than the next input rise (417 ps), so mc1_ok = 0, and divide-by-5 failed outright from 2.8 GHz. A NAND of 4 µm NMOS and 2 µm PMOS loaded OUT2 and OUT enough that OUT missed its input period, so mc1_ok = 0 again.

Cause: MCx must fall within one input period after the input rise that sets state (1, 1), through CKx, the first flip-flop and the NAND's three-high NMOS stack. Its inputs are the two flip-flop outputs, whose own delay rises with every gate they drive.

Fix: 2 µm NMOS and 1 µm PMOS, with OUT2 nearest MCx in the stack. MCx now changes at most 317 ps after its input edge at the slow corner (mcx_delay_ps of the order bench), and divide-by-5 holds to between 2.8 and 2.9 GHz there.
