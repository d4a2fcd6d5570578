* pch: bitline precharge and equalizers of one column (BL BLB PCHB CEQB CEQ VDD); PCHB low = on.
* Loads: each bitline ~62 fF (bitcol) plus its mux side. After a write one line sits near VSS, so
* the worst case is a full 1.8 V restore; the window is about 1 ns of CLK low at 400 MHz
* (PCHB falls ~0.54 ns after CLK falls) and the split must close to within 5 mV.
* Drives nothing; its gates load PCHB with about 16 fF.
* CEQB low (calibration, CLK high: CEQB = NOT (CALEQ AND CLK)) turns a second, small equalizer on
* while the lines float in CLK high, so the held cells' leakage cannot split them; it is off from
* CLK falling, so through sa_core's evaluation the lines float exactly as in a read and take
* sa_core's own kick. CEQ (high while the equalizer is on, low otherwise) drives its charge
* dummies.
.subckt pch BL BLB PCHB CEQB CEQ VDD
* precharge: w=4 restores a read's ~0.5 V swing on ~70 fF to within a few mV in the ~0.45 ns
* from PCHB falling to storage start (Ron ~0.7 kohm near the end, tau ~50 ps)
XMPL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equalizer: w=3 shorts the split with tau ~25 ps (two lines in series, ~35 fF effective) once
* both lines are near VDD, where the precharge devices are weakest (the split at storage start
* is what the next read's sources keep)
XMEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* calibration equalizer: on while CEQB is low (calibration, CLK high). w=2 (about 1.5 kohm at
* tt): the held rows' leakage, which splits floating lines by about 0.8 mV in a read's 1.3 ns at
* ff_hot, leaves them 0.02 to 0.05 mV apart when CLK falls. l=0.18: off in reads, it leaks between the
* lines a thirtieth of what a minimum-length device would
XMCE BL CEQB BLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* charge dummies: half of XMCE on each line (w=1, the same l), drain and source on the line, gate
* CEQ. As XMCE turns off at CLK fall its channel and overlap charge land on the lines; the
* dummies' channels form as CEQ falls with CLK and take it back (XMCE's charge alone would lift the
* lines' common mode in the evaluation about 36 mV above a read's at tt, an offset through each
* sample's mismatch). In reads they are on and static, about 1.5 fF of gate on each line
XMDL BL CEQ BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDR BLB CEQ BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (not drawn yet): metal-1 at 0.2 fF a micron of planned wire, the cell about
* 4 um tall across the column; plain capacitors (estimates, not kit devices), to VDD since the cell
* has no VSS pin (an AC ground either way): PCHB runs 4 um across the three gates, CEQB 3 um to its
* gate, CEQ 4 um to the two dummies, each bitline 4 um through the cell
CWPCHB PCHB VDD 0.8f
CWCEQB CEQB VDD 0.6f
CWCEQ CEQ VDD 0.8f
CWBL BL VDD 0.8f
CWBLB BLB VDD 0.8f
.ends
