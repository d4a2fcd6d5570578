# 301 The bitlines were still split when storage started

- Seen: benches/prevdata.sp, tt, first version of the bench on the reworked sa_core: BLM - BLMB at
  storage start (st rising) 33.7 mV after a read and 695 mV after a write (budget 3 mV).
- Cause: storage starts about 0.46 ns after PCHB falls at tt; pch (precharge w=2, equalizer w=1)
  was sized to restore the line in 0.35 ns without a bound on the split, nothing equalized the
  mux side (BLM/BLMB) directly, and a written line started its restore only at PCHB falling.
- Fix: pch precharge w=4 and equalizer w=3; a third pch on BLM/BLMB in the column top; PCHG also
  low from CLK falling in a write cycle (PCHG = NOR(PCHBN, CALEQ, WE AND NOT CLK)), its NOR3
  sized for the three pch.
- Run: one round of prevdata at tt (scratch): 0.026 mV after a read, 0.15 mV after a write.
