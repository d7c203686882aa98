# Loop bench: free runs paired by edge count at fast

Seen: in the clean-clone CI run of commit 2541474 (2026-12-23), the first on the extracted
prescaler with its 2.5 µm P stage, the loop bench at fast stopped with "the free runs' divider
edges after 40 ns are 15.6 ns apart", so the cycle run never started and six loop rows had no value
at fast. tt and slow were met.

Cause: both free runs start from one held operating point, at 0.593 V and 0.653 V on vctrl. The
run at 0.593 V gave one extra divider edge at 3.1 ns while the divider settled from the held start
(edges at 3.1, 19.11, 35.09, 51.07 ns), and the run at 0.653 V did not (18.65, 34.68, 50.70 ns).
The bench paired the two runs' edges by their count after 40 ns, so it compared 51.07 ns with
66.72 ns. The edges of the same divider period were 0.37 ns apart.

Fix: benches/loop.py pairs the second run's edge nearest in time to the first run's first edge
after the wait (paired_edges, with tests in tests/test_loop_bench.py), and still stops where the
pair is more than 2 ns apart. The cycle run's own count rows judge every divider period of the
cycle run itself, so an extra edge there is still caught.

Result of the mend: `signoff sim signoff/pll.toml loop --corner fast --out build/loop-fast-fix`
(2026-12-23, commit 11a2de2) gets past the free runs and meets lock_every_corner (22.7 ps),
lock_cycles_count (0), lock_frequency, lock_flag, model_agreement (4.29 %) and power at fast, but
misses lock_cycles_correction. The cycle run starts with the divider 86 ps ahead of the reference,
where the bench aims at about 150 ps the other way, and its first kick (+42 mV) has the sign that
this start calls for. The extra edge leaves the two free runs one oscillator period apart (edges
0.37 ns apart against about 0.04 ns from their frequencies alone), so the start edge interpolated
between them is off by about 240 ps. The next step is to take the start edge from the free run
without the extra edge, or to count both runs' edges from the end of the held start, and to check
why the divider gives that edge at all from a held operating point. Until then the row stands on the
pending list.
