# 121: fsmcosim printed codes with no logic running

Failed: fsmcosim, tt, run in a private deck whose `$ROOT` was not expanded. ngspice's d_cosim
could not open the compiled logic, only warned ("mismatched XSPICE/co-simulator input counts:
4/0"), and the deck still printed code_q0 = 0 and code_q1 = 0 from outputs that never moved.
Cause: ivlng loads the .vvp when the transient starts and a missing file is not an ngspice error.
Fix: every code figure comes with t_cal_done_ns, whose measure (CAL_DONE rising) fails when the
logic does not run and voids the run; signoff also refuses a sim_args file that does not exist.
Shown: `signoff sim signoff/sabreadpath.toml fsmcosim --corner tt` with build/calfsm.vvp moved
away stops with "sim_args: there is no file"; with it, code_q0 = 31, code_q1 = 0.
