* bitcol: one bit column of the 64-row array as the read path sees it (BL BLB WL0 WL1 VDD VSS).
* Two accessed cells (rows 0 and 1) and the 62 held-off rows as 62 instances of the same cell,
* wordlines at VSS. The cell is the kit's 6T cell sky130_fd_bd_sram__sram_sp_cell_opt1, its
* netlist (extracted from the kit layout, $PDK_ROOT/sky130_fd_bd_sram/cells/sram_sp_cell_opt1/)
* transcribed device for device into the subcircuit bitcell below, because the kit netlist does
* not run in this ngspice: its two PMOS call the legacy wrapper sky130_fd_pr__special_pfet_pass,
* whose instance line puts the parameters before the subcircuit name ("unknown subckt"). The
* transcription calls the device that wrapper names, sky130_fd_pr__special_pfet_latch, directly.
* Held rows are 62 instances, not one at m=62: ngspice hands m to the kit's device subcircuits,
* which have no such parameter ("Mismatch: 0 formal but 1 actual params"); the 62 instances also
* draw their own mismatch. The held rows' data is set here by .ic on their inner nodes: Q=1 /
* Q_bar=0 in all 62, which leak onto BLB and oppose a read of 0 on BL.
* The kit netlist carries no junction areas, so the diffusion of the 64 bitline contacts and the
* metal-1 bitline are one estimated capacitance a line.
* Loads the precharge (pch) and the mux (cmux), whose own junctions come with their devices.
* The 62 held-row lines and their .ic lines are a regular list typed out by a loop; the rest is
* hand-written.
*
* bitcell: the kit cell's devices, sizes and nodes as in the kit netlist (ports BL BR VGND VPWR
* VPB VNB WL; inner nodes Q, Q_bar); sizes are the kit's, in um
.subckt bitcell BL BR VGND VPWR VPB VNB WL
* access devices
X0 Q_bar WL BR VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
X2 BL WL Q VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
* latch pull-downs
X1 Q Q_bar VGND VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
X7 VGND Q Q_bar VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
* latch pull-ups (kit netlist: special_pfet_pass, the legacy name of special_pfet_latch)
X5 VPWR Q Q_bar VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
X6 Q Q_bar VPWR VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
.ends
.subckt bitcol BL BLB WL0 WL1 VDD VSS
* accessed cells, ports BL BR VGND VPWR VPB VNB WL; data set by the bench's .ic
XC0 BL BLB VSS VDD VDD VSS WL0 bitcell
XC1 BL BLB VSS VDD VDD VSS WL1 bitcell
* estimated wire + junction load of 64 rows, a plain capacitor (an estimate, not a kit device):
* metal-1 bitline 64 x 1.58 um = 101 um at ~0.25 fF/um with the neighbouring tracks = 25 fF;
* 64 pass-gate drains, half a shared contact each, ~0.45 fF = 29 fF. 54 fF a line here; with the
* precharge, mux and write-driver junctions the line totals about 62 fF (planned 60..80 fF).
CWBL BL VSS 54f
CWBLB BLB VSS 54f
* held-off rows 2..63: wordline at VSS, Q=1 (the .ic lines after them)
XH01 BL BLB VSS VDD VDD VSS VSS bitcell
XH02 BL BLB VSS VDD VDD VSS VSS bitcell
XH03 BL BLB VSS VDD VDD VSS VSS bitcell
XH04 BL BLB VSS VDD VDD VSS VSS bitcell
XH05 BL BLB VSS VDD VDD VSS VSS bitcell
XH06 BL BLB VSS VDD VDD VSS VSS bitcell
XH07 BL BLB VSS VDD VDD VSS VSS bitcell
XH08 BL BLB VSS VDD VDD VSS VSS bitcell
XH09 BL BLB VSS VDD VDD VSS VSS bitcell
XH10 BL BLB VSS VDD VDD VSS VSS bitcell
XH11 BL BLB VSS VDD VDD VSS VSS bitcell
XH12 BL BLB VSS VDD VDD VSS VSS bitcell
XH13 BL BLB VSS VDD VDD VSS VSS bitcell
XH14 BL BLB VSS VDD VDD VSS VSS bitcell
XH15 BL BLB VSS VDD VDD VSS VSS bitcell
XH16 BL BLB VSS VDD VDD VSS VSS bitcell
XH17 BL BLB VSS VDD VDD VSS VSS bitcell
XH18 BL BLB VSS VDD VDD VSS VSS bitcell
XH19 BL BLB VSS VDD VDD VSS VSS bitcell
XH20 BL BLB VSS VDD VDD VSS VSS bitcell
XH21 BL BLB VSS VDD VDD VSS VSS bitcell
XH22 BL BLB VSS VDD VDD VSS VSS bitcell
XH23 BL BLB VSS VDD VDD VSS VSS bitcell
XH24 BL BLB VSS VDD VDD VSS VSS bitcell
XH25 BL BLB VSS VDD VDD VSS VSS bitcell
XH26 BL BLB VSS VDD VDD VSS VSS bitcell
XH27 BL BLB VSS VDD VDD VSS VSS bitcell
XH28 BL BLB VSS VDD VDD VSS VSS bitcell
XH29 BL BLB VSS VDD VDD VSS VSS bitcell
XH30 BL BLB VSS VDD VDD VSS VSS bitcell
XH31 BL BLB VSS VDD VDD VSS VSS bitcell
XH32 BL BLB VSS VDD VDD VSS VSS bitcell
XH33 BL BLB VSS VDD VDD VSS VSS bitcell
XH34 BL BLB VSS VDD VDD VSS VSS bitcell
XH35 BL BLB VSS VDD VDD VSS VSS bitcell
XH36 BL BLB VSS VDD VDD VSS VSS bitcell
XH37 BL BLB VSS VDD VDD VSS VSS bitcell
XH38 BL BLB VSS VDD VDD VSS VSS bitcell
XH39 BL BLB VSS VDD VDD VSS VSS bitcell
XH40 BL BLB VSS VDD VDD VSS VSS bitcell
XH41 BL BLB VSS VDD VDD VSS VSS bitcell
XH42 BL BLB VSS VDD VDD VSS VSS bitcell
XH43 BL BLB VSS VDD VDD VSS VSS bitcell
XH44 BL BLB VSS VDD VDD VSS VSS bitcell
XH45 BL BLB VSS VDD VDD VSS VSS bitcell
XH46 BL BLB VSS VDD VDD VSS VSS bitcell
XH47 BL BLB VSS VDD VDD VSS VSS bitcell
XH48 BL BLB VSS VDD VDD VSS VSS bitcell
XH49 BL BLB VSS VDD VDD VSS VSS bitcell
XH50 BL BLB VSS VDD VDD VSS VSS bitcell
XH51 BL BLB VSS VDD VDD VSS VSS bitcell
XH52 BL BLB VSS VDD VDD VSS VSS bitcell
XH53 BL BLB VSS VDD VDD VSS VSS bitcell
XH54 BL BLB VSS VDD VDD VSS VSS bitcell
XH55 BL BLB VSS VDD VDD VSS VSS bitcell
XH56 BL BLB VSS VDD VDD VSS VSS bitcell
XH57 BL BLB VSS VDD VDD VSS VSS bitcell
XH58 BL BLB VSS VDD VDD VSS VSS bitcell
XH59 BL BLB VSS VDD VDD VSS VSS bitcell
XH60 BL BLB VSS VDD VDD VSS VSS bitcell
XH61 BL BLB VSS VDD VDD VSS VSS bitcell
XH62 BL BLB VSS VDD VDD VSS VSS bitcell
.ic v(xh01.q)={vdd} v(xh01.q_bar)=0
.ic v(xh02.q)={vdd} v(xh02.q_bar)=0
.ic v(xh03.q)={vdd} v(xh03.q_bar)=0
.ic v(xh04.q)={vdd} v(xh04.q_bar)=0
.ic v(xh05.q)={vdd} v(xh05.q_bar)=0
.ic v(xh06.q)={vdd} v(xh06.q_bar)=0
.ic v(xh07.q)={vdd} v(xh07.q_bar)=0
.ic v(xh08.q)={vdd} v(xh08.q_bar)=0
.ic v(xh09.q)={vdd} v(xh09.q_bar)=0
.ic v(xh10.q)={vdd} v(xh10.q_bar)=0
.ic v(xh11.q)={vdd} v(xh11.q_bar)=0
.ic v(xh12.q)={vdd} v(xh12.q_bar)=0
.ic v(xh13.q)={vdd} v(xh13.q_bar)=0
.ic v(xh14.q)={vdd} v(xh14.q_bar)=0
.ic v(xh15.q)={vdd} v(xh15.q_bar)=0
.ic v(xh16.q)={vdd} v(xh16.q_bar)=0
.ic v(xh17.q)={vdd} v(xh17.q_bar)=0
.ic v(xh18.q)={vdd} v(xh18.q_bar)=0
.ic v(xh19.q)={vdd} v(xh19.q_bar)=0
.ic v(xh20.q)={vdd} v(xh20.q_bar)=0
.ic v(xh21.q)={vdd} v(xh21.q_bar)=0
.ic v(xh22.q)={vdd} v(xh22.q_bar)=0
.ic v(xh23.q)={vdd} v(xh23.q_bar)=0
.ic v(xh24.q)={vdd} v(xh24.q_bar)=0
.ic v(xh25.q)={vdd} v(xh25.q_bar)=0
.ic v(xh26.q)={vdd} v(xh26.q_bar)=0
.ic v(xh27.q)={vdd} v(xh27.q_bar)=0
.ic v(xh28.q)={vdd} v(xh28.q_bar)=0
.ic v(xh29.q)={vdd} v(xh29.q_bar)=0
.ic v(xh30.q)={vdd} v(xh30.q_bar)=0
.ic v(xh31.q)={vdd} v(xh31.q_bar)=0
.ic v(xh32.q)={vdd} v(xh32.q_bar)=0
.ic v(xh33.q)={vdd} v(xh33.q_bar)=0
.ic v(xh34.q)={vdd} v(xh34.q_bar)=0
.ic v(xh35.q)={vdd} v(xh35.q_bar)=0
.ic v(xh36.q)={vdd} v(xh36.q_bar)=0
.ic v(xh37.q)={vdd} v(xh37.q_bar)=0
.ic v(xh38.q)={vdd} v(xh38.q_bar)=0
.ic v(xh39.q)={vdd} v(xh39.q_bar)=0
.ic v(xh40.q)={vdd} v(xh40.q_bar)=0
.ic v(xh41.q)={vdd} v(xh41.q_bar)=0
.ic v(xh42.q)={vdd} v(xh42.q_bar)=0
.ic v(xh43.q)={vdd} v(xh43.q_bar)=0
.ic v(xh44.q)={vdd} v(xh44.q_bar)=0
.ic v(xh45.q)={vdd} v(xh45.q_bar)=0
.ic v(xh46.q)={vdd} v(xh46.q_bar)=0
.ic v(xh47.q)={vdd} v(xh47.q_bar)=0
.ic v(xh48.q)={vdd} v(xh48.q_bar)=0
.ic v(xh49.q)={vdd} v(xh49.q_bar)=0
.ic v(xh50.q)={vdd} v(xh50.q_bar)=0
.ic v(xh51.q)={vdd} v(xh51.q_bar)=0
.ic v(xh52.q)={vdd} v(xh52.q_bar)=0
.ic v(xh53.q)={vdd} v(xh53.q_bar)=0
.ic v(xh54.q)={vdd} v(xh54.q_bar)=0
.ic v(xh55.q)={vdd} v(xh55.q_bar)=0
.ic v(xh56.q)={vdd} v(xh56.q_bar)=0
.ic v(xh57.q)={vdd} v(xh57.q_bar)=0
.ic v(xh58.q)={vdd} v(xh58.q_bar)=0
.ic v(xh59.q)={vdd} v(xh59.q_bar)=0
.ic v(xh60.q)={vdd} v(xh60.q_bar)=0
.ic v(xh61.q)={vdd} v(xh61.q_bar)=0
.ic v(xh62.q)={vdd} v(xh62.q_bar)=0
.ends
