# 161 rw250 stopped at 128 ns: time step too small on the clock gate

- Seen: rw250, tt, first cut: "Timestep too small; time = 1.28e-07 ... trouble with node
  bclk#branch"; no read ran, errors = 7 (all unread), cal_code not printed.
- Cause: the bench gated the first clock train off before the 1 us stop with a behavioural
  source `v(c1)*(time < t)`; the comparison on `time` is a step the time-step control cannot
  resolve once the gated train rises again under it.
- Fix: the gate is a PWL source cg (1 -> 0 in 0.1 ns while the clock is low) and the clock is
  `v(c1)*v(cg) + v(c2)`: continuous, no `time` term.
- Run: rw250 tt, the transient reaches 1142.8 ns; errors = 0, cal_code = 16.
