# 162 rw250 counted every read of 0 as unread

- Seen: rw250, tt: errors = 3, reads = 4, unread = 3: the reads of a1, b0 and a1b were written
  to reads.txt as "nan".
- Cause: the bench marked an unmeasured Q with the sentinel -1 and tested `qv < 0`; a latched 0
  sits a fraction of a mV below ground (-0.13 mV, -1.7 mV), so real reads of 0 were taken for
  failed measures.
- Fix: sentinel -9 V, tested as `qv lt -5` (in .control `<` is a redirect); a failed measure
  keeps the sentinel (a failed meas keeps its old value) and is still written "nan".
- Run: rw250 tt, reads = 7, unread = 0, errors = 0.
