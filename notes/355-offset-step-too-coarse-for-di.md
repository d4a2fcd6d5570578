# 355 The offset bench's 50 ps step read G1 and Di wrong

- Seen: benches/offset.sp on the schematic core of 29c1fde, tt, vicm = vdd, nominal, the same deck
  run with `tran` steps of 12.5, 25 and 50 ps and with caps on the step: the trip points agree
  within 0.06 mV from 12.5 to 50 ps, but G1 reads 2.785 / 2.864 / 3.163, di_drop 217 / 234 /
  305 mV and di_room 589 / 570 / 495 mV; at 50 ps the latch fires 42 ps late. A cap above TSTEP
  (75 ps, 100 ps, 1 ns) moved the trip points by 4.9 mV up to no figure at all.
- Cause: notes/304 checked 50 ps against 20 ps on the trip points only and took the Di figures
  for step-independent (read at phil through a tenth of the supply); they are read at the
  latch's fire, whose time the step moves, while Di is still falling.
- Fix: TSTEP 25 ps (9498eb8): G1 within 0.08 and the Di figures within 19 mV of the 12.5 ps run,
  for about 1.2 times the 50 ps run's time. The figures before 9498eb8 in the notes and the
  review were read at 50 ps.
- Runs: twelve by a helper (six through signoff sim, six direct ngspice runs of the generated
  deck), recorded in the bench's comment; CI time is listed as ci_time.
