* sa_core: double-tail latched sense amplifier with dynamic offset cancellation on per-side
* source capacitors, its non-overlap phase generator and the bitline precharge clock PCHB.
* Ports: INP INN VBP VBN CLK PCHB Q QB VDD VSS. INP on BLM, INN on BLMB; Q=1 when INP > INN.
* PCHB is an output (low = bitline precharge on), loaded by pch x2 and wdrv through the column.
*
* First stage, per side (P shown; N the same on INN, VBN):
*   M1P (gate INP) drain mdp, source sp; CcP between sp (top plate) and the plate pp (bottom);
*   CsP from sp to VSS sets alpha = Cc/(Cc + Cs + Cpar); plate switches: pp->VBP (phib),
*   pp->VSS (phig), break-before-make; source reset sp->VSS (phir); PMOS drain switch mdp->dip
*   (dsb low = on); drain-source short mdp->sp while the drain switch is open; Di precharge
*   PMOS (dpb low = on); C_Di on dip.
* Cycle, with times at tt measured from CLK falling through VDD/2 (benches/offset.sp, nominal
* run, 250 MHz); each phase comes from a tap of one delay chain started by CLK falling, so none
* depends on how long the clock stays low:
*   0.10   phib opens (plates leave their taps); Di precharge off            (evaluation starts)
*   0.25   phig closes: each plate steps from Vb to ground and its source drops alpha*Vb
*   0.35   the drain switches close (phie): each device moves charge from Di onto its source
*   0.70   phil fires the NMOS-input latch on Di+/Di-; the SR latch takes Q, QB by about 1.1
*   1.05   the evaluation ends (d18): drain switches open, Di precharge on, PCHB falls
*   1.15   phir resets both sources to VSS (drain switches open: no path from VDD; plates grounded)
*   1.35   phig opens; 1.45 phil ends (d24): the latch resets, having resolved even a small input;
*          1.5 phib closes: plates on their taps VBP/VBN
*   1.6    storage: the drain switches close; each source charges through its device from Di (held
*          at VDD) until the device nearly turns off, storing its threshold with the plate at Vb
*   2.3    storage ends (d30): drain switches open, each drain is shorted to its source, and the
*          sources are frozen until the next evaluation
*   CLK high: PCHB rises, the bitlines are read onto INP/INN; the sources do not follow.
* At ss_cold the chain is about 1.4 times slower: storage then reaches CLK rising at 250 MHz and the
* CLK-fall-to-Q part of the access time exceeds its 1.0 ns share (see signoff/pending).
* Sizes in um. ad/as/pd/ps of every device: single finger, 0.29 um diffusion each side.
.subckt sa_core INP INN VBP VBN CLK PCHB Q QB VDD VSS
* length of the weak device in the five slow stages d26..d30 that set the storage window
.param lwns=0.6 lwps=0.5
*
* ---- clock input: CLK -> c (= CLK inverted, rises at CLK fall) -> ck (= CLK buffered) ----
* 2:1 P/N for a balanced inverter; c drives the chain's first stage and four gates (~12 fF)
XMI1P c CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMI1N c CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck drives one NOR input only: minimum
XMI2P ck c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2N ck c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- delay chain from c: d1..d25 fast (about 50 ps a stage at tt), d26..d30 slow (about 150 ps a
* stage) for the storage window. Odd stages fall slowly after CLK falls (weak NMOS), even stages
* rise slowly (weak PMOS); the strong devices reset the chain within 0.4 ns of CLK rising. ----
XMD1P d1 c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1N d1 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4P d4 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4N d4 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD5P d5 d4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD5N d5 d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD6P d6 d5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD6N d6 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD7P d7 d6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD7N d7 d6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD8P d8 d7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD8N d8 d7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD9P d9 d8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD9N d9 d8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD10P d10 d9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD10N d10 d9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD11P d11 d10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD11N d11 d10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD12P d12 d11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD12N d12 d11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD13P d13 d12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD13N d13 d12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD14P d14 d13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD14N d14 d13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD15P d15 d14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD15N d15 d14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD16P d16 d15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD16N d16 d15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD17P d17 d16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD17N d17 d16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD18P d18 d17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD18N d18 d17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD19P d19 d18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD19N d19 d18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD20P d20 d19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD20N d20 d19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD21P d21 d20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD21N d21 d20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD22P d22 d21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD22N d22 d21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD23P d23 d22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD23N d23 d22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD24P d24 d23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD24N d24 d23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD25P d25 d24 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD25N d25 d24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD26P d26 d25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lwps} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD26N d26 d25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD27P d27 d26 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD27N d27 d26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lwns} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD28P d28 d27 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lwps} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD28N d28 d27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD29P d29 d28 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD29N d29 d28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lwns} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD30P d30 d29 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={lwps} ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD30N d30 d29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- phase decoders: NOR2(odd tap a, even tap b) is high from tap a to tap b; NAND2(c, even
* tap b) is low from tap b until CLK rises. Series devices are twice the parallel ones. ----
* phig (plates to ground): d3..d22, so the plates stay grounded while phir resets the sources
* (a floating plate would be dragged below ground); drives two NMOS w=3
XMGP1 xG d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMGP2 phig d22 xG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMGN1 phig d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2 phig d22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phie (drain switches on for the transfer): d3..d18, the evaluation; drives one NOR input
XMEP1 xE d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEP2 phie d18 xE VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN1 phie d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN2 phie d18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* phil (fires the latch): d15..d24, twelve stages (about 0.4 ns) after phig so the transfer has
* settled to most of its differential, and held to d24 (about 0.75 ns) so that a small input
* resolves fully before the reset (ending at d18 cut it off unresolved and the SR latch kept its
* old state; notes/008); drives the tail w=2 and four reset PMOS w=0.5 (~8 fF)
XMLP1 xL d15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLP2 phil d24 xL VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLN1 phil d15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLN2 phil d24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* dpb (Di precharge off while high): CLK fall..d18; drives two PMOS w=1.5 (~4 fF)
XMPP1 xP ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP2 dpb d18 xP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPN1 dpb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPN2 dpb d18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phir (source reset): d19..d22, after the drain switches open (d18): no path from VDD
XMRP1 xR d19 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMRP2 phir d22 xR VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMRN1 phir d19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRN2 phir d22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* st (storage window): d25..d30, from the plates reaching their taps through the five slow stages
* (about 0.8 ns at tt); one NOR input: minimum
XMSP1 xS d25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSP2 st d30 xS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSN1 st d25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2 st d30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dsb (drain switches on while low) = NOR(phie, st); drives two PMOS w=2 and two NMOS (~6 fF)
XMDSP1 xDS phie VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSP2 dsb st xDS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDSN1 dsb phie VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDSN2 dsb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phib (plates to their taps): NAND(c, d25) is low from CLK fall to d25, so the tap switches open
* three stages before phig closes (d3) and close three stages after phig opens (d22): break
* before make both ways; drives two NMOS w=1
XMBP1 phib c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBP2 phib d25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN1 phib c xB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMBN2 xB d25 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* PCHB = NAND(c, d18): low (bitline precharge on) from d18 until CLK rises; two gate delays from
* CLK rising to PCHB rising, so the bitlines are released before the wordline (CLK + 0.15 ns).
* Sized to drive the column's PCHB load (pch x2 and wdrv gates, ~15 fF) in about 50 ps
XMCP1 PCHB c VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCP2 PCHB d18 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN1 PCHB c xC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN2 xC d18 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* ---- first stage, side P (INP, VBP); side N below is its mirror; each pair is matched ----
* input device: w=8 at minimum length for a fast transfer at the ~0.1 V overdrive of evaluation
* (w=3..6 at l=0.3..0.5 left the transfer a quarter done at latch fire); its threshold mismatch
* is what the storage cancels
XM1P mdp INP sp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1N mdn INN sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc: 6x6 MIM (about 75 fF); the source on the top plate, the switched plate on the bottom
XCCP sp pp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCCN sn pn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Cs: 2.6x2.6 MIM (about 14 fF) with the source's own parasitics sets alpha and so the trim gain
* g = n*alpha near 0.96, inside 0.92..1.0 with the smaller half-range above 28.5 mV and the
* larger half-range gain times the step under 1 mV (trim at tt: 2x2 gave g = 1.03, 2.5x2.5 0.974
* with a half-range gain of 1.031, 3x3 0.903)
XCSP sp VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCSN sn VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* plate switches: w=3 (about 200 ohm) so the plate (~80 fF) follows its tap within the storage while
* the charging source pumps it; matched pairs
XMBPP pp phib VBP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBPN pn phib VBN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGPP pp phig VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGPN pn phig VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* source reset: w=2 at minimum length pulls ~110 fF to ground within the three-stage phir pulse
XMRSP sp phir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSN sn phir VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drain switch: PMOS passes Di near VDD fully; w=2 is small against the input device's channel
XMDP mdp dsb dip VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN mdn dsb din VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drain-source short while the drain switch is open (dsb high): after storage the floating drain
* would otherwise keep discharging into the source through the device for as long as the access
* lasts, faster on the side with the higher gate (the source would follow the input). Shorted, the
* drain dumps its fixed charge at once and the device carries no current until evaluation. It
* opens (dsb below ~1.7 V) before the drain switch closes (dsb below ~0.9 V). Minimum size: it only
* equalizes ~6 fF within the access; matched pair
XMZP mdp dsb sp VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMZN mdn dsb sn VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Di precharge: w=1.5 holds Di at VDD while the storage current (up to ~0.3 mA) flows
XMPDP dip dpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPDN din dpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* C_Di: 3x3 MIM (about 19 fF) plus ~10 fF of junctions and the latch gate: 1.5x1.5 let Di fall
* onto the sources (DR1's floor) once the dump of the shorted drain adds to the transfer
XCDP dip VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDN din VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
*
* ---- second stage: clocked NMOS-input latch on dip/din, fired by phil ----
* tail: w=2 resolves within 0.15 ns at ss_cold
XMT tl phil VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inputs: w=3 l=0.5 (1.2 um2) for ~6 mV pair mismatch, 1.5 mV referred to the input through G1
XMIP ap dip tl VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIN an din tl VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pair: w=1 NMOS / w=1 PMOS, regeneration ~40 ps into the SR gate
XMXP op on ap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN on op an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYP op on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN on op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: all four internal nodes to VDD while phil is low; w=0.5 restores them within 0.2 ns
XMR1 op phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 on phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 ap phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 an phil VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* ---- latch outputs buffered, then an SR latch of NOR2: Q = NOR(opb, QB), QB = NOR(onb, Q) ----
* One minimum inverter on each latch output, so op and on carry equal loads whatever Q holds (the SR
* gates straight on op/on loaded one side with a grounded stack and the other with a floating one,
* and the latch followed its previous decision; notes/007). on falls when INP > INN: onb rises,
* QB falls, Q rises.
XMO1P opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO1N opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2P onb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2N onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR2 SR: series PMOS 1.68, NMOS 0.84: drives the calibration logic and ~10 fF of bench load
XMS1P xq1 opb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS2P Q QB xq1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS1N Q opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS2N Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS3P xq2 onb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS4P QB Q xq2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS3N QB onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS4N QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sa_core
