# 101: the kit bit cell's netlist does not run in ngspice

- Failed: leak62 at tt, first run: `Error: unknown subckt: x1.x5.xsky130_fd_pr__special_pfet_pass ... sky130_fd_pr__special_pfet_latch`; no figure printed.
- Cause: the kit cell sky130_fd_bd_sram__sram_sp_cell_opt1 calls its two PMOS as the legacy `sky130_fd_pr__special_pfet_pass`, whose kit wrapper writes its instance parameters before the subcircuit name; ngspice 45 rejects that line. A corrected wrapper at top level is ignored (first definition wins), and one nested in bitcol was lost when the cell file is read for a run (nested definitions are hoisted; the wrapper dropped).
- Fix: cells/bitcol.spice holds `bitcell`, the kit cell's six devices transcribed with the kit's sizes and node names, calling `sky130_fd_pr__special_pfet_latch` (the device the wrapper names) directly.
- Shown by: leak62 at tt runs (i_one_pa = 2.93, leak_ratio = 62.000).
