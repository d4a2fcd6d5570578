# 322 Reference trimdacs on one pair of 20-ohm references

- Seen: fsmcosim at tt, first run with the half-step case: held codes 20 and 21 of the static
  trimdacs 1.74 mV apart, not 1.91 mV (0.953 mV a segment).
- Cause: the bench's four trimdacs hung on one pair of 20-ohm reference resistors, which dropped
  four string currents; in dacsettle the same sharing would let the loaded trimdac's pumped charge
  move the static twin's taps that the plates are judged against.
- Fix: every trimdac that gives a reference level has references of its own (fsmcosim: Xst20,
  Xst21; dacsettle: Xref with its own sources). Rerun fsmcosim tt: 8.576 and 10.482 mV, 1.906 apart.
