# 348 The local Di wiring loaded Di+ 5 % more than Di-

- Seen: `signoff extract signoff/sa_core.toml sa_core` on the first local Di wiring (347):
  dip / din 6.73 / 6.24 fF (+7.2 %, limit 2 %), dip to VSS 0.19 fF more than din, dip to on 0.177
  against din to op 0.039, dip to phir 0.112 against 0.057. Moving Di+'s axis crossing over the
  PMOS row put 0.37 fF more on VDD (its n-well) instead; moving the crossings nearer or farther
  from the rail changed nothing.
- Cause: Magic's sidewall coupling reaches 8 um and falls as 1/(d + offset). In the common
  centroid rows Di+ is the outer net in all three rows and Di- the inner: Di-'s columns and
  stubs face their own mirror images across the axis (0.11 fF a side that is no load at all),
  Di+'s face open ground and whatever lies outside (the cross-coupled PMOS's on, the nearest
  phase spine). A cropped extraction of the two rows alone without the crossings showed it: Di+
  0.698 fF to VSS a side against Di- 0.578.
- Fix: VSS walls where each Di net has the other one on its far side: in the rows a second-metal
  wall on the axis between Di-'s columns; in the latch channel first-metal walls on the axis and
  at the outer Di stubs' distance outside them, from pad to pad; the spines 2 um from the Di
  columns.
- Run: same extract: 6.68 / 6.59 fF with the rows' wall, 6.68 / 6.64 with the channel walls
  drawn pad to pad, 6.99 / 6.95 (+0.6 %) in the final core; dip / din to phir 0.049 / 0.037.
