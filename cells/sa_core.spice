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
* the clock stays low). Times at tt from CLK falling through VDD/2, from a nominal run of this
* cell alone at 250 MHz with vbmid = 0.09 V (ss_cold about 1.4 times later):
*   0.07   phib falls: the plates leave their taps; dpb rises (0.22): Di precharge off
*   0.20   dsb falls: the source switches close; 0.29 phig rises: each plate steps from Vb to
*          ground, its source drops alpha*Vb and each device moves charge from Di onto it
*   0.59   phil fires the NMOS-input latch on Di+/Di- (G1 about 3.2 there); two gate delays
*          later phl2 grounds the latch's inner nodes so it completes a small decision even as Di
*          falls; the SR latch takes Q
*   0.62   dsb rises (d13): the evaluation ends; PCHB falls (0.69): the bitlines precharge
*   0.74   phir resets both sources fully to VSS (source switches open, so no path from VDD and
*          Di is left alone; plates grounded); the same level every cycle, so no decision is kept
*   0.94   phig opens; 1.05 phib closes: the plates go to their taps VBP/VBN; Di precharge is on
*          again from d16, phil ends at d18
*   1.06   st rises: storage; the source switches close and each source charges from VSS through
*          its device from Di (held at VDD) until the device nearly turns off, storing its
*          threshold with the plate at Vb
*   2.05   st falls after the fixed window (four slow stages), or when CLK rises (the guard: a
*          read is never stored; at ss_cold the guard ends it, 1.25 ns into storage at 250 MHz):
*          the source switches open and the sources are frozen
*   CLK high: PCHB rises; the bitlines are read onto INP/INN; the frozen sources do not follow.
* Leakage: every PMOS that is off while the clock is stopped in precharge is at l >= 0.18 (a
* minimum-length PMOS leaks about 115 nA/um at ff_hot, one at l = 0.18 about 3.6 nA/um).
* Estimated wire loads: none. The core is drawn (layout/sa_core_layout.py); every row of the
* sign-off simulates its extracted netlist in place of this schematic.
* Sizes in um. ad/as/pd/ps: single finger, 0.29 um diffusion each side.
.subckt sa_core INP INN VBP VBN CLK PCHB Q QB VDD VSS
*
* ---- clock input: CLK -> c (= CLK inverted, rises at CLK fall) -> ck (= CLK buffered) ----
* 2:1 P/N; c drives the chain's first stage and four gate inputs (~10 fF)
XMI1P c CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMI1N c CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* cp = CLK inverted again, for PCHB's NAND input alone (keeps c light and fast)
XMI3P cp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMI3N cp CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck drives two NOR inputs (~4 fF)
XMI2P ck c VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMI2N ck c VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
*
* ---- delay chain from c: odd taps fall after CLK falls, even taps rise; d1..d19 about 40 ps a
* stage at tt; d20..d23 are the slow stages of the storage window (about 0.22 ns each: slow edge
* forward, fast edge for the reset after CLK rises) ----
XD1 c d1 VDD VSS sa_dly
XD2 d1 d2 VDD VSS sa_dly
XD3 d2 d3 VDD VSS sa_dly
XD4 d3 d4 VDD VSS sa_dly
XD5 d4 d5 VDD VSS sa_dly
XD6 d5 d6 VDD VSS sa_dly
XD7 d6 d7 VDD VSS sa_dly
XD8 d7 d8 VDD VSS sa_dly
XD9 d8 d9 VDD VSS sa_dly
XD10 d9 d10 VDD VSS sa_dly
XD11 d10 d11 VDD VSS sa_dly
XD12 d11 d12 VDD VSS sa_dly
XD13 d12 d13 VDD VSS sa_dly
XD14 d13 d14 VDD VSS sa_dly
XD15 d14 d15 VDD VSS sa_dly
XD16 d15 d16 VDD VSS sa_dly
XD17 d16 d17 VDD VSS sa_dly
XD18 d17 d18 VDD VSS sa_dly
XD19 d18 d19 VDD VSS sa_dly
XD20 d19 d20 VDD VSS sa_dlyp
XD21 d20 d21 VDD VSS sa_dlyn
XD22 d21 d22 VDD VSS sa_dlyp
XD23 d22 d23 VDD VSS sa_dlyn
XD24 d23 d24 VDD VSS sa_dly
*
* ---- phase decoders. NOR2(odd tap a, even tap b) is high from tap a to tap b; NAND2(c, odd tap
* b) is low from CLK fall to tap b; NAND2(c, even tap b) is low from tap b until CLK rises.
* Series devices are twice the parallel ones; PMOS at l=0.18 (leakage). ----
* dsb (source switches on while low) = NOT((d2 AND d13) OR st), one AOI21 gate: low from d2
* (after the Di precharge has let go) to d13 (the end of the evaluation), and again while st is
* high. Drives two PMOS w=4 and the ds inverter (~8 fF)
XMDSP1 xDS d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMDSP2 xDS d13 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMDSP3 dsb st xDS VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMDSN1 dsb d2 xDN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSN2 xDN d13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSN3 dsb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* st (storage window): NOR3(d19, d24, CLK): d19 .. d24 (about 1.0 ns at tt) and only while CLK
* is low (the guard: a read is never stored; CLK itself, not ck, so that the guard ends storage
* two gate delays after CLK rises, before the wordline); drives one AOI input; series PMOS 2.52 so
* that storage starts within 10 ps of d19
XMSP1 xS1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMSP2 xS2 d19 xS1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMSP3 st d24 xS2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMSN1 st CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2 st d19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN3 st d24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dpb (Di precharge off while high): NOR(ck, d16): from CLK fall until the latch has resolved
* (d16, after the source switches opened at d13); drives two PMOS w=3 (~6 fF)
XMPP1 xP ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP2 dpb d16 xP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPN1 dpb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPN2 dpb d16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phig (plates to ground): NOR(d3, d18), so the plates stay grounded while phir resets the
* sources (a floating plate would be dragged below ground); drives two NMOS w=3 (~8 fF)
XMGP1 xG d3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMGP2 phig d18 xG VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMGN1 phig d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2 phig d18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phil (fires the latch): NOR(d11, d18): about 0.3 ns into the transfer (G1 about 3.4 at tt),
* held through the source reset so that a small input resolves fully before the latch resets;
* drives the tail and four reset PMOS
XMLP1 xL d11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLP2 phil d18 xL VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLN1 phil d11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLN2 phil d18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phir (source reset) = NOT NAND(d14, d17): high from d14 to d17 (about 0.15 ns at tt), after
* the source switches open (d13): no path from VDD, and Di is left to the latch. The NAND is
* small; the inverter drives two NMOS w=4 (~11 fF)
XMRA1 xR d14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA2 xR d17 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA3 xR d14 xRn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRA4 xRn d17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRIP phir xR VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMRIN phir xR VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* phib (plates to their taps): NAND(c, d19) is low from CLK fall to d19: the tap switches open
* four gate delays before phig closes (d3) and close one stage after phig opens (d18, 77 ps at
* ff_hot): break before make both ways; drives two NMOS w=3
XMBP1 phib c VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMBP2 phib d19 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMBN1 phib c xB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMBN2 xB d19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* PCHB = NAND(cp, pe), pe = NOT d13: low (bitline precharge on) from the end of the evaluation
* until CLK rises; two gate delays from CLK rising to PCHB rising, so the bitlines are released
* before the wordline (CLK + 0.15 ns). pe buffers the chain from the NAND's wide input. Drives
* the column's PCHB load (pch x2 and wdrv gates, ~15 fF) in about 60 ps with w=2
XMCIP pe d13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMCIN pe d13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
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
* ds = NOT dsb for the switches' NMOS
XMSIP ds dsb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMSIN ds dsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Di precharge: w=3 holds Di at VDD while the storage current (up to ~0.5 mA) flows
XMPDP dip dpb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPDN din dpb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* ---- second stage: clocked NMOS-input latch on dip/din, fired by phil ----
* tail: w=2 resolves within 0.15 ns at ss_cold
XMT tl phil VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inputs: w=1 l=0.35 (0.35 um2, about 3 fF of gate on Di, so C_Di stays small); its pair
* mismatch reaches the input divided by G1
XMIP ap dip tl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN an din tl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pair: w=1 NMOS / w=1 PMOS, regeneration ~40 ps into the buffers
XMXP op on ap VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXN on op an VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYP op on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN on op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: all four internal nodes to VDD while phil is low; w=0.5 restores them within 0.2 ns
XMR1 op phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 on phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 ap phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 an phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* latch completion: two minimum inverters delay phil into phl2 (about 60 ps at tt), which
* grounds ap and an (w=1, a matched pair), so the cross-coupled pair finishes the decision
* whatever Di has fallen to; without it a small input left the latch half-resolved at ss_cold and
* the SR latch kept the previous decision (notes/241)
XMLDP1 phlb phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLDN1 phlb phil VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLDP2 phl2 phlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLDN2 phl2 phlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAP ap phl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN an phl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- latch outputs buffered, then an SR latch of NOR2: Q = NOR(opb, QB), QB = NOR(onb, Q) ----
* One minimum inverter on each latch output, so op and on carry equal loads whatever Q holds
* (notes/007). on falls when INP > INN: onb rises, QB falls, Q rises.
XMO1P opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO1N opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2P onb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2N onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
