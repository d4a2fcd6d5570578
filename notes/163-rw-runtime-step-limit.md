# 163 rw250 run time: the step limit

- Seen: rw250, tt, with `tran 20p ...`: 8687 time points and 2.5 min for the first 128 ns.
- Cause: ngspice caps the step at the print step when no maximum is given, so every part of the
  run, the 1 us clock stop too, went at 20 ps.
- Fix: `tran 50p 1142.8n 0 2n`: the truncation error and the sources' breakpoints set the steps
  through the cycles; the stop goes in steps of up to 2 ns.
- Run: rw250 tt, 15286 points, 87 s with the machine otherwise quiet (3.6 min of CPU under a
  load of 10). About 10 ps a step through the active cycles; a step costs ~2.5x the access
  bench's (the FSM's co-simulation is in every step), so the 24 calibration cycles dominate.
