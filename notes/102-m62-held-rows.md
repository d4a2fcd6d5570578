# 102: the held-off rows at m=62 do not run

- Failed: leak62 at tt with `X62 ... m=62` on the kit cell: `Mismatch: 0 formal but 1 actual params`, run stopped.
- Cause: ngspice passes m of a subcircuit instance down to every subcircuit inside as a parameter; the kit's device subcircuits (special_nfet_pass, special_nfet_latch, special_pfet_latch) have no m, so the instance cannot be expanded. The same holds for the transcribed cell.
- Fix: bitcol repeats the cell 62 times (XH01..XH62, wordlines at VSS, data Q=1 set by .ic inside bitcol); each draws its own mismatch. leak62 compares their BLB leakage with one cell's.
- Shown by: leak62 at tt, leak_ratio = 62.000 (err 3e-5 %).
