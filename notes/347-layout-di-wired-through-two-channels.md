# 347 Di ran through two channels and a spine: 16 fF of wiring on each side

- Seen: `signoff extract signoff/sa_core.toml sa_core` on the core of 711bbab, summed by
  `layout/coupling_table.py`: dip / din carried 16.02 / 16.20 fF of wiring, two to three times
  what the schematic's G1 was sized for (dip to phib 1.21 / 1.15 fF, to INP 2.18, to s1p 1.78,
  to dpb 0.63 / 0.63, to op 0.78 against din to on 0.23). The net's capacitance at the
  precharged state (AC at 100 MHz into Di with dpb held off, differential, one side): 23.8 /
  24.0 fF extracted against 7.9 fF on the schematic.
- Cause: the input pair's drains, the latch input gates and the Di precharge sat in three
  rows facing two channels. Each Di net took a track in the first stage's channel (10 um), a
  third-metal spine over the plate switches' phib stubs (10 um), a track in the latch channel
  (15 um), and stubs from the precharge at the PMOS row's ends across its 18 tracks (8 um each);
  the input drains' stubs ran between the INP gate stubs.
- Fix (layout/sa_core_layout.py): the input pair's row and the latch's NMOS row are now back
  to back on one VSS rail (the resets and plate switches moved to the row beside the MIM
  block). Di leaves the input drains' pads in second metal over their own contacts, crosses
  the shared rail (a 1.02 um jog along it for Di+, a stub of the same length toward the axis
  for Di-) and lands on the latch input gates over their own poly; no Di pin enters the first
  stage's channel. The Di precharge is split in one finger a side of each device and drawn in
  the PMOS row's centre with each drain right over the latch gate of its net, so Di crosses the
  latch channel on straight stubs, no track: [VDD dpb Di+] [Di- dpb VDD] | mirror. Each Di net
  crosses the axis once in third metal 1.2 um from the shared rail (Di+ over the latch row,
  Di- over the input row, equal lengths). No spine within 2 um of the Di columns (every phase
  line on a mirrored pair of spines from x = +-6.3 um, ordered by its pins' distance from the
  axis). In the latch channel: VSS walls on the axis and at +-4.08 um (pad to pad, tied to each
  shield they cross), the tail's stubs between the Di stubs drawn on to the precharge's pads,
  ap / an stubs beside the Di stubs to one length, the tail and the precharge gate on the top
  tracks. In the first stage's channel the input pair's gates and sources sit on the top tracks
  (nested INP s1p s1n INN) and tracks left with a net and its image apart are rejoined. PMOS row:
  precharge, source switches, resets, then the cross-coupled PMOS right over the NMOS pair.
- After (same extract, coupling_table.py): dip / din 6.99 / 6.95 fF (+0.6 %), of it dip to din
  0.67 fF; to phase lines phir 0.049 / 0.037, dpb 0.294 / 0.294, phl2 0.048 / 0.046, phil 0.042 /
  0.039, dsb 0.041 / 0.039, ds 0.007 / 0.000, phib and phig under 0.005 fF; the worst coupling
  left is s1p / s1n 0.558 / 0.611 fF (0.053, non-phase). Capacitance at the precharged state
  15.4 / 15.4 fF (the schematic 7.9). `signoff run signoff/sa_core.toml`: SIGNOFF PASS, area
  2017 um2 (35.2 x 57.2 um; was 2114), fault input_finger_side still refused by LVS.
- Offset (scratch copy of signoff/sabreadpath.toml with sa_core's layout, `signoff sim ...
  offset --corner tt --samples 0`, vicm 1.3 V unless said): the whole extracted core still has
  no trip point within +-48 mV (Q 1 at every read; A 0.845 -> 0.804, G1 0.18 -> 0.35; at vdd A
  0.933 -> 0.897, G1 0.82 -> 0.99), nor with the phase generator's own wiring removed (A
  0.990 -> 0.976). With only the wiring on dip / din kept: before, no trip point (Q 1 at -39.4
  mV, 0 at -47.4; G1 0.81); after, -0.98 mV, G1 1.37, A 1.000 (vdd: -30.5 mV, G1 1.11 -> -0.82
  mV, G1 1.70). No wiring at all: -0.74 mV, G1 2.55; schematic -0.27 mV, G1 2.89. Di plus the
  first stage's other nets: -0.66 mV, G1 1.15. The wiring of the latch's own nets (ap, an, op,
  on, tl, outputs) alone moves the trip point past -48 mV, on the core before this change as
  well: that, not Di and not the first stage, is what the extracted core still lacks at tt
  besides the chain's timing (344, 345).
- Cost elsewhere: the phase lines whose decoder pins sit near the axis now run out to their
  spines: dsb 16.1 -> 26.3 fF, phil 19.8 -> 27.5, phig 20.4 -> 24.1 (dpb 18.7 -> 15.7, ds 25.9 ->
  23.3); A fell by up to 0.04 in the extracted runs above. s1p / s1n 11.5 / 11.7 -> 13.6 /
  13.0 fF with s1p to ds 0.96 against s1n 0.88 (0.08, outside 0.05 fF or 5 %; 0.32 / 0.37
  before). op / on totals now equal (18.17 / 18.21, were 20.24 / 20.66) but phl2 0.25 / 0.10 and
  phil 0.59 / 0.47 fF. Open: the phase spines' order by their decoder pins too, and s1p's
  spine farther from ds's.
- Run: ten layout and extraction rounds; the offset variants were the bench's run.sp and
  cells.spice with capacitor lines dropped in build/, one ngspice each; not committed.
