* sa_core: double-tail latched sense amplifier with dynamic offset cancellation on per-side
* source capacitors, its non-overlap phase generator and the bitline precharge clock PCHB.
* Ports: INP INN VBP VBN CLK PCHB Q QB VDD VSS. INP on BLM, INN on BLMB; Q=1 when INP > INN.
* PCHB is an output (low = bitline precharge on), loaded by pch x2 and wdrv through the column.
* VBP/VBN come from trimdac around vbmid = 0.09 V (the references' midpoint; see below).
*
* First stage, per side (P shown; N the same on INN, VBN):
*   M1P (gate INP) drain dip (Di+), source s1p; a source switch (transmission gate, on while dsb
*   is low) joins s1p to sp, the top plate of CcP (five unit MIMs) and of CsP (one unit, to VSS);
*   the bottom plate pp of CcP goes to VBP (phib) or to VSS (phig), break-before-make; source
*   reset sp->VSS (phir); Di precharge PMOS dip->VDD (dpb low = on). Di's capacitance is the
*   node's own (M1's drain, the precharge device, the latch input, the wire), about a twelfth of
*   the source's, so that G1 = d(Di- - Di+)/d(vin) is large.
*   Storage is frozen by opening the source switch, not a drain switch: the drain stays on Di at
*   VDD, so no drain charge is dumped onto Di at the evaluation or onto the source at storage end.
* Cycle (every phase from one delay chain started by CLK falling, so none depends on how long
* the clock stays low; the chain's odd stages are reset by CLK rising, so it is idle two gate
* delays later whatever its length). Times at tt from CLK falling through VDD/2, drawn core
* (the extracted netlist of layout/sa_core_layout.py, cell alone at 250 MHz, vbmid = 0.09 V;
* the schematic alone about 0.6 times these, ss_cold about 1.5 times):
*   0.20   phib falls: the plates leave their taps; 0.31 dpb rises: Di precharge off
*   0.32   ds rises, 0.40 dsb falls: the source switches close; 0.40 phig rises: each plate
*          steps from Vb to ground, its source drops alpha*Vb and each device moves charge from
*          Di onto it
*   0.74   ds falls (d7): the evaluation ends with Di frozen; 0.76 phil fires the NMOS-input
*          latch on Di+/Di-; two gate delays later phl2 grounds the latch's inner nodes so it
*          completes a small decision; the SR latch takes Q; PCHB falls (0.78, d9): the
*          bitlines precharge
*   0.88   phir resets both sources fully to VSS (source switches open, so no path from VDD and
*          Di is left alone; plates grounded); the same level every cycle, so no decision is kept
*   1.11   phir, phig and phil end (d13), Di precharge on again; 1.19 phib closes: the plates go
*          to their taps VBP/VBN
*   1.21   st rises (d14): storage; the source switches close and each source charges from VSS
*          through its device from Di (held at VDD) until the device nearly turns off, storing
*          its threshold with the plate at Vb
*   2.50   st falls after the fixed window (four slow stages to d19), or when CLK rises (the
*          guard: a read is never stored; at ss_cold the guard ends it): the source switches
*          open and the sources are frozen
*   CLK high: PCHB rises; the bitlines are read onto INP/INN; the frozen sources do not follow.
* Leakage: every PMOS that is off while the clock is stopped in precharge is at l >= 0.18 (a
* minimum-length PMOS leaks about 115 nA/um at ff_hot, one at l = 0.18 about 3.6 nA/um).
* Estimated wire loads: none. The core is drawn (layout/sa_core_layout.py); every row of the
* sign-off simulates its extracted netlist in place of this schematic.
* Sizes in um. ad/as/pd/ps: single finger, 0.29 um diffusion each side.
.subckt sa_core INP INN VBP VBN CLK PCHB Q QB VDD VSS
*
* ---- clock input: CLK -> c (= CLK inverted, rises at CLK fall); cr, cp (= CLK inverted) ----
* 2:1 P/N; c drives the chain's first stage and two decoder inputs
XMI1P c CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMI1N c CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* cp = CLK inverted again, for PCHB's NAND input alone (keeps c light and fast)
XMI3P cp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMI3N cp CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cr = CLK inverted, the chain's reset line: low while CLK is high, so every NAND stage's output
* is forced high one gate after CLK rises and the chain is idle two gate delays later, whatever
* its length (a ripple reset took longer than CLK high at ss_cold on the drawn chain). Drives
* seven NAND stages (NMOS 1.26 or 2.52 + PMOS 0.42 or 0.84 each, ~17 fF of gate) and 16 fF of the
* chain row's wire
XMI4P cr CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMI4N cr CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
*
* ---- delay chain from c: odd taps fall after CLK falls, even taps rise; d1..d14 about 40 ps a
* stage at tt on the schematic, 50 to 80 on the drawn core (the tapped stages, twice as wide,
* drive decoders and 7 to 12 fF of wire); odd stages d3..d13 and d19 are NAND2 with the reset cr;
* d15..d18 are the slow stages of the storage window (slow edge forward, fast edge for the
* reset) ----
XD1 c d1 VDD VSS sa_dly
XD2 d1 d2 VDD VSS sa_dly2
XD3 d2 cr d3 VDD VSS sa_dlyr
XD4 d3 d4 VDD VSS sa_dly
XD5 d4 cr d5 VDD VSS sa_dlyr
XD6 d5 d6 VDD VSS sa_dly
XD7 d6 cr d7 VDD VSS sa_dlyr2
XD8 d7 d8 VDD VSS sa_dly2
XD9 d8 cr d9 VDD VSS sa_dlyr2
XD10 d9 d10 VDD VSS sa_dly2
XD11 d10 cr d11 VDD VSS sa_dlyr
XD12 d11 d12 VDD VSS sa_dly
XD13 d12 cr d13 VDD VSS sa_dlyr2
XD14 d13 d14 VDD VSS sa_dly2
XD15 d14 d15 VDD VSS sa_dlyn
XD16 d15 d16 VDD VSS sa_dlyp
XD17 d16 d17 VDD VSS sa_dlyn
XD18 d17 d18 VDD VSS sa_dlyp
XD19 d18 cr d19 VDD VSS sa_dlyr
*
* ---- phase decoders and drivers. Each phase line (19 to 28 fF of drawn wire plus its gates)
* has an inverter of its own (NMOS 1.68 or 2.52, PMOS 3.36 or 5.04, folded), fed by a small
* gate near its taps, so the taps carry small inputs and the lines have sharp edges.
* NAND2(even tap a, odd tap b) then the inverter is high from tap a to tap b; NOR2(x, even tap
* b) then the inverter is low from x falling to tap b. PMOS at l=0.18 (leakage). ----
* phib (plates to their taps) = NOT NOR(CLK, d14): low from CLK fall to d14 (the tap switches
* open three gate delays before phig closes and close one stage after phig opens: break before
* make both ways); drives two NMOS w=3 and 26 fF of drawn wire
XMBP1 xBs CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMBP2 xb d14 xBs VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMBN1 xb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN2 xb d14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBIP phib xb VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMBIN phib xb VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* dpb (Di precharge off while high) = NOT NAND(c, d13): from CLK fall until the latch has
* resolved (d13, with phil's end; the source switches opened at d7); drives two PMOS w=3
XMPP1 xp c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPP2 xp d13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPN1 xp c xPn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPN2 xPn d13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPIP dpb xp VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMPIN dpb xp VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* source switches (on while ds is high and dsb low): xs = NOT((c AND d7) OR st), a small AOI21
* low from CLK fall (one gate after the Di precharge's NAND) to d7 (the end of the evaluation,
* just before phil fires at d8, so Di is frozen for the latch), and again while st is high;
* ds = NOT xs drives the switches' NMOS (2 x lvt 4/0.35, ~25 fF of gate), and dsb = NOT ys,
* ys = NOT xs, their PMOS, so the two lines load xs apart. The AOI's series PMOS 4.2 let xs rise
* soon enough after d7 that dsb is up before phir (36 ps at tt, drawn core)
XMDSP1 xDS c VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMDSP2 xDS d7 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMDSP3 xs st xDS VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMDSN1 xs c xDN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSN2 xDN d7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSN3 xs st VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMSIP ds xs VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMSIN ds xs VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMSYP ys xs VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMSYN ys xs VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSBP dsb ys VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMSBN dsb ys VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* st (storage window) = NOR2(y, CLK), y = NAND2(d14, d19): high from d14 to d19 (about 1.4 ns
* at tt, 1.06 at ff_hot, drawn core) and only while CLK is low (the guard: CLK itself pulls st
* down one gate after it rises, so a read is never stored); drives the AOI's st input; series
* PMOS 3.36 on its 13 fF of wire
XMSYP1 y d14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSYP2 y d19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSYN1 y d14 xSy VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSYN2 xSy d19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSP1 xS1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMSP2 st y xS1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMSN1 st CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSN2 st y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phig (plates to ground) = NOT NAND(d2, d13): from d2 until after the source reset (a floating
* plate would be dragged below ground); drives two NMOS w=3 and 26 fF of drawn wire
XMGP1 xg d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMGP2 xg d13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMGN1 xg d2 xGn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMGN2 xGn d13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMGIP phig xg VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMGIN phig xg VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* phil (fires the latch) = NOT NAND(d8, d13): about 0.39 ns into the transfer at tt (drawn core;
* no later tap: at ss_cold the transfer runs further per stage, and with phil at d10 Di fell below
* the latch inputs' threshold there, notes/353), held through the
* source reset so that a small input resolves fully before the latch resets; drives the tail,
* four reset PMOS and phlb
XMLP1 xl d8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMLP2 xl d13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMLN1 xl d8 xLn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMLN2 xLn d13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMLIP phil xl VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMLIN phil xl VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* phir (source reset) = NOT NAND(d10, d13): high from d10 to d13 (about 0.23 ns at tt, drawn
* core), after the source switches open (d7): no path from VDD, and Di is left to the latch;
* drives two NMOS w=4 and 20 fF of drawn wire
XMRA1 xR d10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA2 xR d13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA3 xR d10 xRn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA4 xRn d13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRIP phir xR VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMRIN phir xR VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* PCHB = NAND(cp, pe), pe = NOT d9: low (bitline precharge on) from the end of the evaluation
* until CLK rises; two gate delays from CLK rising to PCHB rising, so the bitlines are released
* before the wordline (CLK + 0.15 ns). pe buffers the chain from the NAND's wide input. Drives
* the column's PCHB load (pch x2 and wdrv gates, ~15 fF) in about 60 ps with w=2
XMCIP pe d9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMCIN pe d9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCP1 PCHB cp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2 PCHB pe VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1 PCHB cp xC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2 xC pe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- first stage, side P (INP, VBP); side N below is its mirror; each pair is matched ----
* input device: w=8 at minimum length for a fast transfer at the ~0.1 V overdrive of evaluation
* (l=0.3..1 moved the differential no further: Di's floor, not the channel, limits it); its
* threshold mismatch is what the storage cancels
XM1P dip INP s1p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1N din INN s1n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc: five unit MIMs 2.6x2.6 a side (about 77 fF); the source on the top plate, the switched
* plate on the bottom; units so that both sides draw from one common-centroid array
XCCP1 sp pp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCP2 sp pp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCP3 sp pp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCP4 sp pp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCP5 sp pp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCN1 sn pn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCN2 sn pn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCN3 sn pn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCN4 sn pn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCCN5 sn pn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* Cs: one unit (about 15 fF) with the source's own parasitics sets alpha and so the trim gain
* g = n*alpha/A near 0.96, inside 0.92..1.0
XCSP1 sp VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSN1 sn VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* plate switches: w=3 (about 200 ohm) so the plate follows its tap within the storage while the
* charging source pumps it; matched pairs
XMBPP pp phib VBP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBPN pn phib VBN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGPP pp phig VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGPN pn phig VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* source reset: w=4 at minimum length pulls ~100 fF from about 1 V to within ~20 mV of ground in
* the 0.15 ns phir pulse, the same level whatever the last decision, so none survives into the
* storage (w=8 cost 12 uW more at tt for no change in the stored sources)
XMRSP sp phir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSN sn phir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source switch (transmission gate, on while dsb is low / ds high): cuts each device's source
* from its capacitors when storage ends, so the stored source is frozen while the drain stays on
* Di at VDD; nothing is dumped onto Di or the source at either end. lvt NMOS w=4 l=0.35 (its
* source near 1 V: a regular one left ~4 kohm, storage unfinished at its end) and PMOS w=4; both
* pass the stored level near 1 V; matched pairs
XMSSNP s1p ds sp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSSNN s1n ds sn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSSPP s1p dsb sp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSSPN s1n dsb sn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Di precharge: w=3 holds Di at VDD while the storage current (up to ~0.5 mA) flows
XMPDP dip dpb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPDN din dpb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* ---- second stage: clocked NMOS-input latch on dip/din, fired by phil ----
* tail: w=3 pulls the drawn latch (ap/an 8 fF, op/on 15 fF of wire each) down within 0.1 ns
XMT tl phil VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inputs: w=2 l=0.35 (about 6 fF of gate on Di against Di's 7 fF of drawn wire): they pull
* ap / an (8 fF of wire each) down under the input's control before phl2 takes over, which
* halved the hysteresis of w=1 on the drawn loads (1.2 -> 0.5 mV at tt) for a G1 of 1.41
* against 1.54; the pair's mismatch reaches the input divided by G1
XMIP ap dip tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN an din tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair: NMOS w=6 / PMOS w=3: op and on carry about 15 fF of drawn wire each (and
* 4 fF between them); w=2 / 1 sat near its trip point for 0.3 ns on that load (notes/352); w=6 / 3
* resolves a 10 mV read about 0.35 ns after phil at tt and brought the hysteresis to 0.23 mV
XMXP op on ap VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMXN on op an VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMYP op on VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMYN on op VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* reset: all four internal nodes to VDD while phil is low; w=1 restores them (drawn op/on
* about 20 fF) within 0.2 ns
XMR1 op phil VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 on phil VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 ap phil VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 an phil VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* latch completion: two inverters delay phil into phl2 (about 60 ps at tt), which grounds ap
* and an (w=2, a matched pair), so the cross-coupled pair finishes the decision whatever Di has
* fallen to; without it a small input left the latch half-resolved at ss_cold and the SR latch
* kept the previous decision (notes/241). phl2's inverter (1.68 / 3.36, folded) drives about
* 21 fF of drawn wire; minimum inverters left it at 0.55 V within phil (notes/352)
XMLDP1 phlb phil VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLDN1 phlb phil VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLDP2 phl2 phlb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMLDN2 phl2 phlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMAP ap phl2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN an phl2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- latch outputs buffered, then an SR latch of NOR2: Q = NOR(opb, QB), QB = NOR(onb, Q) ----
* One inverter on each latch output (1.68 / 0.84), so op and on carry equal loads whatever Q
* holds (notes/007); it drives the SR latch's NOR (2.5 um of gate) and about 5 fF of drawn wire:
* minimum inverters left a small decision's pulse too weak to flip the SR latch, which kept the
* previous decision (trip-point hysteresis 0.86 against 0.39 mV at tt extracted, notes/354).
* on falls when INP > INN: onb rises, QB falls, Q rises.
XMO1P opb op VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMO1N opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2P onb on VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMO2N onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR2 SR: series PMOS 1.68, NMOS 0.84: drives the calibration logic and ~10 fF of bench load
XMS1P xq1 opb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS2P Q QB xq1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS1N Q opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS2N Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS3P xq2 onb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS4P QB Q xq2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS3N QB onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS4N QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sa_core
*
* ---- chain stages (one small subcircuit each, sized once) ----
* sa_dly: fast stage, about 40 ps at tt into the next stage and one decoder input; 2:1 P/N,
* PMOS at l=0.18 for leakage
.subckt sa_dly A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
.ends sa_dly
* sa_dly2: sa_dly twice as wide, for a tap that drives decoders and 7 to 12 fF of drawn wire
.subckt sa_dly2 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends sa_dly2
* sa_dlyr2: sa_dlyr twice as wide, for a tap that drives decoders and 7 to 12 fF of drawn wire
.subckt sa_dlyr2 A R Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR Y R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA Y A xn VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNR xn R VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends sa_dlyr2
* sa_dlyr: fast stage with a reset, NAND2(A, R): an inverter of A while R is high, forced high
* while R (cr) is low. The forward edge (fall) runs through two series NMOS 1.26 (twice the plain
* stage's); the PMOS only restore (0.42 each): R's pulls the tap high within about 70 ps of CLK
* rising, A's holds it high before the forward edge arrives
.subckt sa_dlyr A R Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR Y R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA Y A xn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNR xn R VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends sa_dlyr
* sa_dlyp: slow rise (even taps rise after CLK falls) through a long PMOS, about 0.2 ns at tt;
* the NMOS is fast, so the chain resets quickly after CLK rises
.subckt sa_dlyp A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sa_dlyp
* sa_dlyn: slow fall (odd taps fall after CLK falls) through a long NMOS, about 0.2 ns at tt;
* the PMOS is fast for the reset
.subckt sa_dlyn A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sa_dlyn
