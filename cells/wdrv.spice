* wdrv: NMOS write driver on the mux side (BLM BLMB WE DIN PCHB VDD VSS).
* DIN = 1 writes BL high: it pulls BLMB low; DIN = 0 pulls BLM low. It pulls only while WE and
* PCHB are both high (precharge off), so it never fights the precharge: a three-high stack per
* side, the WE device on top (one a side, so with WE low no inner node of the driver touches a
* bitline: a stack node left at VSS by a write would otherwise draw charge from the line on the
* DIN side through the following reads), then the data device, then the shared PCHB device.
* DINB is made here.
* Load: one bitline (~62 fF) through the mux NMOS; the cell must flip within tCH = 1.2 ns at
* fs_cold 1.62 V, so the line must fall well below the cell's trip point in a few 100 ps.
.subckt wdrv BLM BLMB WE DIN PCHB VDD VSS
* DINB inverter: drives one data gate (~3 fF); minimum 2:1
XMIP dinb DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN dinb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* write enable devices, one a side on the bitline: w=4, so the three-high stack (~0.6 kohm total)
* pulls ~62 fF + mux to below 0.2 V within ~0.3 ns at tt; matched pair
XMWT BLMB WE nt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWC BLM WE nc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* data devices: w=3; the cell's pass gate (w=0.14) then wins against its pull-up (w=0.14) with
* wide margin
XMDT nt DIN nx VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDC nc dinb nx VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* precharge-off device: shared by both sides, w=4 so the tail drops less than the data device
XMPC nx PCHB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads (not drawn yet): metal-1 at 0.2 fF a micron of planned wire, the cell about
* 5 um tall; plain capacitors (estimates, not kit devices): BLM and BLMB 5 um through the cell,
* WE, DIN, DINB and PCHB 3 um each to their gates, the stack nodes nt, nc, nx 2 um each
CWBLM BLM VSS 1f
CWBLMB BLMB VSS 1f
CWWE WE VSS 0.6f
CWDIN DIN VSS 0.6f
CWDINB dinb VSS 0.6f
CWPCHB PCHB VSS 0.6f
CWNT nt VSS 0.4f
CWNC nc VSS 0.4f
CWNX nx VSS 0.4f
.ends
