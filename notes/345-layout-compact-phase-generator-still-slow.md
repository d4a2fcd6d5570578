# 345 The compact phase generator still runs about 1.45 times slower than the schematic

- Seen: scratch deck of sa_core alone at tt (CLK at 250 MHz, 70 ps edges through 200 ohm), each
  tap's VDD/2 crossing after CLK falls: d13, d19, d24 at +0.57, +0.94, +1.98 ns on
  cells/sa_core.spice, +0.84, +1.43, +2.80 ns on build/extracted/sa_core.spice (`signoff extract
  signoff/sa_core.toml sa_core`), after the phase generator became two rows of compact cells.
- Cause: the wiring. With every wiring capacitor removed from the extracted netlist the chain is
  at +0.59, +0.96, +2.11 ns (the drawn junctions cost 3 to 6 %). A plain link now carries 0.58 to
  0.80 fF (was 2.1), about a fifth of a stage's load, so each plain stage is about 20 % slower;
  a tap carries 3.0 to 7.1 fF and c 13.0 fF, of which the track is the smaller part: a wide
  decoder gate's poly runs beside its drain contacts (d18 to phig 2.5 fF, d18 to phil 2.1 fF,
  switching the other way) and c must reach phib, 25 um along the row.
- Changed: narrow second-metal tracks (0.14 um, 0.32 apart) in that channel took c from 14.4 to
  13.0 fF and d13 from +0.86 to +0.84 ns; a wider track pitch (0.6 um) gained nothing more.
- Open: the chain needs timing against these loads (the schematic given estimated wire loads
  from this table, or stages and decoder inputs sized for them); see signoff/pending.
