# 343 A spine at its pins' own x left its net open

- Seen: `signoff run signoff/sa_core.toml --only drc,lvs` after the schematic gained phl2: LVS
  refused the core and DRC found a third-metal piece under minimum area (met3.6) at the net cp.
- Cause: cp's third-metal spine fell on the x of its two facing pins in one channel; the channel
  then counted a single x and joined the pins by a straight stub without a track, so the spine
  had no via there and cp (CLK's inverter to the PCHB gate) was open between the two rows.
- Fix: a net with a spine or an edge connection always gets a track and its via in every channel
  it uses.
- Run: the same check: DRC clean, LVS match (2214 um2).
