# 223 Column residual at ff_hot over 2.5 mV after a decision of 0

- Seen: calcol, ff_hot, nominal, sa_core with phil ending at d18: vres_mv = 3.07 (limit 2.5):
  trip point +3.07 mV at sa_core's pins after a read that decided 0, -0.78 mV after one that
  decided 1 (hysteresis 3.84 mV); code 15. tt then: +1.54 / +0.48 mV.
- Cause: not the held rows' leakage, which the calibration does not see (dv_cal_max_mv 0.074 mV
  with CALEQ holding the precharge, 2.15 mV in a side run with CALEQ tied low). The spread was
  the latch reset before a small input had resolved, so Q kept its previous state (notes/008).
- Fix: phil held to d24 in sa_core (notes/008; not made here).
- Run: `signoff sim signoff/sabreadpath.toml calcol --corner ff_hot --samples 0 --out build/calcol_ff_hot`:
  +1.75 / +0.66 mV, vres_mv = 1.75, met (a second run gave the same to 5 digits); tt +0.65 / +1.29
  mV, vres_mv = 1.29.
