# 003 The evaluation transfer was a quarter done when the latch fired

Seen: benches/offset.sp at tt with input devices 3/0.5 and 6/0.3 um: each source had recovered only
a quarter of its plate step when phil rose; the Di difference for a 20 mV input was 3 to 6 mV.

Cause: after the plate step the overdrive is only alpha*Vb (about 0.1 V), so a long device charges
its ~100 fF source slowly; the latch fired on a difference that had barely started.

Fix: input devices 8/0.15 (four to five times the W/L), the latch fired twelve chain stages after the
plates ground (phil from d15). The first-stage gain at the latch is still about 1.5, not the 4 the
budget wants: listed in signoff/pending.
