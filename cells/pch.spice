* pch: bitline precharge and equalizer of one column (BL BLB PCHB VDD); PCHB low = on.
* Loads: each bitline ~62 fF (bitcol) plus its mux side. After a write one line sits near VSS, so
* the worst case is a full 1.8 V restore; the window is about 1 ns of CLK low at 400 MHz
* (PCHB falls ~0.54 ns after CLK falls) and the split must close to within 5 mV.
* Drives nothing; its gates load PCHB with about 8 fF.
.subckt pch BL BLB PCHB VDD
* precharge: w=2 restores 1.8 V on ~70 fF in ~0.35 ns (Ron ~1.5 kohm near the end, tau ~0.1 ns)
XMPL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equalizer: w=1 shorts the split with tau ~0.07 ns (two lines in series, ~35 fF effective) once
* both lines are near VDD, where the precharge devices are weakest
XMEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (not drawn yet): metal-1 at 0.2 fF a micron of planned wire, the cell about
* 4 um tall across the column; plain capacitors (estimates, not kit devices), to VDD since the cell
* has no VSS pin (an AC ground either way): PCHB runs 4 um across the three gates, each bitline 4 um
* through the cell
CWPCHB PCHB VDD 0.8f
CWBL BL VDD 0.8f
CWBLB BLB VDD 0.8f
.ends
