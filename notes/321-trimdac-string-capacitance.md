# 321 The string's own capacitance held the plate's time constant at 0.145 ns

- Seen: scratch AC probe at sa_core's plate (source held, the first sa_core, tt), the two-switch
  tap path with three res_high_po a segment and w=4 switches: 989 ohm and tau 0.145 ns at code 16,
  but 0.064 ns at code 0 for only a quarter less resistance.
- Cause: the string is a distributed RC line: each tap carries about 15 fF (the resistors' 1.6 fF
  each to the substrate, three switch junctions, its wire) behind the 270 ohm mid-string Thevenin.
- Fix: four resistors a segment (200 ohm mid-string): 922 ohm, 0.123 ns; switches w=6: 776 ohm
  at the same tau (wider adds as much junction as it saves resistance). dacsettle at tt on the
  reworked sa_core: tau 0.123 ns, 0.135 of its 0.91 ns storage window.
