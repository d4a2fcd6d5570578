# 005 Di fell onto the sources and the latch lost its input

Seen: benches/offset.sp at tt with C_Di 1.5 x 1.5 um: Di fell from 1.8 V to about 0.78 V during the
evaluation and no decision was taken (Q held).

Cause: with the drain shorted to the source during access, closing the drain switch first shares
Di's charge with the drain (about 0.3 V), and the transfer adds its own drop; with a small C_Di the
total exceeded the distance to the stored source (the floor of the first design review finding).

Fix: C_Di back to 3 x 3 um; the common drop at the latch is now about 0.48 V at tt, still above the
0.45 V budget: listed in signoff/pending with the first-stage gain.
