# Filter node collapses at the start of the pump run

With `tran ... uic` the pump output fell from 0.6 V to 23 mV in 200 ns at tt. Every bias node of cp
started at 0 V, so the pump ran unbalanced until its mirrors charged. The bench now keeps `.ic` on
the filter nodes and lets the operating point solve the rest, and out stays at 0.59 V.
