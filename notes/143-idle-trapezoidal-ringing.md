# 143 Idle current rang in the transient

- Seen: idle, tt and ff_hot: the supply current alternated +8 / -13 uA on every 1 ns step of the
  quiet stop, so the window's peak read 23 uA (tt) and its mean rested on where the window fell.
- Cause: the trapezoidal rule's point-to-point ringing on long, quiet steps across the MIM
  capacitors and junctions.
- Fix: `.options method=gear` in the bench. Now tt 0.0073 uA, peak equal to the mean.
- Open: ff_hot reads 2.59 uA (limit 1 uA), a steady leakage of sa_core, not ringing.
