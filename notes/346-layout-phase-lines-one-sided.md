# 346 The phase lines coupled to one side of the amplifier

- Seen: `signoff extract signoff/sa_core.toml sa_core` on the core of 7ffbabe, summed by
  `layout/coupling_table.py`: dip to ds 1.51 fF against din to ds 0.06 fF, din to dsb 1.00
  against 0.12, phib 0.68 / 1.48 fF, s1p / s1n to ds 0.53 / 1.40 fF, ap to op 2.26 against an to
  on 0.58 fF, QB to dpb 1.98 against 0.00. The extracted core (a scratch copy of
  signoff/sabreadpath.toml with sa_core's layout, `signoff sim ... offset --corner tt --samples
  0`) decided 0 at every read up to +48 mV: no trip point in the bench's +-40 mV.
- Cause: each phase line rose on one third-metal spine, at +k or -k, so it ran beside one side's
  spines, tracks and stubs only; the channels' tracks were packed without regard to which
  neighbour a net's mirror image had. Also the input pair's middle B island had one shared source
  contact where each A island had two end contacts (s1p 7.52 um2 of junction, s1n 6.94), and the
  latch's input pair in one strip left ap at the ends and an in the middle (2.08 / 1.93 um2).
- Fix: each phase line that serves a mirrored net's channel rises on two spines at +-k; a net of
  neither side spans alike about the axis; VSS shield tracks stand between runs of tracks whose
  mirror images differ, and at a channel's edge beside a run T .. T'; the input pair's B in two
  islands like A; the latch input pair in two mirrored islands [dA gA s gB dB] [dB gB s gA dA].
  Drawn junctions are now equal on every pair (s1p / s1n 7.52 / 7.52 um2, ap / an 2.08 / 2.08).
- After: phase lines to the first stage within 0.06 fF a side (dip / din to ds 0.11 / 0.10, phib
  1.21 / 1.16, dpb 0.63 / 0.63; s1p / s1n to ds 0.32 / 0.36, dsb 0.57 / 0.57); Q / QB totals 11.84
  / 11.87 fF. Still outside 0.05 fF or 5 %: INP to pp and pn 0.79 fF against INN 0.04 (A's
  gates sit outside B's, beside the plates' stubs), dip to op 0.78 against din to on 0.23, sp to
  on 0.64 against sn to op 0.06, ap / an to VSS 4.45 / 4.00, op / on to dpb 2.20 / 2.48 fF.
  `signoff run signoff/sa_core.toml`: SIGNOFF PASS, area 2114 um2 (was 1814: 14 shield tracks,
  6.5 um of height; the split islands, 1.4 um of width).
- The offset is not this: the extracted core still has no trip point in +-40 mV (Q 1 at every
  read, G1 0.18, A 0.84 at vicm 1.3). With its wiring capacitors made exactly symmetric (each
  pair's value the mean of it and its image) the same deck still has none (G1 0.18, A 0.84);
  with all wiring capacitors removed it trips at -0.70 mV (G1 2.55, A 1.00; -4.41 mV on the
  7ffbabe core, whose junctions differed; schematic -0.27 mV, G1 2.89). What fails is the wiring
  load as such: the sources still follow the input when the read starts (A 0.84) and G1 is a
  fifteenth of the schematic's, so any residual imbalance is multiplied at the input. With the
  symmetric capacitors and none on the phase generator's own nets, A is back to 0.998 (the slow
  chain leaves storage open into the read) but G1 is 0.88 and there is still no trip point; with
  none on dip / din, G1 0.46. Open: the chain's timing (344, 345, signoff/pending drawn_core), and
  a Di load near the schematic's (16 fF of wiring on dip now, 12.8 before the shields).
- Run: these deck variants were the bench's own run.sp and cells.spice (tt, vicm 1.3) with the
  capacitors edited in build/, one ngspice each; not committed.
