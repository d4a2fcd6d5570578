# 201 The first read after a long clock stop is decided by chance

- Seen: benches/longstop.sp, ff_hot: in a stop in precharge the frozen sources rise 140.4 (sp) and
  138.0 (sn) mV/us (differential 2.5 mV/us), 441 mV over 20 us; a 20 mV read fails once the common
  drift passes 253 mV, 2.10 us into the stop (t_stop_max_us). sf_hot: 7.3 mV/us, the 20 mV reads
  still right after 20 us. With both sources fully drifted (to ground or to the supply) the first
  read with no discarded cycle is wrong in 4 of 8 at tt, ff_hot and sf_hot, 5 at fs_cold and 2 at
  ss_cold (errors_no_dummy): Q follows the amplifier's own offset, not the data.
- Cause: the PMOS drain switch (XMDP/XMDN, w=2 l=0.15, off, Di at VDD) leaks about 15 nA at ff_hot
  onto the drain, which the lvt short and the input device pass to the ~100 fF source; the NMOS
  source reset leaks 0.15 nA the other way (device currents 250 ns into a stop of sa_core alone,
  ff_hot: 153 mV/us). Drifted up, neither input device conducts at evaluation; drifted down, both
  Di collapse onto the sources.
- Fix: a timing rule, sa_core unchanged: after a stop in precharge longer than 1 us (2.1 times
  short of the 2.10 us at ff_hot), or after power-up, one cycle with every wordline low comes before
  the first read; its evaluation is discarded, and its storage starts from the source reset (phir)
  whatever the sources held. A longer stop with no such cycle would need a drain switch that leaks
  less (longer, stacked or higher-threshold PMOS); not tried.
- Run: signoff sim signoff/sabreadpath.toml longstop --corner C --samples 0 for C = tt, ss_cold,
  ff_hot, fs_cold, sf_hot: errors_after_dummy = 0 (8 reads each) at every one.
