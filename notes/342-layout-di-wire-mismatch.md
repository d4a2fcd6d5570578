# 342 Di+ and Di- carried unequal wiring

- Seen: extracted wiring capacitance of the first drawn core (signoff extract, sum of the Cw
  terms on each net): dip 16.3 fF, din 14.3 fF (2.0 fF, 13 %); sp 25.5 against sn 24.6 fF.
- Cause: in the input pair's A B B A the fingers had their drains at the island ends, so side P
  had four end contacts against side N's two ends and one shared contact, and dip's second-metal
  track spanned the whole group while din's spanned the middle; mirrored nets landed on tracks
  of different neighbours.
- Fix: sources at the island ends (each drain then has two shared contacts), each mirrored pair
  of nets gets tracks of equal span, the mirror image on the same track where it fits or on the
  next one, and the MIM pins mirrored about the axis.
- Run: same extract on the schematic with phl2: dip 14.1 / din 13.8 fF (0.3 fF), sp 24.1 / sn
  22.9 fF (1.1 fF), pp 19.4 / pn 18.8 fF.
