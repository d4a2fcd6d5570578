* pch: bitline precharge and equalizer of one column (BL BLB PCHB VDD); PCHB low = on.
* Loads: each bitline ~62 fF (bitcol) plus its mux side. After a write one line sits near VSS, so
* the worst case is a full 1.8 V restore; the window is about 1 ns of CLK low at 400 MHz
* (PCHB falls ~0.54 ns after CLK falls) and the split must close to within 5 mV.
* Drives nothing; its gates load PCHB with about 16 fF.
.subckt pch BL BLB PCHB VDD
* precharge: w=4 restores a read's ~0.5 V swing on ~70 fF to within a few mV in the ~0.45 ns
* from PCHB falling to storage start (Ron ~0.7 kohm near the end, tau ~50 ps)
XMPL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equalizer: w=3 shorts the split with tau ~25 ps (two lines in series, ~35 fF effective) once
* both lines are near VDD, where the precharge devices are weakest (the split at storage start
* is what the next read's sources keep)
XMEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire loads (not drawn yet): metal-1 at 0.2 fF a micron of planned wire, the cell about
* 4 um tall across the column; plain capacitors (estimates, not kit devices), to VDD since the cell
* has no VSS pin (an AC ground either way): PCHB runs 4 um across the three gates, each bitline 4 um
* through the cell
CWPCHB PCHB VDD 0.8f
CWBL BL VDD 0.8f
CWBLB BLB VDD 0.8f
.ends
