# 357 The calibration equalizer hid sa_core's own kick from the search

- Seen: calres with a test read's input taken as sa_core's first phase starts (phib falling
  through 0.9 VDD after the CLK fall), extracted core, tt, 8 samples: sample 8 ended on code 7,
  trips -3.25 mV after a 1 and -1.94 mV after a 0, residual 2.60 mV (limit 2.5). Measured over
  the transfer (ds high), as calres did before, the same reads gave about 1.1 mV.
- Cause: sa_core's phases kick the floating BLM and BLMB (plates leaving their taps, source
  switches closing, plates stepping to ground, 0.2 to 0.4 ns after CLK falls). The kick does not
  depend on the read's data, so the calibration must cancel it as offset. The calibration
  equalizer (XMCE, about 1.5 kohm) was on through the whole calibration and shorted most of the
  kick in the evaluations calfsm reads, so the code cancelled an offset without it and every read
  added it back. Measuring a read's input after sa_core had acted counted the kick as input and
  hid the fault.
- Attempt 1: CEQB = NAND(CALEQ, CLK), so XMCE is on only while CLK is high in calibration and the
  lines float from CLK fall as in a read. XMCE's channel and overlap charge then landed on the
  lines as it turned off: the inputs' common mode in the calibration's evaluations stood 36 mV
  above a read's (calres's cm_step_mv -36 mV, tt), and the worst residual of 8 tt samples rose to
  3.68 mV. Failed.
- Fix (attempt 2): attempt 1 with two charge dummies in each pch (PMOS w=1 l=0.18, half of XMCE,
  drain and source on the line, gate CEQ = NOT CEQB), whose channels form as XMCE's falls away.
  cm_step_mv is -0.7 to -2.8 mV at tt, ff_hot and sf_hot (-4.9 and -5.7 mV on the one sample that
  ends at the top of the trim range, below).
- Runs (signoff sim calres, extracted core, 8 samples):
  - The same mismatch draw as the fault (a scratch copy with the dummies as column-level devices
    after every block, so that no block's draw moves): sample 8 ends on code 4, residual 1.08 mV;
    the worst of the 8 at tt is 1.35 mV.
  - With the dummies in pch, where they belong, every device after them draws other mismatch
    (ngspice draws in netlist order), so the samples are new ones. On this draw sample 5 needs code
    31 and lies beyond the trim range at ff_hot and sf_hot (10.0 mV at sf_hot). The column before
    the repair (CEQB = NOT CALEQ, the same devices) on the same draw gives 10.0 mV too, so the
    miss is the short trim range (trim_range_floor), not the repair.
- calcol's calibration_false_input now counts the split at phib's start in the calibration's
  evaluations (what the equalizer left when it opened, and the held rows' leakage since): 0.16 mV
  ff_hot, 0.15 sf_hot, 0.18 tt (nominal, schematic cells, extracted core). At latch fire, with
  the kick and the leakage through the evaluation, it reads 0.67 / 0.78 / 0.37 mV. The leakage
  through the evaluation (about 0.5 ns) is trimmed with the held rows' data of the calibration,
  as a read with those data carries it.
