# 357 The calibration equalizer hid sa_core's own kick from the search

- Seen: calres with a test read's input taken as sa_core's first phase starts (phib falling through
  0.9 VDD after the CLK fall), extracted core, tt, 8 samples: sample 8 ended on code 7, trips -3.25
  mV after a 1 and -1.94 mV after a 0, residual 2.60 mV (limit 2.5). Measured over the transfer (ds
  high), as calres did before, the same reads gave about 1.1 mV.
- Cause: sa_core's phases kick the floating BLM and BLMB (plates leaving their taps, source switches
  closing, plates stepping to ground, 0.2 to 0.4 ns after CLK falls). The kick does not depend on
  the read's data, so the calibration must cancel it as offset. The calibration equalizer (XMCE,
  about 1.5 kohm) was on through the whole calibration and shorted most of the kick in the
  evaluations calfsm reads, so the code cancelled an offset without it and every read added it back.
  Measuring a read's input after sa_core had acted counted the kick as input and hid the fault.
- Attempt 1: CEQB = NAND(CALEQ, CLK), so XMCE is on only while CLK is high in calibration and the
  lines float from CLK fall as in a read. XMCE's channel and overlap charge then landed on the lines
  as it turned off: the inputs' common mode in the calibration's evaluations stood 36 mV above a
  read's (calres's cm_step_mv -36 mV, tt), and the worst residual of 8 tt samples rose to 3.68 mV.
  Failed.
- Attempt 2: attempt 1 with two charge dummies in each pch (PMOS w=1 l=0.18, half of XMCE, drain and
  source on the line, gate CEQ = NOT CEQB from an inverter), whose channels form as XMCE's falls
  away. The common-mode step over the transfer fell to -0.7 to -2.8 mV (extracted core), and on the
  fault's mismatch draw (a scratch copy with the dummies as column-level devices after every block,
  so that no block's draw moves) sample 8 ended on code 4 at 1.08 mV, the worst of the 8 at tt 1.35
  mV. But the gates were slow (CEQB up 0.21 ns after CLK fell) and CEQ followed CEQB, so the lines
  swung 40 to 50 mV of common mode and up to 0.3 mV apart while XMCE had turned off and the dummies
  had not yet turned on, into phib's start: with sa_core's schematic, whose transfer starts 0.18 ns
  after CLK falls, the common mode over the transfer stood 5 to 8 mV above a read's; with a faster
  CEQB (PMOS w=4) the split at phib's start reached 0.26 to 0.32 mV (extracted core, limit 0.25).
  Failed.
- Fix (attempt 3): CEQ = CLK AND CALEQ, passed from CLK through a transmission gate (pulled low in
  reads), so the dummies turn on as CLK falls and XMCE turns off one gate later (CEQB's PMOS on CLK
  w=4). The lines stay within a few mV of common mode and about 0.05 mV of each other through the
  change, which ends about 0.1 ns after CLK falls, before phib starts (a scratch copy of calcol's
  deck that saves the gates and lines, extracted core, tt).
- Runs of the fix (extracted core):
  - CI's sign-off of 74358ab, calres over 20 samples: worst 1.35 mV at tt (the first 8: 0.99). At
    ff_hot and sf_hot 18 of 20 samples are within 0.86 and 0.61 mV; samples 5 and 10 end on codes 31
    and 0 and lie beyond the trim range (no figure and 3.13 mV at ff_hot, 9.99 and 3.60 mV at
    sf_hot). cm_step_mv -2.8 to 2.6 mV.
  - With the dummies in pch, where they belong, every device after them draws other mismatch
    (ngspice draws in netlist order), so the samples are new ones. The same devices with CEQB held
    at NOT CALEQ (the equalizer on through calibration, as before the repair), in a scratch copy, on
    the same draw, signoff sim: sample 5 on code 31 (no figure at ff_hot, 10.0 mV at sf_hot), sample
    10 on code 0 (3.13 mV at ff_hot, 3.76 at sf_hot). So those misses are the short trim range at
    the hot corners (trim_range_floor), not the repair.
  - calres_hysteresis, nominal: 1.38 mV tt, 0.73 ff_hot, 0.59 sf_hot. The column of 4a2424d (before
    the repair, with the same input): 1.45, 0.64, 0.48. A variant with the dummies off in reads:
    0.76 ff_hot, 0.45 sf_hot. Each trip point is bracketed to 0.15 mV, so these differences are
    within what the bench resolves.
- calcol now reads its inputs as sa_core's first phase starts, as calres does.
  calibration_false_input (the split there in the calibration's evaluations: what the equalizer left
  when it opened, and the held rows' leakage since) is 0.040 mV ff_hot, 0.015 sf_hot, 0.044 tt
  (nominal, extracted core). At latch fire, with the kick and the leakage through the evaluation,
  the split reads 0.59 / 0.71 / 0.40 mV. The leakage through the evaluation (about 0.5 ns) is
  trimmed with the held rows' data of the calibration, as a read with those data carries it.
