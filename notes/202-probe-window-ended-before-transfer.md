# 202 The 20 mV probe read inverted at ss_cold: its input window ended too early

- Seen: benches/longstop.sp, ss_cold, drift run, fresh storage: both probes read the wrong way
  (+20 mV gave Q = 0, -20 mV gave Q = 1), so no tolerance search could run.
- Cause: the probe's input step was fixed to CLK (from CLK rise + 150 ps to CLK fall + 0.8 ns, as
  in offset.sp). At ss_cold the phase chain is about 1.4 times slower: the transfer runs from about
  0.5 ns after CLK falls, and the input returned to the supply during it, pushing the low side's
  device on harder than the high side's.
- Fix: each probe's input is low while its own PCHB is high, as the column's bitlines are (released
  at PCHB rise, precharged at PCHB fall); Q is read 2.6 ns after CLK falls, just before the next
  rise, to leave the slow corner its time.
- Run: longstop ss_cold: probe reads 1.620 V and 0.05 mV in the drift run, and the tolerance search
  runs (no failure within the 20 us stop); the same deck with the CLK-fixed window put back still
  reads both probes the wrong way.
