# 352 On the extracted core the latch never decides: its outputs hold the start-up state

- Seen: the offset bench on the extracted core (scratch copy of signoff/sabreadpath.toml, tt,
  samples 0) gives Q 1 at every read down to -48 mV on the core of 07dd2f8 and Q 0 at every read
  up to +48 mV on the core of note 350, at vicm 1.3 V and vdd alike; with only the latch nets'
  wiring kept, the same. A scratch deck of the bench's first 17 ns (vicm 1.3 V) on both whole
  extracted cores: after 5 ns op / on never fall below 1.30 / 1.32 V (1.23 / 1.20 after note 350),
  opb / onb never rise above 0.02 V, phil peaks at 1.33 V (1.30), phl2 at 0.63 V (0.67). The
  schematic's wiring-free deck: phil 1.88 V, phl2 1.80 V, op at 0.19 V 75 ps after phl2 rises.
  The read's input never reaches the SR latch; the "offset" of notes 346 and 347 (no trip point
  within +-48 mV) was this.
- Cause: load, not imbalance. On the latch-only deck of 07dd2f8 (vicm 1.3 V, every variant one
  ngspice run on the bench's cells.spice edited in build/): every latch coupling made
  swap-symmetric (each the mean of itself and its image): still Q 1 at every read (G1 1.74). The
  same with all latch wiring scaled by 0.5: vos -0.78 mV but hysteresis 69 mV; by 0.25: -0.75 mV,
  2.5 mV. op / on and phl2 / phlb wiring removed: -0.74 mV, 0.0006 mV; either alone removed, or
  phil's, or phil's, phl2's and phlb's: no trip point (with phil and phl2 fast, op and on fall
  together to 0.7 / 0.9 V and have parted by only 0.18 V when phil ends 0.35 ns after it rose).
  phil (a NOR2 of 1.68 um series PMOS) and phl2 (two minimum inverters) cannot drive their drawn
  loads (phil 26 fF, phl2 21 fF of wiring, 6 fF between them) within phil's window, and the
  cross-coupled pair (NMOS w=2, PMOS w=1) does not regenerate 15 to 18 fF of op / on in it. On
  the core of note 350, phil's NOR and phl2's inverters twice as wide: vos -0.51 mV, hysteresis
  73 mV; three times: -0.46 mV, 40 mV (the decision completes only for large inputs).
- Open: no layout of these nets comes near what the schematic allows (op / on wiring would have to
  be about a quarter of today's with phil and phl2 free of wiring); the latch's sizes, phil's
  window and drive and phl2's drivers must be set against the drawn loads in cells/sa_core.spice
  (the phase generator's owner), then the offset measured again.
