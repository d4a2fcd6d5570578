# 242 First-stage gain: attempts on the way to G1 >= 4 (row first_stage_gain)

Each from a scratch run of sa_core alone at tt, nominal, +-20 mV and +-5 mV reads, with G1 =
change of Di- - Di+ at latch fire over the input; vicm = VDD.
1. First cut (drain switch, drain shorted to the source in access, C_Di 3x3 MIM): G1 1.4 with a
   Di drop of 0.48 V (CI run of the first cut). The drain's charge met Di at each evaluation.
2. Source switch in place of the drain switch, no C_Di MIM (C_src/C_Di about 12), vbmid 0.15 V,
   latch at d7: G1 1.6 at a Di drop of 0.33 V, rising to only 1.9 before Di met its source: the
   differential moved the sources by a fifth of the input, not 1/n, because Di reached its floor
   first (channel lengths 0.15 to 1 um changed it little).
3. The same with vbmid 0.09 V, a transmission gate of lvt NMOS w=4 and PMOS w=4 (a regular NMOS
   left storage unfinished) and the latch at d11: G1 3.4 tt, 2.8 ff_hot, 2.5 ss_cold (Di drop
   0.41 V tt, 0.56 V ff_hot). This is the cell as committed; G1 >= 4 is not reached: listed.
4. On that cell, charge-injection dummies on the plates (half-size, gated by phib inverted) and
   vbmid 0.06 V: G1 3.15 tt, 2.27 ss_cold, 3.26 sf_hot at the same latch tap, Di drop 0.35 V at
   tt: G1 per volt of Di drop stays near 9/V at tt and ss_cold, so G1 >= 4 needs a drop of about
   0.45 V at every corner, which a fixed tap cannot give (drop 0.12 V fs_cold, 0.63 V sf_hot). A
   latch fired by Di's own drop through a skewed inverter trips at 0.5 to 0.78 V of drop (DC
   sweep, tt, ff_hot, fs_cold, sf_hot; none at ss_cold), too late and too spread. Not adopted.
   Open: G1 >= 4 at every corner (signoff/pending, first_stage_gain).
