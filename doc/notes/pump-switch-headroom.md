# Pump currents sag at the window ends

The first cp (mirrors at 0.26 µm, cascodes at 0.13 µm, PMOS switches 40 µm, NMOS switches 20 µm)
gave up 881 / 879 / 845 µA and down 872 / 908 / 913 µA at out = 0.3 / 0.6 / 0.9 V, a worst
mismatch of 7.7 % at tt (`signoff sim signoff/pll.toml pump --corner tt`).

The switches dropped 140 to 180 mV at 800 µA, so the cascodes left saturation near the window ends,
and the short cascodes gave little output resistance. The switches were widened to 100 µm (PMOS)
and 50 µm (NMOS), the cascodes moved to 0.26 µm and the mirrors to 0.52 µm. The up side is now flat
within 1 % to 0.85 V. The down side still rises by about 2 % between 0.3 and 0.6 V, which leaves
the worst mismatch near 3 to 4 %.
