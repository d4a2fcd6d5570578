# 323 An operating point before the transient stopped the FSM

- Seen: fsmcosim at tt with an `op` in .control before `tran`: "This VVP simulation has already
  run and can not be reused", "mismatched XSPICE/co-simulator input counts: 4/0"; every code 0.
- Cause: d_cosim starts its Icarus run once; the op used it up, and the transient's FSM was dead.
- Fix: a deck with calfsm runs one transient and nothing before it; static levels it needs come
  from extra cells inside that transient (two held trimdacs). Rerun: code_q0 31, code_q1 0.
