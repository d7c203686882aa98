# Push bench: a stopped tank read as 2.8 GHz

## Seen

At the slow corner (125 °C) the push bench's power-up run of band 8 (`signoff sim signoff/pll.toml
push --corner slow --at temp=125 -j 1 --out build/push-slow-125`, 2026-12-25, commit b16ffdb)
printed "band 8: 2.7954 GHz", and the band search went on. The tank had died after its kick at
100 ns. Its differential voltage stayed within a few microvolts from 150 ns on, yet it crossed
zero 30 times between 250 and 265 ns on the solver's noise.

## Cause

The frequency measurement counted rising zero crossings and asked only for four of them. A tank
at rest crosses zero on numerical noise, so a stopped oscillator could pass as a running one. The
band search would then have picked a band from those readings, and the supply pair would have
been timed against noise crossings.

## Fix

The measurement now takes a tank whose differential voltage spans less than 0.1 V after the
settling time as stopped, and the bench fails with "the oscillator did not run". The weakest
running tank expected is 0.4 V peak to peak on each side. A test in tests/test_measure_push.py
gives a 1 mV tank that crosses zero at 2.8 GHz and must fail. The same run at commit c0ab82f
stopped at band 8 with that message.
