# 356 Calibration trimmed the offset at a common mode that reads never have

- Seen: calres in the column (each test read after a real read of a 1 or a 0, the lines released
  by the column's own precharge), extracted core, 8 samples: residual 3.77 mV worst at tt (1 of 8
  over 2.5), 3.23 to 5.93 mV at sf_hot (7 of 8 over). The former calres, its inputs sources at the
  supply through 1 kohm, had shown 1.14 and 0.67 mV.
- Cause: CALEQ held the precharge and equalizer on through the calibration's evaluations, so calfsm
  trimmed with both inputs at VDD. In a read PCHG rises at CLK rise and the devices' turn-off lifts
  both lines 75 mV (tt) and 84 mV (ff_hot) above VDD (scratch deck of the column, nominal, 100 ps
  after CLK falls; 70 mV over the transfer, calres's cm_read_mv); through each sample's mismatch
  that step is an offset the calibration never saw.
- Fix: calibration cycles release the lines exactly as reads do (PCHG = PCHB and not (WE and not
  CLK); CALEQ is off the PCHG gate), and each pch gains a calibration equalizer (PMOS w=2 l=0.18,
  gate CEQB = NOT CALEQ), on through the whole calibration and never switched inside a cycle, so
  the held rows' leakage cannot split the floating lines. w=1 left the evaluation's own kick at
  0.32 to 0.35 mV at latch fire (calibration_false_input, limit 0.25); w=3 cut it to 0.14 but its
  channel moved the release enough to shift one sf_hot sample's code (residual 0.08 -> 1.58 mV);
  w=2 gives 0.18 to 0.20 mV with the codes of w=1.
- Run: calres on the repaired column (signoff sim, 8 samples, gear steps): tt worst 1.17 mV,
  sf_hot worst 0.80 mV, every sample met; calcol nominal: false input 0.18 to 0.20 mV at tt,
  ff_hot, sf_hot. The whole sign-off's figures are in the README.
