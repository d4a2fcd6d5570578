# 326 The half step left the end codes' two taps unequal in resistance

- Seen: dacsettle (equal first-level switches w=6): differential plate error at storage end
  0.47 mV at codes 0 and 31 at tt, 0.71 ff_hot, 0.77 sf_hot, 0.22 ss_cold (limit 0.2); 0.01 to
  0.06 mV at codes 15 and 16.
- Cause: held code k puts the plates on s(k+1) and s(32-k), not symmetric about the string's
  centre, so at code 0 one path has one segment's Thevenin more than the other (43 against
  20 ohm); times the plates' current still pumped at storage end (18 to 30 uA) that is the error.
- Fix: first-level switches tapered so that switch + Thevenin is the same at every tap
  (trimdac_gen.py: w from 2.42 at the ends to 6 at mid-string), mismatch 14-20 ohm -> 2.6-9 ohm.
  Rerun dacsettle: 0.033 mV tt, 0.110 ss_cold, 0.144 ff_hot, 0.134 sf_hot (every case).
