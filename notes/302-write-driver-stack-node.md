# 302 A write left the driver's stack node low and the next read saw it

- Seen: benches/prevdata.sp, tt (scratch, one round): a small read at zero input right after a
  write of either data had BLM - BLMB = -2.85 and -2.91 mV at latch fire (-0.08 mV after a read).
- Cause: the data devices sat on the bitlines with the shared WE device below them, so with
  DIN = 0 the data device on BLM stayed on through the reads and joined BLM to the stack node
  that the write had left at VSS; it drew charge from the floating line during the next read.
- Fix: the WE device is on top, one a side, so with WE low no inner node of wdrv touches a line.
- Run: the same round: -0.045 and -0.055 mV after the writes; bitline tt: write_time 0.233 ns.
