* pch: bitline precharge and equalizers of one column (BL BLB PCHB CEQB VDD); PCHB low = on.
* Loads: each bitline ~62 fF (bitcol) plus its mux side. After a write one line sits near VSS, so
* the worst case is a full 1.8 V restore; the window is about 1 ns of CLK low at 400 MHz
* (PCHB falls ~0.54 ns after CLK falls) and the split must close to within 5 mV.
* Drives nothing; its gates load PCHB with about 16 fF.
* CEQB low (calibration: CEQB = NOT CALEQ) holds a second, small equalizer on throughout, so the
* lines float and step exactly as in a read while the held cells' leakage cannot split them.
.subckt pch BL BLB PCHB CEQB VDD
* precharge: w=4 restores a read's ~0.5 V swing on ~70 fF to within a few mV in the ~0.45 ns
* from PCHB falling to storage start (Ron ~0.7 kohm near the end, tau ~50 ps)
XMPL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equalizer: w=3 shorts the split with tau ~25 ps (two lines in series, ~35 fF effective) once
* both lines are near VDD, where the precharge devices are weakest (the split at storage start
* is what the next read's sources keep)
XMEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* calibration equalizer: on while CEQB is low, which it stays through the whole calibration, so it
* never switches inside a cycle and the lines see the same release at CLK rise as in a read. w=2
* (about 1.5 kohm at tt): the held rows' leakage, which splits floating lines by about 0.8 mV in a
* read's 1.3 ns at ff_hot, leaves them a few uV apart, and the evaluation's own kick through the
* input devices is down to 0.2 mV at latch fire (0.35 mV with w=1); its channel (about 2 fF)
* moves the lines' release by a few mV of common mode at most (calres's cm_step_mv, -3.2 to
* 1.2 mV over the corners; w=3 moved a sample's code at sf_hot). l=0.18: off in reads, it leaks
* between the lines a thirtieth of what a minimum-length device would
XMCE BL CEQB BLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads (not drawn yet): metal-1 at 0.2 fF a micron of planned wire, the cell about
* 4 um tall across the column; plain capacitors (estimates, not kit devices), to VDD since the cell
* has no VSS pin (an AC ground either way): PCHB runs 4 um across the three gates, CEQB 3 um to its
* gate, each bitline 4 um through the cell
CWPCHB PCHB VDD 0.8f
CWCEQB CEQB VDD 0.6f
CWBL BL VDD 0.8f
CWBLB BLB VDD 0.8f
.ends
