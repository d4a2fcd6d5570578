# 004 The plates were dragged below ground during the source reset

Seen: benches/offset.sp at tt: each plate reached -0.4 to -0.7 V while phir pulled its source down,
and the sources were reset only part way, differently each cycle.

Cause: phig (plate to ground) opened before phir, and phib (plate to tap) closed after it, so the
plate floated and followed its source down through Cc; the switch junctions forward-biased.

Fix: phig spans d3..d22, covering the source reset (d19..d22); phib closes three stages after phig
opens. The evaluation's own drain-switch phase is now a separate decoder (phie, d3..d18).
