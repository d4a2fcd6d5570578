# 344 The extracted phase chain runs at about half the schematic's speed

- Seen: a scratch deck of sa_core alone at tt (CLK at 250 MHz, 70 ps edges through 200 ohm),
  the schematic against `build/extracted/sa_core.spice` (schematic with phl2 and the halved source
  reset): d5, d10, d20 cross VDD/2 at +0.27, +0.43, +0.95 ns after CLK falls on the schematic and
  +0.55, +0.85, +1.98 ns on the extracted core; st never rises within the cycle, and the access
  bench on the extracted core (a scratch configuration with sa_core's layout key) found no tqr.
  After the fix below: access 3.21 ns at tt on the extracted core (CLK fall to Q 2.12 ns) against
  2.07 ns (0.98 ns) on the schematic, same bench and configuration, limit 2.5 ns.
- Cause: wiring, not devices: with every wiring capacitor removed from the extracted netlist the
  chain is back to +0.27, +0.44, +0.97 ns. Each link carries about 2.5 fF (d5: 1.0 fF to d6 and
  0.5 fF to d4, both switching the other way, so doubled, and 0.7 fF to the rails), against
  a stage load of a few fF: an inverter's gate stub and drain stub run side by side through the
  head zones and the channel, about 4 um at 0.2 um spacing.
- Fix, in part: the phase generator's gates are now one poly across the channel (no gate stubs
  beside the drain stubs): d5 to d6 0.57 fF (from 1.0), d5, d10, d20 at +0.51, +0.78, +1.80 ns,
  still about 1.9 times the schematic. Wiring now on the chain: about 2.1 fF on a plain link,
  7 to 12 fF on each tap that feeds a decoder (c, d2, d3, d11, d13, d14, d16, d17, d18, d21: their
  tracks and spines to the decoder rows), 129 fF on c..d26 in all. The rest needs the chain
  timed against the extracted loads (stage sizes, buffered taps or stage count), or compact gate
  cells with the links in local interconnect; see signoff/pending (drawn_core).
