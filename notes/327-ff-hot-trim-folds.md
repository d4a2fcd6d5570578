# 327 The trim transfer folds back at ff_hot (sa_core; open)

- Seen: trim at ff_hot (sa_core of "chain of 24 stages", nominal): held codes' trip points
  -9.1 (code 0), -10.2 (1), -4.7 (15), +4.2 (16), +10.2 (30), +9.0 mV (31): each step of one code
  moves the trip the usual way by about 0.5 mV, but from 15 to 16 it jumps 9 mV the other way;
  one search found no trip point in its bracket. At tt and ss_cold the transfer is monotonic.
- Scratch check at ff_hot with trimdac replaced by two sources through 480 ohm at the taps of
  codes 15 and 16 (+-0.95 mV apart), one previous-decision sign: trip points -20.2 and +20.9 mV.
  So the jump is the amplifier's: near equal plates its decision follows the plates' sign and a
  20 mV input is needed to override it; trimdac's taps are as at tt (dacsettle, differential
  0.003 mV at codes 15/16).
- Bench: trim now refuses every figure when the held trip points are not monotonic in the code.
