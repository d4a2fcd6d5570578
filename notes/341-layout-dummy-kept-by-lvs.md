# 341 A dummy on the latch node was kept as a device by LVS

- Seen: `signoff extract signoff/sa_core.toml sa_core` on the first drawn core: nfet_01v8 70 in the
  layout, 69 in the schematic, and ap and an unmatched (the latch input pair's strip).
- Cause: the strip [ap D ap gA tl gB an gB tl gA ap D ap] ended in two dummies with both
  diffusions on ap and the gate on VSS. LVS drops a dummy only when all its terminals are on one
  net, so the pair of dummies stayed as one extra NMOS on ap (and loaded side P alone).
- Fix: dummies are islands of their own, wholly on the rail (diffusions and gate on VSS, the gate
  tied to the rail contact in local interconnect) at both ends of every A B B A group.
- Run: the same extract and `signoff run signoff/sa_core.toml --only drc,lvs`: LVS match, DRC clean.
