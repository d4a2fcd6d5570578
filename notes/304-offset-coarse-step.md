# 304 A coarse time step made the latch decide wrong

- Seen: benches/offset.sp (two interleaved searches), tt, first sa_core: with `tran 200p` and
  `tran 100p` (trapezoidal) reads at -48 mV decided 1 and the searches never finished; with 100 ps
  and gear the trip after a 0 moved 0.4 mV against a 20 ps run.
- Cause: TSTEP caps the step; at 100 ps and more the error control lets the latch's regeneration
  and the phase chain's edges through too coarsely.
- Fix: 50 ps, which matches 20 ps within 0.01 mV on both trip points (Di figures taken at phil
  rising through a tenth of the supply, before the latch's own kick, so they do not follow the step).
- Run: offset tt, vicm = vdd, 50 ps against 20 ps.
