# Reference amplifier offset

The first pump reference compared qa and rb0 with an NMOS pair, and later with a PMOS pair on
taps of the Ra strings driving the PMOS gates directly. Both left 5 to 17 mV between qa and rb0,
which is 10 to 30 % of the PTAT voltage across Rb, and iref_cp × R1 moved by ±16 % over the
corners (DC runs of the bias alone at tt, ss and ff, -40 to 125 °C, 1.14 and 1.26 V).

The NMOS pair left its own output device in triode, and the single stage had to swing with the
supply because the PMOS gates follow vdd. The amplifier now has a second stage (Mg into the
diode Mgd, which is the master of the three sources), so the first stage stays balanced, and its
tail is a copy of the reference current, so Mg and the load Ma3 run at one current density. The
offset is now below 1 mV and iref_cp × R1 stays within ±6.4 % of tt.
