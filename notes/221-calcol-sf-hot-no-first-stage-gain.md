# 221 calcol at sf_hot: the amplifier in the column does not decide small inputs

- Seen: calcol, sf_hot, nominal (sa_core with phil to d24): no vres_mv, so the column_residual
  row fails as not measured: 6 of the 9 preset reads at +8 mV decided 0; the searches ended at
  +11.9 mV (after a 0) and +6.2 mV (after a 1) at sa_core's pins; code 15.
- Cause: sa_core's first stage has almost no gain at sf_hot with the bitlines at the supply. Di
  at latch fire is 1.20 V on both sides against stored sources of 1.156 V (common drop 0.78 V,
  budget 0.45 V): the input devices are nearly off through the transfer, and -5.9 to +13.0 mV at
  the inputs moves Di+ - Di- from +1.10 to -0.67 mV (G1 about 0.09, budget 4), so the latch
  decides on its own offset, the trim and noise. signoff/pending records the same on sa_core
  alone (G1 0.21, no trip point in trim). Not the held rows' leakage: 1.65 mV at fire
  (dv_leak_mv), kept out of the calibration (dv_cal_max_mv 0.17 mV).
- Fix: in sa_core (Di drop and transfer at sf_hot); not made here, cells unchanged.
- Run: `signoff sim signoff/sabreadpath.toml calcol --corner sf_hot --samples 0 --out build/calcol_sf_hot`.
