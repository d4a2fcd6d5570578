# 006 The offset search moved by the wrong steps

Seen: benches/offset.sp: the first step of the search was 8 mV instead of 32 mV and the window's
area was a third of its nominal value.

Cause: the pulse and B-source arguments were written as brace expressions of parameters with
engineering suffixes; the values ngspice used did not match the intended times.

Fix: plain numbers in the stimulus (times in seconds), checked by integrating the window (0.9 ns)
and reading the step at each window in a debug run.
