# 182 A comparison in a .control `let` became an output redirect

- Seen: calres, tt, first run: "Error: ambiguous output redirect", a file named `hv)` in the run
  folder, and cal_code, t_code_ns, code_before_phib not printed.
- Cause: in ngspice's control language `>` and `<` on a command line redirect output and input;
  they are not comparisons there (B-sources in the netlist are fine).
- Fix: `gt`, `lt`, `ge`, `le`, `eq`, `ne` in every `let` and `if`. Rerun: all figures printed.
