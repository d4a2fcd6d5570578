* cmux: 2:1 column mux of transmission gates (BL0 BLB0 BL1 BLB1 BLM BLMB SEL VDD VSS).
* SEL = 0 connects column A (BL0, BLB0) to BLM/BLMB, SEL = 1 column B. SELB is made here.
* Reads: bitlines near VDD, where the PMOS of each gate carries the signal; writes: the write
* driver pulls one line to VSS through the NMOS. Loads BLM/BLMB with the sense amplifier's inputs
* (~10 fF) and the write driver.
.subckt cmux BL0 BLB0 BL1 BLB1 BLM BLMB SEL VDD VSS
* SELB inverter: drives 4 TG gates (~6 fF); 2:1 P/N, minimum NMOS
XMIP selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIN selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* column A gates (on while SEL = 0): NMOS w=1.5 pulls a ~62 fF line down for the write in
* ~0.2 ns (Ron ~0.5 kohm, in series with the write driver); PMOS w=1.5 passes the read near VDD
* (Ron ~2 kohm into ~10 fF: 20 ps, invisible against the ~1 ns read)
XMAN BL0 selb BLM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMAP BL0 SEL BLM VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMABN BLB0 selb BLMB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMABP BLB0 SEL BLMB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* column B gates (on while SEL = 1): the same sizes, so both columns see the same path
XMBN BL1 SEL BLM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBP BL1 selb BLM VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBBN BLB1 SEL BLMB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBBP BLB1 selb BLMB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* estimated wire loads (not drawn yet): metal-1/metal-2 at 0.2 fF a micron of planned wire, the cell
* about 6 um tall; plain capacitors (estimates, not kit devices): SEL and selb each run 6 um across
* four gates, BLM and BLMB 6 um through the cell, each column-side bitline 2 um of stub
CWSEL SEL VSS 1.2f
CWSELB selb VSS 1.2f
CWBLM BLM VSS 1.2f
CWBLMB BLMB VSS 1.2f
CWBL0 BL0 VSS 0.4f
CWBLB0 BLB0 VSS 0.4f
CWBL1 BL1 VSS 0.4f
CWBLB1 BLB1 VSS 0.4f
.ends
