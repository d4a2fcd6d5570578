# 350 The latch's wiring loaded its two sides unequally

- Seen: `signoff extract signoff/sa_core.toml sa_core` on the core of 07dd2f8, summed by
  `layout/coupling_table.py`: ap / an to VSS 4.65 / 4.31 fF, to phil 0.80 / 0.89, to phl2 0.50 /
  0.55, ap to op 0.34 against an to on 0.61, ap to on 1.71 against an to op 1.89, ap to opb and to
  onb 0.11 fF each against none on an; op / on to phil 0.59 / 0.47, to phl2 0.25 / 0.10, to phib
  0.14 / 0.23; op to on 6.30 fF. Totals ap / an 12.79 / 12.75, op / on 18.17 / 18.21 fF.
- Cause: the cross-coupled pairs were drawn common-centroid (each device in two halves, one a
  side), so op, the drain of the outer half, lay at 9.52 / 10.88 um from the axis and on at 9.18 /
  11.22 on both sides: under the phase spines at +-9.1 (phib), 9.8 (phil), 10.5 (phl2), 11.2 (ds),
  which reach over both sides' columns alike, op and on sat at different distances. ap (the
  outer net of the latch input pair and of the cross pair) had the dummies beside it, an faced its
  own image. ap, an, op and on each ran one channel track across the whole latch (23 to 26 um),
  op beside on and an beside ap, and the cross pairs' op and on stubs ran side by side 0.34 um
  apart through the channel's full height.
- Fix (layout/sa_core_layout.py): outside its common-centroid input pair (kept as it is, Di too)
  the latch is drawn mirrored, each device whole on its own side: in the NMOS row
  [an op on op an phl2 VSS phil tl] (cross-coupled NMOS in two fingers, its sources shared with
  the completion pulldown's drain, then the tail half) right beside the input pair's dummies, in
  the PMOS row [an phil VDD phil on op VDD] (resets and cross-coupled PMOS) over it; no cross-pair
  dummies. The latch's nets cross the axis on tracks that lie between VSS shields
  (`assign_tracks(..., sep=LATCH)`), every stub of ap or an (op or on) runs to the farther of the
  two nets' tracks, past its own via, so a net and its image have like stubs; in the latch
  channel a net with no pin from the latch row waits for the others, so the latch's tracks lie
  low, near most of its pins.
- After (same extract, coupling_table.py): ap / an 8.36 / 8.42 fF (-0.6 %), op / on 15.31 /
  15.33 (-0.1 %), opb / onb 5.17 / 5.18, Q / QB 10.40 / 10.44, xq1 / xq2 0.26 / 0.26; the largest
  coupling difference of each: ap to din 0.040 against an to dip 0.080 fF (0.041), op / on
  0.009 (ap / an), opb / onb and Q / QB 0.045 (each other); to every phase line within 0.007 fF
  (ap / an phil 0.44 / 0.45, phl2 0.43 / 0.43; op / on phil 0.67 / 0.67, phl2 0.17 / 0.17, phig
  0.22 / 0.22); ap / an to VSS 4.19 / 4.19; op to on 4.17 fF (the cross pairs' own stubs), ap to an
  0.07. Every latch pair inside the table's bounds; still outside, first stage only: INP / INN
  3.82 / 3.28 fF (to s1p / s1n 1.83 / 1.48), s1p / s1n 12.63 / 11.98, dip / din to s1p / s1n
  0.054. Di's drawing is unchanged; its wiring 6.99 / 6.95 -> 7.34 / 7.31 fF (the new shields and
  the longer tail track it crosses: VSS +0.33, tl +0.15). tl 9.2 -> 12.2 fF (the tail half now
  outside the cross pair). `signoff run signoff/sa_core.toml`: SIGNOFF PASS, area 1985.6 um2
  (33.9 x 58.6 um; was 2017, 35.2 x 57.2: the latch rows are narrower, 21 tracks in its channel
  for 18), fault input_finger_side still refused by LVS.
- Also: coupling_table.py paired ap with an, which is the swap of the inputs and right for the
  offset; a common-centroid net (ap on both sides) couples alike to both members of a mirrored
  pair, which the table listed as two unrelated differences (ap to opb 0.111 against an to onb
  0, ap to onb 0.110 against an to opb 0). The table now compares a mirrored pair once, member by
  member as before (same bounds, same verdicts), and marks its imbalance common (cm) or
  differential (dm); tests/test_coupling_table.py.
- Offset (scratch copy of signoff/sabreadpath.toml in build/, `signoff sim ... offset --corner tt
  --samples 0`, vicm 1.3 V / vdd): whole extracted core before: no trip point, Q 1 at every read
  down to -48 mV, A 0.804 / 0.897, G1 0.347 / 0.991; after: no trip point, Q 0 at every read up to
  +48 mV, A 0.804 / 0.907, G1 0.496 / 1.108. Latch nets' wiring alone kept (ap, an, op, on, tl,
  phl2, phlb, opb, onb, Q, QB, xq1, xq2; every other C line dropped from the bench's cells.spice):
  before Q 1 at every read, A 1.000 / 1.000, G1 1.728 / 2.242; after Q 0 at every read, A 1.000 /
  1.000, G1 1.742 / 2.271. The decision flips with the wiring's symmetry because the latch never
  decides at all: Q is the SR latch's start-up state (note 352).
- Run: layout/extraction rounds: 2 of 8 (the unchanged core, extracted twice on the same GDS;
  the drawn change, extracted twice and signed off three times on one GDS while the script's
  text was tidied; the fault patch now at its new line); the offset variants were the benches'
  run.sp and cells.spice edited in build/, one ngspice each; not committed.
