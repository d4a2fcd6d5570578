# 203 The column stores part of the previous read into the sources

- Seen: benches/longstop.sp (drift run) and a side copy with the bitlines saved, tt: sp - sn is
  +6.3 mV at the end of storage after a read of 1 and -5.6 mV after a read of 0 (0.05 mV after a
  cycle with no wordline), and +11.8 / -12.1 mV once the drains are shorted onto the sources, the
  value the next evaluation sees; after a read of 0, -9.8 mV at ff_hot and -13.3 mV at ss_cold.
  The probes (sa_core alone, 20 mV inputs) store within 0.4 mV.
- Cause: storage starts 0.55 ns after PCHB falls, while the bitline that was read low is still
  10 mV below the other (1.4 mV 0.2 ns later, 0.2 mV at the end of storage). The source charges
  through its device ever more slowly toward its threshold and keeps part of that early deficit;
  the drain's dump at the end of storage about doubles it. The next read is biased by that much
  toward the opposite of the previous one. Not yet shown: how the dump doubles it.
- Fix: none here (sa_core, pch and the timing are not this bench's to change). Open: a later
  storage start, or a faster precharge and equalizer, should remove it; the calibration does not
  see it (every wordline low).
- Run: longstop tt, ff_hot, ss_cold (column sources at ta in the drift run's log).
