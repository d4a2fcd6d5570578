# 008 The latch was reset before a small input had resolved

- Seen: calres at tt over 20 mismatch samples (CI's sign-off run): worst residual 23.3 mV, and
  many samples decided a +-2.5 mV alternating input the same way every time (n_alt_wrong 3 of 6)
  although their search had ended within 0.1 mV of the trip point. One sample (seed 6), rerun
  alone with its internal nodes saved: with the SR latch holding 0, a Di difference of -2.6 mV at
  the latch's fire gave Q = 0; holding 1, -2.1 mV gave Q = 1.
- Cause: the second stage had only d15..d18 (about 0.33 ns at tt) to resolve. With a few mV on
  Di, op and on were both still near 1 V and only 10 to 20 mV apart when phil fell and reset
  them; the buffered outputs gave runt pulses, and the NOR SR latch, which needs a full set or
  reset pulse, kept its old state. Regeneration, not the SR latch's load: two more inverter
  stages between the latch and the SR latch, or a stronger cross-coupled pair, changed nothing.
- Fix: phil held to d24 (about 0.75 ns at tt, still ending before storage starts at d25).
- Run: calres tt, 20 samples, in a side copy before the change went in: worst residual 4.06 mV
  (from 23.3), every residual of one sign (0.44 to 4.06 mV: the search ends at the largest code
  whose decision is 0, so up to one whole step of about 1.9 mV stays, see signoff/pending);
  offset sigma at tt, vicm = VDD, 10.9 mV (from 11.5); access 2.116 ns and rw250 0 errors at tt,
  unchanged.
