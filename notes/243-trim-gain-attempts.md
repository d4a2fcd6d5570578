# 243 Trim gain g below its window on the reworked amplifier (row trim_gain_window)

- Seen: trim at tt on the reworked sa_core (source switches, five Cc units and one Cs unit a
  side): g 0.71, range 21.6 mV (window 0.92..1.0, floor 28.5 mV). The first cut had 0.963.
- Cause: the device's own source node s1p (about 10 fF with the switch's junctions) now joins
  the source capacitors during the evaluation, so alpha = Cc/(Cc + Cs + Cpar) falls from about
  0.8 to 0.68.
- Attempts (scratch runs of sa_core alone; g from the Di shift per mV of VBP - VBN over the Di
  shift per mV of input, +-10 mV, vbmid 0.09 V): 1. Cs removed, five Cc units: g 0.83 tt,
  0.74 ff_hot, 0.77 sf_hot. 2. Cs removed, six units: 0.90 tt, 0.79 ff_hot, 0.89 sf_hot, but Di
  reaches its source at sf_hot (room 47 mV at latch fire). 3. Seven or eight units: 0.97 and
  0.99 at tt, and at sf_hot G1 falls to 0.8 and 0.3 (Di on its floor). The larger source charge
  moves Di further before the fixed latch tap at the fast hot corners. Not adopted: the cell
  keeps five units and Cs; the row stays open in signoff/pending.
