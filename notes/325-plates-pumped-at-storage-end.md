# 325 Plates still pumped when storage ends (open)

- Seen: dacsettle (sa_core "chain of 24 stages", final trimdac, nominal): each plate against its
  static tap at st falling, worst case 20.3 mV tt, 11.2 ss_cold, 27.5 ff_hot, 28.7 sf_hot, always
  at mid-scale (limit 10); tau/window is met (0.10 to 0.13).
- Cause: each source still rises when storage ends, so each plate carries its pumped current
  (15 uA at tt, 8 uA ss_cold, 21 uA ff_hot and sf_hot, from the end codes' errors, where the
  two taps share no string) and sits I x R above its tap:
  750 to 830 ohm of path (about 270 ohm of it sa_core's w=3 plate switch), plus the string's
  shared Thevenin when both taps sit mid-string (both currents flow through it).
- Next: a source that has nearly stopped when storage ends (under about 10 uA at every corner)
  meets the row with this DAC; a wider plate switch in sa_core takes up to a third off. In
  trimdac, lower string resistance costs range (the references' 20 ohm take a larger share) and
  wider switches add as much junction as they save.
