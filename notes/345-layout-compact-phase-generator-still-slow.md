# 345 The compact phase generator still runs about 1.4 times slower than the schematic

- Seen: scratch deck of sa_core alone at tt (CLK at 250 MHz, 70 ps edges through 200 ohm), each
  tap's VDD/2 crossing after CLK falls: d13, d19, d24 at +0.57, +0.94, +1.98 ns on
  cells/sa_core.spice, +0.80, +1.38, +2.69 ns on build/extracted/sa_core.spice (`signoff extract
  signoff/sa_core.toml sa_core`), after the phase generator became two rows of compact cells.
- Cause: the wiring alone. With every wiring capacitor removed from the extracted netlist the
  chain is at +0.57, +0.94, +2.03 ns (the drawn junctions are the schematic's). A plain link
  carries 0.70 to 0.77 fF (was 2.1), about a fifth of a stage's load, so each plain stage is
  about 20 % slower; the slow stages' links 0.84 to 0.86 fF; a tap 3.1 to 6.7 fF and c 11.9 fF.
  A tap's wire is long by the logic itself (d3 to phig at d18, d2 to dsb at d13, c to phib at
  d19: 15 to 30 um at about 0.1 fF/um), and the decoder row is full, so the gates of d13 sit up to
  10 um from it. Scaled to 3 fF a tap and 0.7 fF a link, the same deck gives +0.71, +1.19,
  +2.47 ns: still 23 to 27 % late.
- Changed on the way: narrow second-metal tracks, a gate's outputs joined in the cell with one
  pin, folded inverters on one poly bar, the longest nets in third metal over the chain row's
  rails, each linked stage contacted over its own rail contact at the rules' least contact
  distance: d13 from +0.86 to +0.80 ns, c from 14.4 to 11.9 fF.
- Open: the chain must be timed against these loads (the schematic given estimated wire loads
  from the extracted table, or fewer or larger stages); see signoff/pending (drawn_core).
