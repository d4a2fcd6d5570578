# 351 A narrower latch row doubled the MIM block's rows

- Seen: the first draw of the mirrored latch (note 350): `sa_core layout: 33.87 x 70.42 um, 5
  channels` (was 35.23 x 57.24 um, 4 channels); the MIM block in four rows instead of two.
- Cause: the MIM block takes as few rows as keep it, its keep-out and three spines a side within
  the core, and the core's width was taken from the analog rows alone. The latch rows (the
  widest, 16.5 um a side) shrank to 12.7 um, below the two-row block's 17.3 um; the phase
  generator's rows (15.8 um a side) were not counted, though the core is as wide as they are.
- Fix: the MIM rows are chosen after the phase generator is placed, against the widest of the
  analog and the phase generator's rows (layout/sa_core_layout.py, `wide`).
- Run: the same draw: 33.87 x 58.62 um, 4 channels, two MIM rows as before.
