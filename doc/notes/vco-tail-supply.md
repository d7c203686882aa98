# Oscillator tail followed the supply

## Seen

Hand runs at band 8, mid-window, with an ideal 200 µA on vtail, gave -9.2 MHz/V of pushing at tt and
-5.8 MHz/V at slow with the first cut's cascoded tail, and -17 MHz/V at both corners with a single
tail device. At slow the tail cascode had 85 mV across it.

## Cause

The complementary pairs leave about 0.28 V above ptop at 1.14 V, too little for a tail device and a
plain cascode, so the tail current moved with vdd by 2 to 6 %/V. The oscillator runs
current-limited, its swing follows the tail current, and its frequency falls by about 81 MHz per
volt of differential swing (109 MHz/V with the varactors off), mostly from the pairs' own
capacitance.

## Fix

The tail cascode's gate is regulated: MR1 and MR2 compare the tail's drain with the reference's drain
and drive the cascode gate through the mirror MN3 and MN4, so the tail keeps the reference's
drain-source voltage. MCL clamps the cascode gate near 0.45 V from power-up, because the operating
point puts ptop above the reference's drain and the regulator would otherwise start from ground and
take several hundred nanoseconds to recover. With the bias block's own supply fixed, the tail
current then moved by 0.5 %/V.

## Run

Hand runs of the bench circuit at one band, vdd stepped by ±12 mV, 130 ns after the kick, tt and
slow; DC runs of the tail alone with ptop held at 0.83 V.
