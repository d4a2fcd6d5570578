# 241 A small input left the latch half-resolved and the SR latch kept the previous decision

- Seen: a scratch run of sa_core alone (inputs +30, 0, -30, 0, +3 mV in turn, vbmid 0.09 V) on
  the reworked cell: the two zero-input cycles, with the same +2.4 mV on Di at latch fire, gave
  Q = 1 after the +30 mV read and Q = 0 after the -30 mV one (tt and ss_cold alike); the offset
  bench's two searches (after a 1, after a 0) differed by 4.5 mV at tt.
- Cause: Di keeps falling after the latch fires (to about 0.8 V at ss_cold), so the latch's input
  devices, through which its inner nodes reach ground, nearly turn off; op and on stalled near
  0.8 and 1.3 V until the Di precharge returned, and the SR latch, driven by neither buffer
  fully, held its old state.
- Fix: phl2, phil delayed by two minimum inverters, grounds ap and an through a matched pair of
  w=1 NMOS, so the cross-coupled pair completes any decision it has started.
- Run: the same scratch sequence: no memory at tt, ss_cold, ff_hot, fs_cold, sf_hot; reads of
  +-1 mV decide right at tt and ff_hot.
