# 222 calcol's single search ended pinned at its first decision

- Seen: calcol, ff_hot, first version of the bench (one successive-approximation search, as in
  calres), with sa_core's latch still reset at d18: vres_mv = 1.25, vd ending at +0.03 mV after
  the decisions 0, 1, 1, 1, 1, 1, 1, 1, 1. The read at vd = 0 (after the calibration's Q = 0) said
  0 and every later one said 1, so the search ran down onto its first point and printed the
  leakage's own differential there (1.36 mV at fire).
- Cause: sa_core's decision followed the previous one (notes/008): Di+ - Di- at fire was +1.0 mV
  at +1.36 mV input after a 0 and -1.2 mV at +1.24 mV after a run of 1s. One search meets the trip
  point only from the side its path comes from.
- Fix: two searches, each decision read preceded by a preset read at -8 mV (must decide 0) or
  +8 mV (must decide 1); vres_mv is the larger |trip point|; no figure if a preset decides wrong.
- Run: calcol ff_hot, same cells: +3.07 mV after a 0, -0.78 mV after a 1 (the miss in notes/223).
