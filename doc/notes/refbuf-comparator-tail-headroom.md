# refbuf: comparator tail out of saturation with ref low

Seen: in the first refbuf bench run at tt (hand run of `signoff sim signoff/pll.toml refbuf --corner
tt`, schematic, 2026-12-24, cell as first drawn before commit c049bba), the comparator's pair was
8 µm by 0.13 µm. With ref low the vth side carries the tail, and the tail node sat at 0.09 V. The
comparator's outputs then swung 0.23 V instead of 0.43 V, the held-transparent latch was only
partly steered, and the differential swing at refbuf's CML-to-CMOS input was 0.35 V against
retime's 0.42 V.

Cause: a 0.13 µm sg13_lv_nmos needs about 0.53 V of gate-source voltage at 100 µA on 8 µm (0.6 V
gate, tt), so vth at 0.6 V leaves the 6 µm by 0.5 µm tail no drain voltage. Longer devices need
less. In a hand operating point at 100 µA, the source of a 32 µm by 0.26 µm device with its gate at
0.6 V sat at 0.23 V (tt), 0.15 V (ss, -40 °C) and 0.24 V (ss, 125 °C), against 0.07, -0.01 and
0.07 V for the 8 µm by 0.13 µm device.

Fix: the pair is 32 µm by 0.26 µm (four fingers), and a 340 fF cap_cmim on vth inside refbuf keeps
the pair's gate capacitance from kicking vth, which comes through 50 kΩ. The swing at the CML-to-CMOS
input is now 0.40 V at tt beside retime's 0.42 V, and 0.30 V beside 0.32 V at ss, 1.14 V, -40 °C.
