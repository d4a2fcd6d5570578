# 007 The latch followed its previous decision

Seen: benches/calres.sp and a fixed input staircase in benches/offset.sp at tt: after a decision of
0, inputs up to +5 mV (and after a 1, down to -14 mV of Di difference) still gave the old decision;
after calibration, +-2.5 mV alternating gave 3 wrong decisions in 6.

Cause: the SR latch's NAND gates sat directly on the latch outputs op/on. With Q = 0 the NMOS on
on's gate had its stack grounded (full channel capacitance), while op's NMOS had a floating inner
node, so the lighter node fell first: a load that depended on the stored state.

Fix: one minimum inverter on each of op and on, and the SR latch made of NOR2 gates on the buffered
outputs. At tt, +-20, +-5 and +-2 mV now decide right after either previous decision, and calres
gives 0 wrong of 6 alternating +-2.5 mV reads after calibration. The offset sigma at tt fell from
16.5 mV to 11.5 mV (20 samples).
