# 345 The compact phase generator still runs about 1.45 times slower than the schematic

- Seen: scratch deck of sa_core alone at tt (CLK at 250 MHz, 70 ps edges through 200 ohm), each
  tap's VDD/2 crossing after CLK falls: d13, d19, d24 at +0.57, +0.94, +1.98 ns on
  cells/sa_core.spice, +0.83, +1.40, +2.77 ns on build/extracted/sa_core.spice (`signoff extract
  signoff/sa_core.toml sa_core`), after the phase generator became two rows of compact cells.
- Cause: the wiring. With every wiring capacitor removed from the extracted netlist the chain is
  at +0.59, +0.96, +2.11 ns (the drawn junctions cost 3 to 6 %). A plain link carries 0.62 to
  0.72 fF (was 2.1), about a fifth of a stage's load, so each plain stage is about 20 % slower;
  the slow stages' links 0.82 fF; a tap 3.0 to 7.5 fF and c 12.4 fF. A tap's wire is long by the
  logic itself (d3 to phig at d18, d2 to dsb at d13, c to phib at d19: 15 to 30 um at about
  0.1 fF/um) and each decoder input sits beside its gate's output. Scaled to 3 fF a tap and
  0.7 fF a link, the same deck gives +0.72, +1.21, +2.54 ns: still 26 to 29 % late.
- Changed: narrow second-metal tracks (0.14 um), a gate's outputs joined in the cell with one
  pin, folded inverters on one poly bar, the longest nets in third metal over the chain row's
  rails: c 14.4 to 12.4 fF, d18 7.3 to 6.2 fF, d13 +0.86 to +0.83 ns.
- Open: the chain must be timed against these loads (the schematic given estimated wire loads
  from the extracted table, or fewer or larger stages); see signoff/pending (drawn_core).
