# Logic rules

The logic (sequencer, band search, lock detection and registers) is not built yet. These rules
bind it when it is, and the frequency counter (fcount) with it. Each comes from a case in the
design review table and is listed on the pending list until a test covers it.

## Band search

- The search drives S = 0 to scounter for its whole length, so that the prescaler divides by
  exactly 4 while fcount counts. The programmed P and S are applied together, while the loop is
  still open, before preset is released. The cold-start model runs at N = 31 with this mc
  sequence.
- fcount is 11 bits wide. A 2 µs window at 2.015 GHz holds 1008 prescaler pulses, so a 6-bit count
  would wrap about 15 times and a wrap-aware difference would only serve within ±32 counts. The
  slow upper bits use static flip-flops. The model uses the same width, and the divider bench
  counts with it.
- The band margin rule is e ≤ (R - s)/2 - 2 MHz - d, where d is the oscillator's fixed-band drift
  between -40 and 125 °C measured by the oscillator bench. A band chosen at either temperature
  end must lock inside the control window at the other.

## Lock detection

- Lock needs both 64 reference cycles of equal ref and div counts and a reference-to-divider phase
  error below a stated limit over 64 consecutive cycles. Equal counts alone pass a loop that is
  up to 1/64 off in frequency.
- lock_time ends only when the flag is set and the model's phase has settled.
- The div count crosses into the ref domain as a Gray code captured on the falling edge of ref,
  half a cycle from its transition, before the two-flop synchroniser. In lock the two rising
  edges are aligned within tens of picoseconds, so a capture on the rising edge would dither
  between two counts and raise a false loss of lock. A logic test sweeps the div edge slowly
  through the ref edge.
