# 141 Plates far from their taps when storage ends

- Seen: dacsettle, code 16, plate error at the end of the 0.5 ns storage window 150 mV at tt and
  144 mV at ss_cold (tap 0.12 V, plate 0.25 to 0.27 V). Differential error 0.28 mV at tt and
  0.72 mV at ss_cold, code 31 the worst (target 0.2 mV).
- Cause: each plate takes Cc x ~0.8 V in under 0.1 ns as its source charges, which lifts it
  0.35 V; it then decays with tau = 0.32 ns (tt), 0.37 ns (ss_cold) and is still ~e^-1.3 of the
  lift when the drain switch opens. The sources store with the plate at that level, so the
  common Vb is about twice the tap; at code 31 the two trees carry 30 mV different channel
  voltages, so their time constants, and the residues, differ.
- Tried (ss_cold): tree switches w=4 cut the error to 92 mV but raise the code-31 differential
  to 1.36 mV; four resistors a segment (string 2x the current) gain 13 mV. Sizes kept at w=2,
  two a segment.
- Open: needs a longer settling time after the source stops (storage window) or a faster plate
  path (sa_core's w=1 plate switch is a large part of tau); rerun dacsettle at ss_cold.
