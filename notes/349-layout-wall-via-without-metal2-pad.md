# 349 The Di axis wall's rail via had no second-metal pad

- Seen: `signoff run signoff/sa_core.toml` on the core of note 347: DRC failed in both checkers,
  KLayout m2.4_a (via in periphery must be enclosed by met2) at (+-0.07, 22.6) and Magic met2.5
  - met2.4 (8 edges) around (0, 22.6).
- Cause: the second-metal wall on the axis was tied to the shared VSS rail by a via1 with a
  first-metal pad only; the wall itself is 0.14 um wide, less than the via's 0.15 um plus
  enclosure.
- Fix: the same pad as every other Di via (0.26 x 0.32 um in first and second metal); it clears
  Di-'s stubs along the rail by 0.14 um.
- Run: the same signoff run: SIGNOFF PASS, 2017 um2.
