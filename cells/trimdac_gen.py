#!/usr/bin/env python3
"""Type out cells/trimdac.spice, the 5-bit trim DAC of the sense amplifier's threshold cancellation.

Run from the project root:  python3 cells/trimdac_gen.py > cells/trimdac.spice

The netlist is regular (32 string segments, 96 tap switches, a predecoder), so it is written by
this script rather than by hand; every size and the reason for it is set here.

Structure
  string  32 res_high_po segments of 1 mV between VREFL (tap s0) and VREFH (tap s32); the bench's
          references sit vbmid -+ 16 mV.
  code    k = T[4:0]; a = k mod 4 (T1 T0), b = k div 4 (T4 T3 T2).
  side P  VBP = tap s(k+1) while CALEQ is low, s(k) while CALEQ is high (the half step).
  side N  VBN = tap s(32-k) always.
          CALEQ low (held code):   VBP - VBN = (2k - 31) mV, 2 mV a step over +-31 mV.
          CALEQ high (the search): VBP - VBN = (2k - 32) mV, one 1 mV segment lower.
  path    tap -> one switch onto a group line (4:1 by a, 5:1 on side P) -> one switch onto the
          plate line (8:1 by b): two series switches, each driven from a predecoded line.

Why two predecoded switches and not one switch from a 32-line one-hot decoder, nor the first cut's
five-level binary tree (five series switches were 1.95 of its 2.34 kohm, tau 0.32 ns):
  * tau: two w=6 switches are about 2 x 140 ohm (tt and ss_cold alike: the cold mobility offsets
    the slow process); with R_ref 20 ohm and the string's 200 ohm at mid-scale the DAC's output
    is 480 ohm (the first level is tapered to keep it so at every code, below), and with
    sa_core's plate switch (about 270 ohm) the plate's path is 750 ohm: tau = 0.12 ns at tt (dacsettle: 1/(2 pi f-3dB) at the plate with
    its source held), against the window's fifth, 0.18 ns. One w=3 switch a tap would save
    about 140 ohm but put 32 drains on the plate line (the next point).
  * junction charge on the plate line: 8 drains here (8 second-level switches a side, the same on
    both sides) against 32 or 33 for the one-hot decoder, whose plate line would carry about
    100 fF of junctions and gate overlap (more than Cc: tau up, and a line capacitance that
    follows the code's tap voltages with the junctions' nonlinearity). The group line behind the
    first switch carries 6 more (5 first-level + 1 second-level; side N gets a dummy so both
    match). Every line sees the same junctions on both sides, and the code changes while the
    plates are off their lines (phib low), so the lines' charge settles before the plates return.
  * decoder: 4 + 5 + 8 predecoded lines (23 small static CMOS gates) against 64 or more final
    gates for one-hot decoding; fewer leaking gates and a quarter of the devices to simulate.
  * the half step costs only the five P-side position lines (lop0..lop4): the group index never
    carries, because side P's group line reaches one tap further (taps 4b .. 4b+4).

Half step and its sign (calfsm's rule): a higher VBP - VBN acts like a positive input (Q = 1, "the
code is too high"); calfsm keeps a bit while the majority says Q = 0, so the search ends on the
largest code whose decision is 0. With the decision Q = 1 when r(k) + d > 0, where
r(k) = vos + g*(2k - 31) mV is the residual that the held code leaves and d the search's shift
(d = g*(-1 mV) here), the search ends at k with r(k) - g < 0 <= r(k+1) - g = r(k) + g, so
-g <= r(k) < g: the held code is the nearest. The opposite sign (+1 mV) would leave r in
[-3g, -g). So VBP is one segment LOWER while CALEQ is high.
"""

NBITS = 5
NCODES = 2 ** NBITS          # 32 codes
NSEG = NCODES                # 32 segments: 33 taps s0 .. s32 (the half step's extra segment)
NGRP = 8                     # groups of 4 codes (T4 T3 T2)
NPOS = 4                     # positions in a group (T1 T0)

# ---- string ------------------------------------------------------------------------------------
# Each segment is four res_high_po_5p73, l=0.5, in parallel.
#   w = 5.73 um: the widest fixed-width kit device, so its head resistance is the least; the kit
#     model gives about 101 ohm a device at tt (95 ohm at ss_cold).
#   four in parallel: about 25 ohm a segment, so the mid-string Thevenin resistance a tap sees is
#     8 x 25 = 200 ohm (plus the references' 20 ohm halves), a quarter of the path; the four heads'
#     mismatch averages. 32 mV / (32 x 25 ohm + 2 x 20 ohm) = 38 uA of string current at tt; the
#     references' 20 ohm take 4.8 % of the span (a segment is 0.953 mV at the taps). Three in
#     parallel took 3.6 % but left tau 0.145 ns at mid-scale (the string's own capacitance: the
#     resistors' 1.6 fF each to the substrate and three switch junctions a tap).
#   l = 0.5 um: the kit minimum; longer only adds body resistance to a segment whose value is free
#     (the references set the volts; the segment only sets the Thevenin resistance and the current).
RES_MODEL = "sky130_fd_pr__res_high_po_5p73"
RES_L = 0.5
RES_PAR = 4

# ---- tap switches ------------------------------------------------------------------------------
# NMOS pass switches, body at VSS, gate at VDD when on, source and drain near 0.13-0.17 V.
#   w = 6 um: about 140 ohm each at tt and at ss_cold (gate at VDD, channel near 0.09 V), so the
#     two in series are 280 ohm. At w=4 (about 200 ohm each) tau at mid-scale was the same
#     (0.123 ns: the plate line's and the taps' junctions grow as the series part shrinks), but
#     the path's resistance, which sets the plate's offset from its tap while the source still
#     pumps at the end of storage, was 145 ohm higher; wider again adds junctions for less.
#   l = 0.15 um: the switches carry no DC current, so their threshold mismatch sets no static
#     error; it only changes the time constant, and the kit minimum keeps that shortest.
SW_W = 6.0
SW_L = 0.15

# ---- first-level switches tapered along the string ---------------------------------------------
# With a one-segment half step the two plates' taps cannot both sit symmetric about the string's
# centre in both modes (held: s(k+1) and s(32-k)), so their string Thevenin resistances differ by
# up to one segment at the end codes (s1 against the VREFH pin: 43 against 20 ohm). Each plate's
# pumped current at the end of storage times that difference is a differential error (0.47 mV at
# tt, 0.8 mV at ff_hot with equal switches, dacsettle). So each first-level switch is sized for
# switch + Thevenin = the same at every tap:
#   w(j) = A (1 + (j - 16) mV / V_OV) / (K - Rth(j)),   K = Rth(16) + A / SW_W
# Rth(j): the string's Thevenin at tap j with the references' stated 20 ohm each; A: a switch's
# resistance times width at tt; V_OV: its resistance rises about 1/V_OV a volt of channel, so a
# tap 16 mV up the string needs a slightly wider switch. V_OV = 1.15 V gives the least mismatch at
# the hot corners, where the plates pump the most (tt alone is best at 0.86 V). The path from a
# plate line to its reference then differs between the sides by at most 2.6 ohm at tt, 9.1
# ss_cold, 3.3 sf_hot and 2.7 ff_hot (9.6 at code 8 there) over codes 0, 1, 4, 8, 15, 16, 24, 30,
# 31 in both modes, against 14 to 20 ohm with equal switches (an op probe of trimdac alone with
# 1 uA into each plate line). The end taps' switches are the narrowest (w about 2.4).
R_REF = 20.0          # the references' stated output impedance, each
R_SEG = 25.2          # a segment at tt (four res_high_po_5p73 l=0.5 in parallel)
A_SW = 800.0          # ohm x um of a switch at tt, gate at VDD, channel near 0.09 V
V_OV = 1.15           # chosen for the hot corners (see above)


def rth(j):
    """The string's Thevenin resistance at tap j, references included."""
    lo = R_REF + j * R_SEG
    hi = R_REF + (NSEG - j) * R_SEG
    return lo * hi / (lo + hi)


K_PATH = rth(NSEG // 2) + A_SW / SW_W


def sw_w(j):
    """Width of the first-level switch on tap j (SW_W at mid-string)."""
    return round(A_SW * (1 + (j - NSEG / 2) * 1e-3 / V_OV) / (K_PATH - rth(j)), 2)

# ---- logic: complements and predecoder ----------------------------------------------------------
# Static CMOS, PMOS pfet_01v8_hvt (the kit's standard cells' choice: a tenth of the standard
# device's off current) for the least leakage in a block that is static between code changes.
# A code lands 0.3-0.4 ns after CLK falls (calfsm's flip-flops); every switch gate is three gate
# levels from T[4:0] (complement, NAND, driver), about 0.2 ns at tt and 0.3 ns at ss_cold, inside
# the 0.8 ns (tt) and 1.1 ns (ss_cold) from CLK fall to the start of storage.
#   complement inverters: pfet 1.26, nfet 0.63: each T_b and its complement drive up to seven
#     NAND inputs (~15 fF), edges about 60 ps at tt.
#   NAND2/NAND3 internal gates: nfet 0.84 (two or three in series), pfet 0.84: each drives one
#     gate input (~3 fF).
#   drivers (INV of lo and hi, NAND2 of lop): each lo/lop line drives 8 switch gates of w=6
#     (8 x ~9 fF with overlap) plus its wire: pfet 2.52 (one or two in parallel), nfet 1.26 in the
#     inverter (2.52 in series in the NAND2); dacsettle: VBP crosses half way 85 ps after the
#     code at tt.
INV_WP, INV_WN = 1.26, 0.63
G_WP, G_WN = 0.84, 0.84
D_WP, D_WN, D_WNS = 2.52, 1.26, 2.52
LG = 0.15        # kit minimum: speed; leakage is set by the hvt PMOS and the minimum widths

# ---- estimated wire loads (until the DAC is drawn) ---------------------------------------------
# metal 1/2 at minimum width with neighbours on both sides: 0.15 fF a micron (area about
# 0.04 fF/um plus fringe and side coupling), on the planned floor plan:
#   tap line s_j:  8 um from the string's contact to its switches in the switch columns -> 1.2 fF
#   group line:    12 um along its 5 (P) or 4 + dummy (N) first-level switches         -> 1.8 fF
#   plate line:    16 um along the 8 second-level switches, then 44 um to sa_core's
#                  plate switch (the DAC sits beside the core)                         -> 9.0 fF
WIRE_FF_PER_UM = 0.15
L_TAP, L_GRP, L_PLATE = 8, 12, 60


def mos(name, d, g, s, b, model, w, l):
    """One kit MOS with junction areas for a single finger (0.29 um diffusion each side)."""
    a = round(w * 0.29, 3)
    p = round(2 * (w + 0.29), 3)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={a:g} as={a:g} pd={p:g} ps={p:g}")


def tap(j):
    """Name of string tap j: the two ends are the reference pins themselves."""
    if j == 0:
        return "VREFL"
    if j == NSEG:
        return "VREFH"
    return f"s{j}"


def lit(bit, val):
    """The literal of code bit `bit` that is high when the bit equals val."""
    return f"T{bit}" if val else f"T{bit}B"


def inv(name, y, a, wp, wn):
    return [mos(f"XM{name}P", y, a, "VDD", "VDD", "pfet_01v8_hvt", wp, LG),
            mos(f"XM{name}N", y, a, "VSS", "VSS", "nfet_01v8", wn, LG)]


def nand(name, y, ins, wp, wn):
    """Static CMOS NAND: parallel PMOS, series NMOS (input 0 nearest the output)."""
    L = [mos(f"XM{name}P{i}", y, x, "VDD", "VDD", "pfet_01v8_hvt", wp, LG)
         for i, x in enumerate(ins)]
    nodes = [y] + [f"x{name}_{i}" for i in range(1, len(ins))] + ["VSS"]
    L += [mos(f"XM{name}N{i}", nodes[i], x, nodes[i + 1], "VSS", "nfet_01v8", wn, LG)
          for i, x in enumerate(ins)]
    return L


def logic(L):
    L.append("* complements of the code bits and of CALEQ")
    for b in range(NBITS):
        L += inv(f"I{b}", f"T{b}B", f"T{b}", INV_WP, INV_WN)
    L += inv("IC", "CALEQB", "CALEQ", INV_WP, INV_WN)
    L.append("* lo_a (a = T1 T0): high for code positions a; drives side N's first-level switches")
    for a in range(NPOS):
        L += nand(f"LO{a}", f"lob{a}", [lit(1, a >> 1), lit(0, a & 1)], G_WP, G_WN)
        L += inv(f"LD{a}", f"lo{a}", f"lob{a}", D_WP, D_WN)
    L.append("* hi_b (b = T4 T3 T2): high for group b; drives one second-level switch a side")
    for b in range(NGRP):
        L += nand(f"HI{b}", f"hib{b}", [lit(4, b >> 2), lit(3, (b >> 1) & 1), lit(2, b & 1)],
                  G_WP, G_WN)
        L += inv(f"HD{b}", f"hi{b}", f"hib{b}", D_WP, D_WN)
    L.append("* lop_i (side P's position i = a + not CALEQ, 0..4):")
    L.append("*   lop_i = CALEQ.[a = i] + CALEQB.[a = i-1] = NAND2(NAND3(CALEQ, [a=i]), "
             "NAND3(CALEQB, [a=i-1]))")
    for i in range(NPOS + 1):
        terms = []
        if i < NPOS:          # search: position a itself
            terms.append(("S", ["CALEQ", lit(1, i >> 1), lit(0, i & 1)]))
        if i > 0:             # held code: one tap further up
            terms.append(("H", ["CALEQB", lit(1, (i - 1) >> 1), lit(0, (i - 1) & 1)]))
        outs = []
        for tag, ins in terms:
            L += nand(f"LP{i}{tag}", f"lp{i}{tag.lower()}", ins, G_WP, G_WN)
            outs.append(f"lp{i}{tag.lower()}")
        if len(outs) == 2:
            L += nand(f"LPD{i}", f"lop{i}", outs, D_WP, D_WNS)
        else:
            L += inv(f"LPD{i}", f"lop{i}", outs[0], D_WP, D_WN)


def switches(L):
    L.append(f"* side P: group line gp_b joins taps s(4b) .. s(4b+4), position i on lop_i; "
             f"the group onto VBP on hi_b")
    for b in range(NGRP):
        for i in range(NPOS + 1):
            L.append(mos(f"XMPA{b}_{i}", f"gp{b}", f"lop{i}", tap(4 * b + i), "VSS",
                         "nfet_01v8", sw_w(4 * b + i), SW_L))
        L.append(mos(f"XMPB{b}", "VBP", f"hi{b}", f"gp{b}", "VSS", "nfet_01v8", SW_W, SW_L))
    L.append("* side N: code k = 4b + a puts tap s(32-k) on VBN. Group line gn_G (G = 7 - b) joins")
    L.append("* taps s(4G+1) .. s(4G+4), position I = 3 - a on lo_a; onto VBN on hi_(7-G). A dummy")
    L.append("* switch (gate at VSS) on each group line matches side P's fifth first-level drain.")
    for G in range(NGRP):
        for I in range(NPOS):
            L.append(mos(f"XMNA{G}_{I}", f"gn{G}", f"lo{3 - I}", tap(4 * G + I + 1), "VSS",
                         "nfet_01v8", sw_w(4 * G + I + 1), SW_L))
        L.append(mos(f"XMND{G}", f"gn{G}", "VSS", tap(4 * G), "VSS", "nfet_01v8", sw_w(4 * G),
                     SW_L))
        L.append(mos(f"XMNB{G}", "VBN", f"hi{7 - G}", f"gn{G}", "VSS", "nfet_01v8", SW_W, SW_L))


def wires(L):
    c = WIRE_FF_PER_UM
    L.append(f"* estimated wire loads, {c:g} fF/um: tap lines {L_TAP} um ({c * L_TAP:g} fF), "
             f"group lines {L_GRP} um ({c * L_GRP:g} fF),")
    L.append(f"* plate lines {L_PLATE} um ({c * L_PLATE:g} fF); removed once the DAC is drawn "
             "and extracted")
    for j in range(1, NSEG):
        L.append(f"CW{tap(j)} {tap(j)} VSS {c * L_TAP:g}f")
    for b in range(NGRP):
        L.append(f"CWgp{b} gp{b} VSS {c * L_GRP:g}f")
        L.append(f"CWgn{b} gn{b} VSS {c * L_GRP:g}f")
    L.append(f"CWVBP VBP VSS {c * L_PLATE:g}f")
    L.append(f"CWVBN VBN VSS {c * L_PLATE:g}f")


def netlist():
    L = [
        "* trimdac: 5-bit trim DAC of the sense amplifier's threshold cancellation, with the half step.",
        "* GENERATED by cells/trimdac_gen.py (python3 cells/trimdac_gen.py > cells/trimdac.spice);",
        "* do not edit by hand: change the script, whose comments give the reason for each size.",
        "* Drives the two plate lines of sa_core (VBP, VBN); each plate (Cc, about 75 fF) is switched",
        "* onto its line for storage and pumps Cc times its source's rise into it a cycle, which the",
        "* references sink through the string (no reservoir capacitor).",
        "* A res_high_po string of 32 segments of 1 mV spans VREFL..VREFH (references vbmid -+ 16 mV",
        "* through their buffers' impedance); taps s0 (= VREFL) .. s32 (= VREFH).",
        "* Code k = T[4:0]. VBN = s(32-k). VBP = s(k+1) with CALEQ low, s(k) with CALEQ high:",
        "*   CALEQ low (code held):   VBP - VBN = (2k - 31) mV, 2 mV a step; higher code, higher VBP",
        "*   CALEQ high (the search): VBP - VBN = (2k - 32) mV, half a code step lower.",
        "* Sign of the half step: a higher VBP - VBN decides like a positive input (Q = 1: the code is",
        "* too high) and calfsm ends on the largest code deciding 0, so searching half a step low",
        "* ends on the code whose held residual is within +-g (the nearest); half a step high would",
        "* leave it between -3g and -g.",
        "* Each plate line reaches its tap through two NMOS switches: tap -> group line (position",
        "* a = T1 T0) -> plate line (group b = T4 T3 T2), driven by a static CMOS predecoder; the code",
        "* changes while the plates are grounded (calfsm acts on CLK falling) and every switch gate",
        "* settles within three gate delays.",
        "* Ports: VREFL VREFH T4 T3 T2 T1 T0 CALEQ VBP VBN VDD VSS",
        ".subckt trimdac VREFL VREFH T4 T3 T2 T1 T0 CALEQ VBP VBN VDD VSS",
        "*",
        f"* ---- string: {NSEG} segments, each {RES_PAR} x {RES_MODEL} l={RES_L:g} in parallel "
        "(about 25 ohm at tt) ----",
        "* 5.73 um wide (widest fixed width: least head resistance), minimum length, four in parallel",
        "* for a 200 ohm mid-string Thevenin resistance and averaged head mismatch; 38 uA at tt.",
    ]
    for k in range(1, NSEG + 1):
        for r in range(RES_PAR):
            L.append(f"XR{k}{'abcd'[r]} {tap(k - 1)} {tap(k)} VSS {RES_MODEL} l={RES_L:g}")
    L += [
        "*",
        "* ---- predecoder: static CMOS, hvt PMOS (least leakage), three gate levels to every "
        "switch ----",
        f"* complements pfet {INV_WP:g} / nfet {INV_WN:g} (fan-out up to seven NAND inputs); "
        f"NAND gates pfet {G_WP:g} / nfet {G_WN:g}",
        f"* (one gate input each); drivers pfet {D_WP:g} / nfet {D_WN:g} (NAND2 drivers nfet "
        f"{D_WNS:g} in series): 8 switch gates a line.",
    ]
    logic(L)
    L += [
        "*",
        f"* ---- tap switches: NMOS l={SW_L:g}, body at VSS; second level w={SW_W:g}, first level "
        f"w={sw_w(0):g} (ends) to {sw_w(16):g} (mid) ----",
        "* w=6: about 140 ohm each (tt, ss_cold); two in series with R_ref, the string and sa_core's",
        "* plate switch give tau = 0.12 ns at mid-scale (tt), under a fifth of the 0.9 ns storage window.",
        "* First level tapered: switch + string Thevenin the same at every tap, so both plates' paths",
        "* match in both modes (the generator gives the rule).",
        "* l=0.15: no DC current flows, so Vth mismatch sets no static error; minimum length is fastest.",
    ]
    switches(L)
    L.append("*")
    wires(L)
    L += ["", ".ends trimdac"]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    import sys
    sys.stdout.write(netlist())
