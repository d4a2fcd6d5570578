#!/usr/bin/env python3
"""sa_core layout: draws the sense-amplifier core into a GDS from cells/sa_core.spice.

Usage: sa_core_layout.py NETLIST OUT.gds

Every size comes from the netlist when the script runs (analog devices found by instance name,
the phase generator's gates grouped from its devices), so a size change needs no edit here.
Floor plan, bottom to top, mirrored about the axis x = 0 (side P left, side N right):
  MIM row (pins up)   | channel | MIM row (pins down)   Cc and Cs units, A B B A over B A A B
  NMOS row (pins up)  | channel | NMOS row (pins down)  source resets, plate switches;
                                                       input pair A B B A, source switches (N)
  NMOS row (pins up)  | channel | PMOS row (pins down)  latch: input pair (common centroid),
                                                       then a side each: cross-coupled NMOS,
                                                       pulldown and tail half in one diffusion;
                                                       Di precharge in the centre, source
                                                       switches (P), resets and cross-coupled
                                                       PMOS in one diffusion over the NMOS;
                                                       buffers and SR latch outside
  decoder cells (pins up) | channel | chain cells (pins down)   phase generator: compact CMOS
                                                       cells, the chain's stages in chain order
                                                       linked in local interconnect, each
                                                       decoder gate beside its last tap (PG_TAP)
Each row holds diffusion strips with vertical poly gates; every terminal that leaves its strip
rises on a first-metal stub into the channel that the row faces, where each net has a
second-metal track (nets that do not overlap share a track, a net and its mirror image first);
all pins sit on a 0.34 um grid, so facing pins meet exactly or not at all. A net used in more
than one channel rises on a third-metal spine, mirrored nets at mirrored places and each phase
line on a mirrored pair of spines, all of them DI_CLEAR from the Di columns; the MIM channel's
nets rise beside the MIM rows, 1.34 um clear of every capm. Di (the input pair's drains) is
wired locally (draw_di): the input pair's row and the latch's NMOS row are back to back, and
each Di finger pair goes from the input drain across the shared rail to the latch input gate
in second metal, then straight across the latch channel to the Di precharge drain drawn right
above it, with VSS walls beside the Di stubs; each Di net crosses the axis once in third
metal over the rows. Outside its input pair (whose dummies' places hold the tail's halves) the
latch is drawn mirrored, each device whole on its own side; the cross-coupled PMOS stands over
the cross-coupled NMOS, their drains on one straight stub and each finger pair's gates one poly
straight across the latch channel. The latch's nets (ap, an, op, on) cross the axis on channel
tracks (mirrored spans, no shields of their own), and each of their stubs runs to the farther
of the net's and its image's tracks, so a net and its image have like wires. In the phase
generator only the nets that leave a cell reach the channel, on second-metal drops; its nets
that run far (pins more than M3_SPAN apart) take third-metal tracks over the chain row's rails
instead. A chain stage of
more inputs (a chain that resets in parallel) is linked on its input from the stage before where
that input can lead from the rails, its other inputs are pins, and the chain row then has the
decoder row's gap and strap line. Decoder gates take any sizes (contacts on the drawing grid,
unequal fingers' each reaching its local first metal); a gate with no PG_TAP entry (a buffer
after a decoder) sits beside the gate it feeds or that feeds it. Channel tracks are narrow
second metal (0.14 um at a 0.46 um pitch) with pads at their vias.
VSS: the substrate taps under every NMOS row and first-metal edge spines; VDD: the n-well taps
and third-metal edge spines. Rows back to back share their rail.
"""
import itertools
import math
import re
import sys

import klayout.db as db

G = 0.005  # drawing grid, um


def sn(v):
    return round(v / G) * G


# ---------------------------------------------------------------------------- netlist
def parse_netlist(path, top='sa_core'):
    """Devices of subcircuit top, with instances of the file's own subcircuits flattened
    (XD1 + XMP -> XD1.XMP): name -> dict(nets, model, w, l); ports; order of appearance."""
    raw = open(path).read().splitlines()
    lines = []
    for ln in raw:
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:]
        else:
            lines.append(ln)
    params, subs, cur = {}, {}, None
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith('*'):
            continue
        low = s.lower()
        if low.startswith('.subckt'):
            t = s.split()
            cur = subs[t[1]] = dict(ports=t[2:], body=[])
        elif low.startswith('.ends'):
            cur = None
        elif low.startswith('.param'):
            for k, v in re.findall(r'(\w+)\s*=\s*(\S+)', s[6:]):
                params[k] = float(v)
        elif cur is not None and s[0] in 'Xx':
            cur['body'].append(s.split())

    def val(v):
        v = v.strip('{}')
        return params[v] if v in params else float(v)
    devs, order = {}, []

    def expand(sub, prefix, netmap):
        for toks in subs[sub]['body']:
            kv = dict(t.split('=', 1) for t in toks[1:] if '=' in t)
            pos = [t for t in toks[1:] if '=' not in t]
            nets = [netmap.get(n, prefix + n if prefix else n) for n in pos[:-1]]
            model = pos[-1]
            if model in subs:
                expand(model, prefix + toks[0] + '.', dict(zip(subs[model]['ports'], nets)))
                continue
            name = prefix + toks[0]
            devs[name] = dict(name=name, nets=nets, model=model, w=val(kv['w']), l=val(kv['l']))
            order.append(name)
    expand(top, '', {})
    return devs, order, subs[top]['ports']


# ---------------------------------------------------------------------------- layers
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
         m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
         psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
         m1pin=(68, 16), m2pin=(69, 16), m1lbl=(68, 5), m2lbl=(69, 5))

# rule-derived dimensions (um)
LIC = 0.17          # licon, mcon size
SGC = 0.165         # diffusion contact edge to gate edge (at least; pins on the grid)
DIFF_END = 0.06     # diffusion beyond the last contact
DIFF_Y0 = 0.51      # diffusion edge from the rail centre (0.275 from the tap)
IMP_Y = 0.385       # the tap implant meets the device implant here
HEAD_GAP = 0.27     # tallest diffusion to the gate contact's licon
TRACK_H = 0.28      # second-metal track height
TRACK_P = 0.46      # track pitch
TRACK_H_PG = 0.14   # the phase generator's channel: narrow tracks at a wider pitch, so each
TRACK_P_PG = 0.46   # tap sees less of its neighbours (0.32 um apart)
STUB_W = 0.14
SPINE_P = 0.70      # third-metal spine pitch
SPINE_W = 0.34
STRIP_GAP = 0.56    # diffusion gap between strips of one row
WMAX_ANALOG = 2.0   # widest finger in the analog rows
PITCH = 0.34        # every pin on this grid: facing pins meet exactly or not at all
SAME_X = 0.335      # two pins nearer than one grid step stand at the same x
MIM_PINZ = 1.15     # a MIM row's bottom-plate pins: capm edge to the channel
M4_SPINE0 = 0.6     # the MIM block's fourth-metal spines: the first from its widest row's edge
M4_SPINE_P = 0.8    # and their pitch (0.4 um wide, 0.3 um from the fourth-metal lines' ends)
DI_CROSS_Y = 1.2    # the Di crossings' distance from the rail of fin and ln
DI_CLEAR = 2.0      # third-metal spines this far from the Di columns (the extractor's sidewall
                    # coupling reaches 8 um and falls as 1/d)


class Canvas:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell('sa_core')
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.li[layer]).insert(
            db.Box(int(round(sn(x0) * 1000)), int(round(sn(y0) * 1000)),
                   int(round(sn(x1) * 1000)), int(round(sn(y1) * 1000))))

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(
            db.Text(s, db.Trans(int(round(sn(x) * 1000)), int(round(sn(y) * 1000)))))


# ---------------------------------------------------------------------------- strips
class Strip:
    """One diffusion strip: seq = [c0, g1, c1, ..., gk, ck] (contact and gate nets).
    kind 'n'/'p'; w: finger width (one, or one a gate); ls: gate lengths; lvt: low-threshold
    implant. Fingers of unequal width step their diffusion at the contact between them."""

    def __init__(self, kind, seq, w, ls, lvt=False, tag=''):
        self.kind, self.seq, self.ls, self.lvt, self.tag = kind, list(seq), list(ls), lvt, tag
        self.ws = [sn(v) for v in w] if isinstance(w, (list, tuple)) else [sn(w)] * len(ls)
        self.w = max(self.ws)
        self.contacts = self.seq[0::2]
        self.gates = self.seq[1::2]
        self.space(self.ls)

    def space(self, lmax):
        """Contact centres from the left diffusion edge, with the gate lengths lmax between."""
        xs = [DIFF_END + LIC / 2]
        for l in lmax:
            m = math.ceil((LIC / 2 + SGC + l / 2) / PITCH - 1e-6)
            xs.append(xs[-1] + 2 * m * PITCH)
        self.cx = [sn(x) for x in xs]
        self.gx = [sn((a + b) / 2) for a, b in zip(self.cx, self.cx[1:])]
        self.width = sn(self.cx[-1] + LIC / 2 + DIFF_END)

    def space_min(self, lmax):
        """Contact centres at the rules' least distance from each gate (off the pin grid: for
        a strip none of whose terminals is a pin)."""
        xs = [DIFF_END + LIC / 2]
        for l in lmax:
            xs.append(xs[-1] + 2 * sn(LIC / 2 + 0.06 + l / 2 + 0.0024))
        self.cx = [sn(x) for x in xs]
        self.gx = [sn((a + b) / 2) for a, b in zip(self.cx, self.cx[1:])]
        self.width = sn(self.cx[-1] + LIC / 2 + DIFF_END)

    def mirrored(self, netmap=None):
        m = netmap or {}
        seq = [m.get(n, n) for n in reversed(self.seq)]
        st = Strip(self.kind, seq, list(reversed(self.ws)), list(reversed(self.ls)), self.lvt, self.tag)
        gaps = [b - a for a, b in zip(self.cx, self.cx[1:])]
        xs = [self.cx[0]]
        for g in reversed(gaps):
            xs.append(xs[-1] + g)
        st.cx = [sn(x) for x in xs]
        st.gx = [sn((a + b) / 2) for a, b in zip(st.cx, st.cx[1:])]
        st.width = self.width
        return st

    def joined(self, other):
        """This strip and other as one diffusion sharing the contact where they meet."""
        assert self.contacts[-1] == other.contacts[0] and self.kind == other.kind
        st = Strip(self.kind, self.seq + other.seq[1:], self.ws + other.ws, self.ls + other.ls,
                   self.lvt, self.tag + '+' + other.tag)
        gaps = ([b - a for a, b in zip(self.cx, self.cx[1:])] +
                [b - a for a, b in zip(other.cx, other.cx[1:])])
        xs = [self.cx[0]]
        for g in gaps:
            xs.append(xs[-1] + g)
        st.cx = [sn(x) for x in xs]
        st.gx = [sn((a + b) / 2) for a, b in zip(st.cx, st.cx[1:])]
        st.width = sn(st.cx[-1] + LIC / 2 + DIFF_END)
        return st


def fingers(d, nf, first='d'):
    """Contact/gate sequence for device d in nf fingers, starting with its drain or source."""
    dn, g, s = d['nets'][0], d['nets'][1], d['nets'][2]
    a, b = (dn, s) if first == 'd' else (s, dn)
    seq = [a]
    for i in range(nf):
        seq += [g, b if i % 2 == 0 else a]
    return seq


def kind_of(d):
    return 'p' if 'pfet' in d['model'] else 'n'


def nf_for(w, wmax):
    return max(1, int(math.ceil(w / wmax - 1e-9)))


def dev_strip(d, wmax, first='d', nf=None, wscale=1.0):
    nf = nf or nf_for(d['w'] * wscale, wmax)
    return Strip(kind_of(d), fingers(d, nf, first), d['w'] * wscale / nf, [d['l']] * nf,
                 lvt='lvt' in d['model'], tag=d['name'])


def abba_islands(dA, dB, wmax, rail):
    """Interdigitated common-centroid A B B A with shorted dummies at both ends; A and B share no
    net, so each letter is its own island. Returns the strips left to right."""
    n = nf_for(dA['w'], wmax)
    n += n % 2
    wf = dA['w'] / n
    half = n // 2
    # sources at the island ends: each side's drain then has the same contacts (two shared)
    a_left = Strip(kind_of(dA), fingers(dA, half, 's'), wf, [dA['l']] * half, tag=dA['name'])
    # B in two islands like A, so that each side's source has the same four end contacts
    b_mid = Strip(kind_of(dB), fingers(dB, half, 's'), wf, [dB['l']] * half, tag=dB['name'])
    a_right = a_left.mirrored()
    dummy = Strip(kind_of(dA), [rail, rail, rail], wf, [dA['l']], tag='dummy')
    return [dummy, a_left, b_mid, b_mid.mirrored(), a_right, dummy]


def abba_pairs(dA, dB, wmax, rail):
    """A B B A split about the axis, for a pair placed outside a centre group: (left, right)
    pairs from the axis outward: B halves, A halves, shorted dummies."""
    n = nf_for(dA['w'], wmax)
    n += n % 2
    wf = dA['w'] / n
    half = n // 2
    b = Strip(kind_of(dB), fingers(dB, half, 'd'), wf, [dB['l']] * half, tag=dB['name'])
    a = Strip(kind_of(dA), fingers(dA, half, 'd'), wf, [dA['l']] * half, tag=dA['name'])
    dm = Strip(kind_of(dA), [rail, rail, rail], wf, [dA['l']], tag='dummy')
    return [(b.mirrored(), b), (a.mirrored(), a), (dm, dm)]


def abba_shared(dA, dB, rail):
    """A B B A for a pair sharing its source (the latch's input pair on the tail) in two
    islands mirrored about the axis, [dA gA s gB dB] [dB gB s gA dA], so that both drains sit at
    island ends (equal junctions and contacts on both sides); shorted dummy islands at both
    ends."""
    dA_, gA, s = dA['nets'][:3]
    dB_, gB, sB = dB['nets'][:3]
    assert s == sB, 'shared ABBA needs a common source'
    wf = dA['w'] / 2
    l = dA['l']
    half = Strip(kind_of(dA), [dA_, gA, s, gB, dB_], wf, [l] * 2, tag=dA['name'] + dB['name'])
    dummy = Strip(kind_of(dA), [rail, rail, rail], wf, [l], tag='dummy')
    return [dummy, half, half.mirrored(), dummy]


# ---------------------------------------------------------------------------- CMOS gates
RAILS = ('VDD', 'VSS')


def group_gates(devs, names):
    """Union of devices through their non-rail drain/source nets: one group per CMOS gate."""
    parent = {n: n for n in names}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    bynet = {}
    for n in names:
        d = devs[n]
        for net in (d['nets'][0], d['nets'][2]):
            if net not in RAILS:
                bynet.setdefault(net, []).append(n)
    for lst in bynet.values():
        for b in lst[1:]:
            parent[find(b)] = find(lst[0])
    groups = {}
    for n in names:
        groups.setdefault(find(n), []).append(n)
    return sorted(groups.values(), key=lambda g: names.index(g[0]))


def euler_all(ds, gorder):
    """Every contact/gate sequence through the devices ds (one type) with gates in gorder."""
    edges = {d['nets'][1]: d for d in ds}
    if sorted(edges) != sorted(gorder) or len(edges) != len(ds):
        return []
    nodes = sorted(set(n for d in ds for n in (d['nets'][0], d['nets'][2])))
    out = []
    for st in nodes:
        seq, at = [st], st
        for g in gorder:
            a, b = edges[g]['nets'][0], edges[g]['nets'][2]
            if at not in (a, b):
                break
            at = b if at == a else a
            seq += [g, at]
        else:
            out.append(seq)
    return out


def euler_seq(ds, rail, gorder):
    """Contact/gate sequence through all devices ds (one type) with gates in gorder: a path
    over the devices as edges between their drain and source nets, rail ends preferred."""
    edges = {d['nets'][1]: d for d in ds}
    if sorted(edges) != sorted(gorder) or len(edges) != len(ds):
        return None
    nodes = set(n for d in ds for n in (d['nets'][0], d['nets'][2]))
    starts = sorted(nodes, key=lambda n: (n != rail, n))
    for st in starts:
        seq, at = [st], st
        for g in gorder:
            d = edges[g]
            a, b = d['nets'][0], d['nets'][2]
            if at == a:
                at = b
            elif at == b:
                at = a
            else:
                break
            seq += [g, at]
        else:
            return seq
    return None


def gate_strips(devs, group, wmax=None, lead=None):
    """Aligned NMOS and PMOS strips of one CMOS gate: one gate order that both networks can
    follow in one diffusion each, so each slot has one input on both rows. lead: an input
    wanted first, right after both rails' contacts, where the gate allows."""
    ns = [devs[n] for n in group if kind_of(devs[n]) == 'n']
    ps = [devs[n] for n in group if kind_of(devs[n]) == 'p']
    if not ns or not ps:
        # devices of one type only (no CMOS gate): a strip each, laid in one row
        assert len(group) == 1, 'a group of one type only: %s' % group
        st = dev_strip(devs[group[0]], wmax or WMAX_ANALOG, 's' if devs[group[0]]['nets'][2] in RAILS else 'd')
        return (st, None) if ns else (None, st)
    gates = [d['nets'][1] for d in ns]
    best = None
    for perm in itertools.permutations(gates):
        for sN in euler_all(ns, perm):
            for sP in euler_all(ps, perm):
                # in a compact cell no contact place may carry two nets that both leave it
                # (a net on both types needs a strap across the gap; a net of one type alone
                # is joined over its own diffusion)
                both = set(sN[0::2]) & set(sP[0::2])
                clash = sum(a in both and b in both and a != b and a not in RAILS and b not in RAILS
                            for a, b in zip(sN[0::2], sP[0::2]))
                score = (-clash, (sN[1], sN[0], sP[0]) == (lead, 'VSS', 'VDD'),
                         (sN[0] in RAILS) + (sN[-1] in RAILS) + (sP[0] in RAILS) +
                         (sP[-1] in RAILS), sN[0] == 'VSS', sP[0] == 'VDD')
                if best is None or score > best[0]:
                    best = (score, sN, sP)
    assert best, 'no common gate order for %s' % group
    _, sN, sP = best
    # an inverter wider than wmax is folded: [rail in out in rail]
    if wmax and len(ns) == 1 and len(ps) == 1 and max(ns[0]['w'], ps[0]['w']) > wmax:
        nf = nf_for(max(ns[0]['w'], ps[0]['w']), wmax)
        stN = dev_strip(ns[0], wmax, 's', nf)
        stP = dev_strip(ps[0], wmax, 's', nf)
        lmax = [max(ns[0]['l'], ps[0]['l'])] * nf
        stN.space(lmax)
        stP.space(lmax)
        return stN, stP

    def pick(seq, ds, key):
        return [[d[key] for d in ds if d['nets'][1] == g][0] for g in seq[1::2]]
    lN, lP = pick(sN, ns, 'l'), pick(sP, ps, 'l')
    lmax = [max(a, b) for a, b in zip(lN, lP)]
    stN = Strip('n', sN, pick(sN, ns, 'w'), lN, tag='+'.join(group))
    stP = Strip('p', sP, pick(sP, ps, 'w'), lP, tag='+'.join(group))
    # equal contact positions: both strips use the longer gate at each slot for spacing
    stN.space(lmax)
    stP.space(lmax)
    return stN, stP


def join_units(gates):
    """CMOS gates in order, each (NMOS strip, PMOS strip); neighbours joined into one diffusion
    where they meet on the rails (two inverters share one rail contact), turned so they can."""
    units = []
    for stN, stP in gates:
        if stN is None or stP is None:
            units.append((stN, stP))
            continue
        cands = [(stN, stP), (stN.mirrored(), stP.mirrored())]
        if units and None not in units[-1]:
            lN, lP = units[-1]
            hit = [c for c in cands if lN.contacts[-1] == c[0].contacts[0] in RAILS
                   and lP.contacts[-1] == c[1].contacts[0] in RAILS]
            if hit:
                units[-1] = (lN.joined(hit[0][0]), lP.joined(hit[0][1]))
                continue
        # otherwise end on the rails where the gate can, so the next one may join it
        ends = [c for c in cands if c[0].contacts[-1] in RAILS and c[1].contacts[-1] in RAILS]
        units.append(ends[0] if ends else cands[0])
    return units


# ---------------------------------------------------------------------------- rows
class Row:
    """A row of strips of one kind ('n', 'p') or of MIM units ('mim'); face +1: pins up."""

    def __init__(self, kind, face, name='', spread=None):
        self.kind, self.face, self.name = kind, face, name
        self.spread = (spread or {}).get(name, 0)   # extra pin pitches outward
        self.shared = set()      # (x, net) of gates that continue into the facing row
        self.items = []          # (x_left, strip)
        self.units = []          # MIM: (x_left, dev, bottom-plate group id)
        self.pins = []           # (x, net, y_start)
        self.y = 0.0             # rail centre (MOS) or capm base (MIM)
        self.nopin = set()       # nets that leave the row elsewhere, not into its channel

    def place(self, x, st):
        self.items.append((sn(x), st))

    def halfwidth(self):
        xs = [abs(x) for x, st in self.items] + [abs(x + st.width) for x, st in self.items]
        xs += [abs(x) for x, d, _ in self.units] + [abs(x + d['w']) for x, d, _ in self.units]
        return max(xs) if xs else 0.0

    def wmax(self):
        return max([st.w for _, st in self.items] or [0.42])

    def extent(self):
        """Distance from the rail centre (or capm base) to the row's channel-side edge."""
        if self.kind == 'mim':
            return max(d['l'] for _, d, _ in self.units) + MIM_PINZ
        return DIFF_Y0 + self.wmax() + HEAD_GAP + LIC + 0.1 + 0.05


def on_grid(x, st, up=True):
    """Left edge near x that puts the strip's first contact on the pin grid."""
    c = (x + st.cx[0]) / PITCH
    k = math.ceil(c - 1e-6) if up else round(c)
    return sn(k * PITCH - st.cx[0])


def place_mirrored(row, center, pairs, gap=STRIP_GAP, start=0.0):
    start += row.spread * PITCH
    """center: a symmetric group of strips laid left to right about x = 0; pairs: (left, right)
    strips placed outward, the left one a mirror image of the right. Pins stay on the grid."""
    for extra in (0.0, PITCH):
        # an even group whose pins span an odd count of grid steps: one step more at its middle
        xs, x = [], 0.0
        for i, st in enumerate(center):
            if i == len(center) // 2 and len(center) % 2 == 0:
                x += extra
            x = on_grid(x, st)
            xs.append(x)
            x += st.width + gap
        if center:
            c0 = xs[0] + center[0].cx[0]
            c1 = xs[-1] + center[-1].cx[-1]
            shift = -(c0 + c1) / 2
            if abs(shift / PITCH - round(shift / PITCH)) < 1e-6:
                break
    if center:
        assert abs(shift / PITCH - round(shift / PITCH)) < 1e-6, 'centre group off the grid'
        for xv, st in zip(xs, center):
            row.place(xv + shift, st)
        xr = c1 + shift + center[-1].width - center[-1].cx[-1] + gap
    else:
        xr = max(start, gap / 2)
    if center:
        xr += start
    for left, right in pairs:
        g = gap + (0.5 if right.lvt else 0.0)
        xr = on_grid(xr + g - gap, right)
        row.place(xr, right)
        row.place(-xr - left.width, left)
        xr += right.width + g
    return xr


# ---------------------------------------------------------------------------- pins
def mim_pin_x(row, xu, d):
    """Top- and bottom-plate pin x of a MIM unit, mirrored about the axis; the two facing rows
    use opposite sides of the unit's centre so that their pins do not meet."""
    xc = xu + d['w'] / 2
    toward = -1 if xc > 0 else 1          # toward the axis in the lower row, away in the upper
    s = toward if row.face > 0 else -toward
    return sn(xc + s * PITCH), sn(xc + s * 3 * PITCH)


def row_pins(row):
    """Pins of a row as (x, net): every terminal that leaves its strip."""
    if row.kind == 'cell':
        return list(row.pins)
    pins = []
    if row.kind == 'mim':
        for xu, d, _ in row.units:
            xt, xb = mim_pin_x(row, xu, d)
            pins.append((xb, d['nets'][1]))
        return pins
    rail = 'VSS' if row.kind == 'n' else 'VDD'
    for xl, st in row.items:
        for cx, net in zip(st.cx, st.contacts):
            if net != rail and net not in row.internal and net not in row.nopin:
                pins.append((sn(xl + cx), net))
        for i, (gx, net) in enumerate(zip(st.gx, st.gates)):
            if rail_gate(st, i, rail) is None:
                pins.append((sn(xl + gx), net))
    return pins


def rail_gate(st, i, rail):
    """x offset of the rail contact that ties gate i to the rail in the strip itself (a dummy's
    gate), or None when the gate leaves the strip."""
    if st.gates[i] != rail:
        return None
    for c in (i, i + 1):
        if st.contacts[c] == rail:
            return st.cx[c]
    return None


# ---------------------------------------------------------------------------- drawing
def draw_mos_row(cv, row, halfw):
    """Rail, taps, implants, well, strips; returns {(x, net): y of the pin's pad edge}."""
    f, y0 = row.face, row.y

    def Y(v):
        return y0 + f * v
    pads = {}
    wmax = row.wmax()
    tapimp, devimp = ('psdm', 'nsdm') if row.kind == 'n' else ('nsdm', 'psdm')
    rail = 'VSS' if row.kind == 'n' else 'VDD'
    cv.box('tap', -halfw, Y(-0.235), halfw, Y(0.235))
    cv.box(tapimp, -halfw - 0.125, Y(-0.36), halfw + 0.125, Y(IMP_Y))
    x = -halfw + 0.12
    while x + LIC <= halfw - 0.12:
        cv.box('licon', x, Y(-0.085), x + LIC, Y(0.085))
        cv.box('mcon', x, Y(-0.085), x + LIC, Y(0.085))
        x += 0.5
    cv.box('li', -halfw, Y(-0.165), halfw, Y(0.165))
    yhead = DIFF_Y0 + wmax + HEAD_GAP
    top_diff = DIFF_Y0 + wmax
    cv.box(devimp, -halfw - 0.125, Y(IMP_Y), halfw + 0.125, Y(top_diff + 0.125))
    cv.box('npc', -halfw, Y(yhead - 0.1), halfw, Y(yhead + LIC + 0.1))
    if row.kind == 'p':
        cv.box('nwell', -halfw - 0.2, Y(-0.42), halfw + 0.2, Y(top_diff + 0.18))
    for xl, st in row.items:
        d0 = DIFF_Y0
        # diffusion finger by finger; a change of width steps at the contact's centre
        for i, wf in enumerate(st.ws):
            xa = xl if i == 0 else xl + st.cx[i]
            xb = xl + st.width if i == len(st.ws) - 1 else xl + st.cx[i + 1]
            cv.box('diff', xa, Y(d0), xb, Y(d0 + wf))
        if st.lvt:
            cv.box('lvtn', xl - 0.18, Y(d0 - 0.18), xl + st.width + 0.18, Y(d0 + st.w + 0.18))
        for ci, (cx, net) in enumerate(zip(st.cx, st.contacts)):
            near = [st.ws[j] for j in (ci - 1, ci) if 0 <= j < len(st.ws)]
            wc = min(near)
            nlic = max(1, int((wc - 2 * DIFF_END - LIC) / 0.34 + 1e-9) + 1)
            span = LIC + (nlic - 1) * 0.34
            ly0 = sn(d0 + (wc - span) / 2)
            x = sn(xl + cx)
            for k in range(nlic):
                cv.box('licon', x - LIC / 2, Y(ly0 + k * 0.34), x + LIC / 2, Y(ly0 + k * 0.34 + LIC))
            ltop, lbot = ly0 + span + 0.08, ly0 - 0.08
            if net == rail:
                cv.box('li', x - LIC / 2, Y(0.0), x + LIC / 2, Y(ltop))
                continue
            cv.box('li', x - LIC / 2, Y(lbot), x + LIC / 2, Y(ltop))
            if net in row.internal:
                continue
            yt = ly0 + span - LIC
            cv.box('mcon', x - LIC / 2, Y(yt), x + LIC / 2, Y(yt + LIC))
            cv.box('m1', x - 0.115, Y(yt - 0.06), x + 0.115, Y(yt + LIC + 0.06))
            pads[(x, net)] = Y(yt + LIC / 2)
        for gi, (gx, net, l) in enumerate(zip(st.gx, st.gates, st.ls)):
            x = sn(xl + gx)
            if (x, net) in row.shared:
                # one poly gate with the facing row: it runs on across the channel
                cv.box('poly', x - l / 2, Y(d0 - 0.13), x + l / 2, Y(row.extent()))
                continue
            cv.box('poly', x - l / 2, Y(d0 - 0.13), x + l / 2, Y(yhead))
            pw = max(0.27, l)
            cv.box('poly', x - pw / 2, Y(yhead - 0.08), x + pw / 2, Y(yhead + LIC + 0.08))
            cv.box('licon', x - LIC / 2, Y(yhead), x + LIC / 2, Y(yhead + LIC))
            cv.box('li', x - LIC / 2, Y(yhead - 0.08), x + LIC / 2, Y(yhead + LIC + 0.08))
            tie = rail_gate(st, gi, rail)
            if tie is not None:
                # a dummy's gate: local interconnect from its head to the rail contact beside it
                xc = sn(xl + tie)
                cv.box('li', xc - LIC / 2, Y(0.0), xc + LIC / 2, Y(yhead + LIC + 0.08))
                cv.box('li', min(x, xc) - LIC / 2, Y(yhead - 0.08), max(x, xc) + LIC / 2, Y(yhead + LIC + 0.08))
                continue
            cv.box('mcon', x - LIC / 2, Y(yhead), x + LIC / 2, Y(yhead + LIC))
            cv.box('m1', x - 0.115, Y(yhead - 0.06), x + 0.115, Y(yhead + LIC + 0.06))
            pads[(x, net)] = Y(yhead + LIC / 2)
    return pads


def draw_mim_row(cv, row, plates, spine_x, lines):
    """MIM units: third-metal bottom plates (one plate for neighbours on one net), capm, the
    bottom plates' pins into the channel; the top plates joined along the row in fourth metal,
    one line for each side's top net over one half of every unit (via3 only under its own units),
    each line run on to its net's spine, where a via3 takes it down; each net has the far half
    in one row and the near half in the other, so both sides' lines are alike.
    lines: (net, y) of every line, for the spines."""
    f, y0 = row.face, row.y

    def Y(v):
        return y0 + f * v
    pads = {}
    for (x0, x1, top) in plates:
        cv.box('m3', x0 - 0.14, Y(-0.14), x1 + 0.14, Y(top + 0.14))
    l = max(d['l'] for _, d, _ in row.units)
    tops = sorted(set(d['nets'][0] for _, d, _ in row.units), key=lambda n: (spine_x.get(n, 0), n))
    # the side whose spine is on the left (side P) takes the far half in an upward row
    half = {}
    for i, n in enumerate(tops[:2]):
        far = (i == 0) == (row.face > 0)
        half[n] = (0.075, sn(l / 2 - 0.15)) if far else (sn(l / 2 + 0.15), sn(l - 0.075))
    xs0 = min(xu for xu, _, _ in row.units)
    xs1 = max(xu + d['w'] for xu, d, _ in row.units)
    # each line runs along the row just outside the capm edge of its half, and reaches over
    # its own units only, so the two sides' top plates see little of each other
    strip = {}
    for n, (a, b) in half.items():
        xa, xb_ = xs0, xs1
        if n in spine_x:
            xa, xb_ = min(xa, spine_x[n] - 0.3), max(xb_, spine_x[n] + 0.3)
        sa, sb = (-0.45, -0.1) if a < l / 2 else (l + 0.1, l + 0.45)
        strip[n] = (sa, sb)
        cv.box('m4', xa, Y(sa), xb_, Y(sb))
        lines.append((n, sn(Y((sa + sb) / 2))))
    for xu, d, _ in row.units:
        w = d['w']
        top, bot = d['nets'][0], d['nets'][1]
        cv.box('capm', xu, Y(0), xu + w, Y(d['l']))
        a, b = half[top]
        c = sn((a + b) / 2)
        sa, sb = strip[top]
        cv.box('m4', xu, Y(min(a, sa)), xu + w, Y(max(b, sb)))
        nx = max(1, int((w - 0.48) / 0.4) + 1)
        sx = sn(xu + (w - (0.2 + (nx - 1) * 0.4)) / 2)
        for i in range(nx):
            for vy in (c - 0.3, c + 0.1):
                cv.box('via3', sx + i * 0.4, Y(vy), sx + i * 0.4 + 0.2, Y(vy + 0.2))
        xc, xb = mim_pin_x(row, xu, d)
        cv.box('m3', xb - 0.165, Y(l), xb + 0.165, Y(l + 0.565))
        cv.box('via2', xb - 0.1, Y(l + 0.3), xb + 0.1, Y(l + 0.5))
        cv.box('m2', xb - 0.14, Y(l + 0.215), xb + 0.14, Y(l + 0.935))
        cv.box('via1', xb - 0.075, Y(l + 0.7), xb + 0.075, Y(l + 0.85))
        cv.box('m1', xb - 0.13, Y(l + 0.615), xb + 0.13, Y(l + 0.935))
        pads[(xb, bot)] = Y(l + 0.775)
    return pads


def draw_di(cv, fin, ln, nets, pfin, pln):
    """Di, local: the input pair's drains (row fin) to the latch input gates (row ln, back to
    back with fin on one rail) in second metal over the two rows, a column a finger pair from
    the drain's pad over its own contact to the rail and from the rail over the gate's own poly
    to its pad; where the two x differ, a jog along the rail (VSS alone beneath it), and the
    other net a stub of the same length along the rail toward the axis. The latch channel is
    crossed on straight stubs from the gates to the Di precharge's drains above them (row lp).
    Each net crosses the axis once in third metal, over ln or fin at DI_CROSS_Y from the rail
    (no spine runs near: kmin in draw); a VSS wall runs up the axis between the inner net's
    columns."""
    yr = fin.y
    assert abs(ln.y - yr) < 1e-6 and fin.face == -1 and ln.face == 1, 'fin and ln share a rail'
    # each gate column of a net with the drain of that net nearest it on its side of the axis
    # (a drain left over, as in a planted fault, stays open for LVS to find)
    cols = {}
    for n in nets:
        xds = [x for (x, m) in pfin if m == n]
        cols[n] = []
        for xg in sorted(x for (x, m) in pln if m == n):
            side = [x for x in xds if x * xg > 0]
            cols[n].append((min(side, key=lambda x: abs(x - xg)) if side else None, xg))
    jog = max(abs(a - b) for n in nets for a, b in cols[n] if a is not None)

    def pad12(x, y):
        cv.box('m1', x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        cv.box('via1', x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        cv.box('m2', x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    for n in nets:
        for xd, xg in cols[n]:
            yg = pln[(xg, n)]
            pad12(xg, yg)
            cv.box('m2', xg - 0.07, yr, xg + 0.07, yg)
            s = 1 if xg > 0 else -1
            if xd is None:
                continue
            yd = pfin[(xd, n)]
            pad12(xd, yd)
            cv.box('m2', xd - 0.07, yd, xd + 0.07, yr)
            a, b = (xd, xg) if abs(xd - xg) > 1e-6 else (xg, xg - s * jog)
            cv.box('m2', min(a, b) - 0.07, yr - 0.07, max(a, b) + 0.07, yr + 0.07)
    # the axis crossings in third metal at one distance from the rail on either side: the net
    # with the outer gates over ln between its gate columns, the other over fin between its
    # drain columns, drawn to the same length
    outer = max(nets, key=lambda n: max(abs(xg) for _, xg in cols[n]))
    half = max(abs(xg) for _, xg in cols[outer])
    for n in nets:
        y = yr + (ln.face if n == outer else fin.face) * DI_CROSS_Y
        for xd, xg in cols[n]:
            x = xg if n == outer or xd is None else xd
            via23(cv, x, y)
            if xd is None and n != outer:
                cv.box('m2', x - 0.07, y, x + 0.07, yr)
        cv.box('m3', -half - 0.17, y - 0.15, half + 0.17, y + 0.15)
    # a VSS wall in second metal on the axis from the drains' pads to the gates' pads, tied to
    # the rail: the inner net's columns then face VSS across the axis as the outer net's face
    # open ground, not their own mirror images
    y0 = min(pfin[(xd, n)] for n in nets for xd, _ in cols[n] if xd is not None)
    y1 = max(pln[(xg, n)] for n in nets for _, xg in cols[n])
    cv.box('m2', -0.07, y0, 0.07, y1)
    pad12(0.0, yr)


# ---------------------------------------------------------------------------- channels
class Cycle(Exception):
    """Facing pins that no order of tracks can serve; the upper row is then spread."""

    def __init__(self, ch, nets):
        super().__init__('channel: facing pins in a cycle among %s' % nets)
        self.ch = ch


def assign_tracks(ch, spine_x, edge, netmirror=None, direct=(), top=()):
    """Tracks of one channel: each net's span on second metal, nets packed left to right on
    shared tracks; a pin from below must land lower than a pin from above at the same x.
    direct: nets whose pins face each other in pairs, each pair joined by a straight stub across
    the channel (no track); top: nets moved to the highest tracks in this order, each where no
    pin from above at its x must lie higher."""
    below, above = ch['below'], ch['above']
    nets = {}
    for x, n in below + above:
        nets.setdefault(n, set()).add(x)
    need = {}
    straight = {}
    bx = set(below)
    ax = set(above)
    for n, xs in nets.items():
        span = set(xs)
        if n in spine_x:
            span |= set(spine_x[n])
        if n in edge:
            span |= set(edge[n])
        x0 = min(xs)
        if n in direct:
            # every pin faces its partner across the channel, nothing else near: a straight stub
            # at each x, no track (the net is joined elsewhere)
            xb_ = set(x for x, m in below if m == n)
            if (xb_ != set(x for x, m in above if m == n) or n in spine_x or n in edge or any(
                    m != n and abs(x - x1) < SAME_X for x1 in xb_ for x, m in below + above)):
                raise SystemExit('channel: the pins of %s do not face each other alone (%s)' % (n, sorted(xs)))
            straight[n] = sorted(xb_)
            continue
        # one x, pins on both sides, nothing else near: a straight stub across the channel
        lone = len(span) == 1 and n not in spine_x and n not in edge and (x0, n) in bx and (x0, n) in ax and not any(
            m != n and abs(x - x0) < SAME_X for x, m in below + above)
        if lone:
            straight[n] = x0
        else:
            need[n] = (min(span) - 0.2, max(span) + 0.2)
    # a mirrored pair of nets gets tracks of equal length: each spans its own pins and the
    # mirror image of the other's
    for a in list(need):
        b = (netmirror or {}).get(a)
        if b in need and a < b:
            la, ra = need[a]
            lb, rb = need[b]
            need[a] = (min(la, -rb), max(ra, -lb))
            need[b] = (min(lb, -ra), max(rb, -la))
    # where mirrored nets run, every net of neither side spans alike about the axis, so that it
    # lies over both images equally
    if any((netmirror or {}).get(n, n) != n for n in need):
        for n, (a, b) in list(need.items()):
            if (netmirror or {}).get(n, n) == n and n not in edge:
                need[n] = (min(a, -b), max(b, -a))
    preds = {n: set() for n in need}
    for xb, nb in below:
        for xa, na in above:
            if nb != na and abs(xb - xa) < SAME_X:
                if nb in straight or na in straight:
                    raise SystemExit('channel: pin %s at %.3f over a straight stub %s at %.3f (%s / %s)' % (
                        na, xa, nb, xb, sorted(nets.get(na, [])), sorted(nets.get(nb, []))))
                preds[na].add(nb)
    track = {}
    t = 0
    left = set(need)
    mir = netmirror or {}
    while left:
        done = set(track)
        occ = []

        def fits(n):
            a, b = need[n]
            return all(b + 0.3 <= c or a >= d + 0.3 for c, d in occ)
        placed = []
        # the mirror images of the last track's nets go first, so a pair of wires lies side by
        # side with like neighbours
        first = set(mir.get(n) for n, tt in track.items() if tt == t - 1)
        ready = [n for n in left if preds[n] <= done]
        for n in sorted(ready, key=lambda n: (n not in first, need[n][0], n)):
            if n in placed or not fits(n):
                continue
            occ.append(need[n])
            placed.append(n)
            # its mirror image on the same track where it fits: equal wires on both sides
            m = mir.get(n)
            if m in left and m not in placed and preds[m] <= done and fits(m):
                occ.append(need[m])
                placed.append(m)
        if not placed:
            raise Cycle(ch, sorted(left))
        for n in placed:
            track[n] = t
        left -= set(placed)
        t += 1
    # two mirrored pairs alone on four tracks in a row, a a' b b', are nested as a b b' a', so
    # each net of a pair has the mirror images of the other's neighbours
    bytrack = {}
    for n, k in track.items():
        bytrack.setdefault(k, []).append(n)
    for k in range(t - 3):
        lst = [bytrack.get(k + i, []) for i in range(4)]
        if all(len(v) == 1 for v in lst):
            a, a2, b, b2 = (v[0] for v in lst)
            if mir.get(a) == a2 and mir.get(b) == b2 and a != a2 and b != b2:
                trial = dict(track)
                trial[a2], trial[b], trial[b2] = k + 3, k + 1, k + 2
                if all(trial[p] < trial[n] for n in trial for p in preds[n]):
                    track = trial
                    bytrack[k + 1], bytrack[k + 2], bytrack[k + 3] = [b], [b2], [a2]
    # a mirrored pair beside a lone net of neither side, s a a', becomes a s a': each net of the
    # pair then has the same neighbours
    for k in range(t - 2):
        lst = [bytrack.get(k + i, []) for i in range(3)]
        if not all(len(v) == 1 for v in lst):
            continue
        x0, x1, x2 = (v[0] for v in lst)
        for sym, a, b in ((x0, x1, x2), (x2, x0, x1)):
            if mir.get(a) == b and a != b and sym not in mir:
                trial = dict(track)
                trial[a], trial[sym], trial[b] = k, k + 1, k + 2
                if all(trial[p] < trial[n] for n in trial for p in preds[n]):
                    track = trial
                    bytrack[k], bytrack[k + 1], bytrack[k + 2] = [a], [sym], [b]
                break
    # nets wanted nearest the row above (short stubs beside their neighbours) move to the top
    for n in top:
        if n in track and not any(n in p for p in preds.values()):
            track[n] = t
            t += 1
    used = sorted(set(track.values()))
    track = {n: used.index(k) for n, k in track.items()}
    # tracks left with a net and its mirror image apart join where they fit
    for k in range(max(track.values(), default=-1), 0, -1):
        up = [n for n, v in track.items() if v == k]
        dn = [n for n, v in track.items() if v == k - 1]
        if (up and dn and all(mir.get(n) in dn for n in up) and
                all(need[a][1] + 0.3 <= need[b][0] or need[b][1] + 0.3 <= need[a][0]
                    for a in up for b in dn) and
                all(track[p] < k - 1 for n in up for p in preds[n])):
            for n in up:
                track[n] = k - 1
            track = {n: (v - 1 if v > k else v) for n, v in track.items()}
    track, t, shields = shield_tracks(need, track, mir, edge)
    ch['need'], ch['track'], ch['ntracks'], ch['straight'] = need, track, t, straight
    ch['shields'] = shields
    return t


def shield_tracks(need, track, mir, edge):
    """VSS shield tracks between the channel's tracks where the two sides would otherwise see
    unlike neighbours. A track is its own mirror image (nets of the axis, or a net and its image
    on one track) or has an image track; between two shields the tracks must read the same when
    mirrored: all their own images, or a run T .. T' whose k-th track from one end is the image
    of the k-th from the other (a a' or a s a' or a b b' a'). Returns the new track numbers, the
    count of tracks and the shields' track numbers."""
    if not any(mir.get(n, n) != n for n in track) or 'VSS' in track:
        return track, (max(track.values()) + 1 if track else 0), []
    bytrack = {}
    for n, k in track.items():
        bytrack.setdefault(k, []).append(n)
    seq = [bytrack[k] for k in sorted(bytrack)]

    def image(nets):
        return sorted((mir.get(n, n), sn(-need[n][1]), sn(-need[n][0])) for n in nets)

    def own(nets):
        return sorted((n, sn(need[n][0]), sn(need[n][1])) for n in nets)
    L = len(seq)
    img = [next((j for j in range(L) if own(seq[j]) == image(seq[i])), None) for i in range(L)]
    out, shields, i = [], [], 0
    while i < L:
        best = i
        for j in range(i, L):
            if all(img[k] == k for k in range(i, j + 1)) or all(
                    img[i + k] == j - k for k in range(j - i + 1)):
                best = j
        selfimg = all(img[k] == k for k in range(i, best + 1))
        # a run T .. T' at the channel's edge has the row on one side only: a shield there too,
        # so that T and T' both lie between shields
        if out or not selfimg:
            shields.append(len(out))
            out.append(None)
        out.extend(range(i, best + 1))
        i = best + 1
        if i == L and not selfimg:
            shields.append(len(out))
            out.append(None)
    new = {}
    for pos, k in enumerate(out):
        if k is not None and pos not in shields:
            for n in seq[k]:
                new[n] = pos
    return new, len(out), shields


# ---------------------------------------------------------------------------- cell rows
# The phase generator is drawn as two rows of compact CMOS cells facing one channel: each gate
# a pair of diffusions (NMOS on the channel side, PMOS beyond) under common poly gates, with a
# short gap between them for the poly contacts and the drain straps in local interconnect. The
# chain's stages sit in chain order in one row and each drives the next through local
# interconnect in the gap; the decoder gates sit in the other row beside the tap each needs
# last. Only the nets that leave a cell rise into the channel, on a second-metal drop to a pad
# just past the rail. Local coordinate v: from the channel-side rail (VSS) into the row.
GAP_PC = 0.36       # NMOS diffusion edge to the poly-contact line
GAP_ST = 0.84       # NMOS diffusion edge to the strap line (drain pins)
GAP = 1.20          # NMOS to PMOS diffusion across the gap
GAP_CHAIN = 0.68    # the same in the chain row: poly contact to PMOS diffusion 0.235
PAD_A = 0.50        # channel pads past the rail: gates on odd pin places, contacts on even
PAD_B = 0.96
CELL_WMAX = 1.26    # widest finger in the chain row (the clock inverter is folded)
PG_WMAX = 3.0       # widest finger of the phase generator's other inverters
M3_SPAN = 10.0      # a phase-generator net whose pins span more runs in third metal


class CellRow(Row):
    """A row of compact cells: units (x_left, NMOS strip, PMOS strip) with equal contact places.
    face +1: the channel is above the row (pins up), -1: below. y: the channel-side rail."""

    def __init__(self, face, name='', gap=GAP, st_off=GAP_ST):
        super().__init__('cell', face, name)
        self.gap, self.st_off = gap, st_off
        self.units = []
        self.links = []          # (x_from_contact, x_to_gate): local links in the gap
        self.local = set()       # nets of one type alone, joined over their diffusion
        self.bars = []           # (x_first, x_last): a folded gate's fingers on one poly bar
        self.nogate = set()      # gate places on a bar without their own contact
        self.joins = []          # (x_a, x_b): a gate's outputs joined in the gap
        self.noout = set()       # output places joined to another that carries the pin
        self.rises = {}          # (x, net) -> v: pins that rise to their third-metal track
        self.padoff = {}         # gate x -> x of its contact over the rail contact beside it
        self.rename = {}         # (x, net) -> the channel piece of a net on a third-metal track
        self.feeds = []          # (x, piece, net, v): from the channel up to a track
        self.m3 = {}             # net -> (v, x0, x1): third-metal tracks over the chain row
        self.localpts = {}

    def place_unit(self, x, stN, stP):
        self.units.append((sn(x), stN, stP))
        self.items.append((sn(x), stN))
        self.items.append((sn(x), stP))

    def halfwidth(self):
        xs = [abs(x) for x, n, p in self.units] + [abs(x + n.width) for x, n, p in self.units]
        return max(xs) if xs else 0.0

    def wn(self):
        return max(n.w for _, n, _ in self.units)

    def wp(self):
        return max(p.w for _, _, p in self.units)

    def vn(self):
        return DIFF_Y0 + self.wn()

    def vp(self):
        return self.vn() + self.gap

    def far(self):
        """Channel-side rail to the far rail (VDD)."""
        return self.vp() + self.wp() + DIFF_Y0

    def extent(self):
        return PAD_B + 0.16

    def Y(self, v):
        return self.y - self.face * v


def pin_parity(x):
    return int(round(x / PITCH)) % 2


def cell_pins(row):
    """Pins of a cell row: every gate not fed by a local link, every contact of a net that
    leaves its cell (gate nets elsewhere, ports, nets at more than one contact) unless it only
    feeds the next stage through a local link."""
    pins = []
    linked_gates = set(xg for _, xg in row.links)
    for xl, stN, stP in row.units:
        for gx, g in zip(stN.gx, stN.gates):
            x = sn(xl + gx)
            if x not in linked_gates and x not in row.nogate:
                pins.append((x, g))
        for cx, a, b in zip(stN.cx, stN.contacts, stP.contacts):
            x = sn(xl + cx)
            if x in row.noout:
                continue
            for net, rail in ((a, 'VSS'), (b, 'VDD')):
                if net != rail and net not in row.internal and net in row.leaving:
                    if (x, net) not in pins:
                        pins.append((x, net))
    return pins


def draw_cell_row(cv, row, halfw):
    """Rails with their taps, implants, well, diffusions, poly gates common to both devices,
    poly contacts, drain straps, local links, and the drops of the pins; returns the pads."""
    Y = row.Y
    vn, vp, vf = row.vn(), row.vp(), row.far()
    ypc, yst = vn + GAP_PC, vn + row.st_off
    pads = {}
    # rails: VSS (channel side, p-tap) and VDD (far side, n-tap in the well)
    for v, imp, sgn in ((0.0, 'psdm', 1), (vf, 'nsdm', -1)):
        cv.box('tap', -halfw, Y(v - 0.235), halfw, Y(v + 0.235))
        cv.box(imp, -halfw - 0.125, Y(v - sgn * 0.36), halfw + 0.125, Y(v + sgn * IMP_Y))
        x = -halfw + 0.12
        while x + LIC <= halfw - 0.12:
            cv.box('licon', x, Y(v - 0.085), x + LIC, Y(v + 0.085))
            cv.box('mcon', x, Y(v - 0.085), x + LIC, Y(v + 0.085))
            x += 0.5
        cv.box('li', -halfw, Y(v - 0.165), halfw, Y(v + 0.165))
    cv.box('nsdm', -halfw - 0.125, Y(IMP_Y), halfw + 0.125, Y(vn + 0.125))
    cv.box('psdm', -halfw - 0.125, Y(vp - 0.125), halfw + 0.125, Y(vf - IMP_Y))
    cv.box('nwell', -halfw - 0.2, Y(vp - 0.18), halfw + 0.2, Y(vf + 0.42))
    cv.box('npc', -halfw, Y(ypc - 0.185), halfw, Y(ypc + 0.185))
    pinset = set(row.pins) | set(row.rename) | set(row.rises)
    linked = dict((xg, xc) for xc, xg in row.links)

    def link(xc, x):
        """Local interconnect along the contact line from the contact at xc to the gate's at x,
        from the strap line where that lies apart (a PMOS-only output's strap ends there)."""
        cv.box('li', min(x, xc) - LIC / 2, Y(ypc - LIC / 2), max(x, xc) + LIC / 2, Y(ypc + LIC / 2))
        if yst != ypc:
            cv.box('li', xc - LIC / 2, Y(ypc), xc + LIC / 2, Y(yst))
    for xl, stN, stP in row.units:
        for st, lo, hi in ((stN, vn, None), (stP, None, vp)):
            for i, wf in enumerate(st.ws):
                xa = xl if i == 0 else xl + st.cx[i]
                xb = xl + st.width if i == len(st.ws) - 1 else xl + st.cx[i + 1]
                if lo is not None:
                    cv.box('diff', xa, Y(lo - wf), xb, Y(lo))
                else:
                    cv.box('diff', xa, Y(hi), xb, Y(hi + wf))
        # gates: one poly from the NMOS across the gap to the PMOS, contacted on the line ypc
        for gi, gx in enumerate(stN.gx):
            x = sn(xl + gx)
            lN, lP = stN.ls[gi], stP.ls[gi]
            wN, wP = stN.ws[gi], stP.ws[gi]
            # the two lengths meet on the contact line, or inside a folded gate's bar
            ym = vn + 0.165 if any(xa <= x <= xb for xa, xb in row.bars) else ypc
            cv.box('poly', x - lN / 2, Y(vn - wN - 0.13), x + lN / 2, Y(ym))
            cv.box('poly', x - lP / 2, Y(ym), x + lP / 2, Y(vp + wP + 0.13))
            if x in row.nogate:
                continue
            if x in row.padoff:
                # the contact over the rail contact beside the gate, on a poly arm
                xp = row.padoff[x]
                cv.box('poly', min(xp - 0.165, x - lN / 2), Y(ypc - 0.135), max(xp + 0.165, x + lN / 2), Y(ypc + 0.135))
                cv.box('licon', xp - LIC / 2, Y(ypc - LIC / 2), xp + LIC / 2, Y(ypc + LIC / 2))
                cv.box('li', xp - 0.165, Y(ypc - LIC / 2), xp + 0.165, Y(ypc + LIC / 2))
                if x in linked:
                    link(linked[x], xp)
                continue
            pw = max(0.27, lN, lP)
            cv.box('poly', x - pw / 2, Y(ypc - 0.165), x + pw / 2, Y(ypc + 0.165))
            cv.box('licon', x - LIC / 2, Y(ypc - LIC / 2), x + LIC / 2, Y(ypc + LIC / 2))
            cv.box('li', x - LIC / 2, Y(ypc - 0.165), x + LIC / 2, Y(ypc + 0.165))
            if x in linked:
                link(linked[x], x)
            if (x, stN.gates[gi]) in pinset:
                cv.box('mcon', x - LIC / 2, Y(ypc - LIC / 2), x + LIC / 2, Y(ypc + LIC / 2))
                cv.box('m1', x - 0.13, Y(ypc - 0.16), x + 0.13, Y(ypc + 0.16))
                pin_out(cv, row, x, ypc, pads, stN.gates[gi])
        # a folded gate's fingers on one poly bar beside the NMOS, contacted once
        for xa, xb in row.bars:
            if xl <= xa <= xl + stN.width:
                cv.box('poly', xa - 0.075, Y(vn + 0.09), xb + 0.075, Y(vn + 0.24))
        # contacts: licons, rail ties, straps into the gap
        for ci, cx in enumerate(stN.cx):
            x = sn(xl + cx)
            nets = []
            for st, rail, d0, sgn in ((stN, 'VSS', vn, -1), (stP, 'VDD', vp, 1)):
                net = st.contacts[ci]
                near = [st.ws[j] for j in (ci - 1, ci) if 0 <= j < len(st.ws)]
                wc = min(near)
                nlic = max(1, int((wc - 2 * DIFF_END - LIC) / 0.34 + 1e-9) + 1)
                span = LIC + (nlic - 1) * 0.34
                # licons centred in the finger; e0: the gap-side edge of the first
                e0 = d0 + sgn * sn((wc - span) / 2)
                for k in range(nlic):
                    a = e0 + sgn * k * 0.34
                    cv.box('licon', x - LIC / 2, Y(a), x + LIC / 2, Y(a + sgn * LIC))
                far_end = e0 + sgn * (span + 0.08)
                near_end = e0 - sgn * 0.08
                if net == rail:
                    rv = 0.0 if rail == 'VSS' else vf
                    cv.box('li', x - LIC / 2, Y(rv), x + LIC / 2, Y(near_end))
                    continue
                cv.box('li', x - LIC / 2, Y(near_end), x + LIC / 2, Y(far_end))
                if net in row.local:
                    # a net of one type alone: first metal along its own diffusion
                    cv.box('mcon', x - LIC / 2, Y(e0), x + LIC / 2, Y(e0 + sgn * LIC))
                    yl = e0 + sgn * LIC / 2
                    row.localpts.setdefault((id(st), net), []).append((x, yl))
                    continue
                if net in row.internal and (x, net) not in pinset and not any(xc == x for xc, _ in row.links):
                    continue
                nets.append((net, near_end))
            for net, ne in nets:
                # the strap from the contact to the strap line (both contacts of one net: one strap)
                cv.box('li', x - LIC / 2, Y(ne), x + LIC / 2, Y(yst + (0.085 if ne < yst else -0.085)))
            if len(nets) == 2 and nets[0][0] != nets[1][0]:
                raise SystemExit('cell row: two nets on one strap at %.3f: %s' % (x, nets))
            for net, ne in nets[:1]:
                if (x, net) in pinset:
                    cv.box('mcon', x - LIC / 2, Y(yst - LIC / 2), x + LIC / 2, Y(yst + LIC / 2))
                    cv.box('m1', x - 0.13, Y(yst - 0.16), x + 0.13, Y(yst + 0.16))
                    pin_out(cv, row, x, yst, pads, net)
    for xa, xb in row.joins:
        # a gate's outputs joined on the strap line
        cv.box('li', xa - LIC / 2, Y(yst - LIC / 2), xb + LIC / 2, Y(yst + LIC / 2))
    for pts in row.localpts.values():
        xs = [p[0] for p in pts]
        yl = pts[0][1]
        cv.box('m1', min(xs) - 0.145, Y(yl - 0.115), max(xs) + 0.145, Y(yl + 0.115))
        for x, yv in pts:
            # contacts of unequal fingers sit at unequal depths: each pad reaches the bar
            cv.box('m1', x - 0.145, Y(min(yv, yl) - 0.115), x + 0.145, Y(max(yv, yl) + 0.115))
    return pads


def pin_out(cv, row, x, v0, pads, net):
    """A pin leaves its cell: down into the channel, or up to its third-metal track."""
    if (x, net) in row.rises:
        rise(cv, row, x, v0, row.rises[(x, net)])
    else:
        drop(cv, row, x, v0, pads, row.rename.get((x, net), net))


def rise(cv, row, x, v0, vt):
    """Second metal from a pin's pad at v0 to a via onto its third-metal track at vt."""
    Y = row.Y
    cv.box('via1', x - 0.075, Y(v0 - 0.075), x + 0.075, Y(v0 + 0.075))
    cv.box('m2', x - 0.13, Y(v0 - 0.16), x + 0.13, Y(v0 + 0.16))
    cv.box('m2', x - 0.07, Y(v0), x + 0.07, Y(vt))
    via23(cv, x, Y(vt))


def via23(cv, x, y):
    cv.box('via2', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cv.box('m2', x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    cv.box('m3', x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def draw_m3_tracks(cv, row, pads):
    """The chain row's third-metal tracks and the feedthroughs from the channel up to them."""
    Y = row.Y
    for x, piece, net, vt in row.feeds:
        vpad = -(PAD_A if pin_parity(x) else PAD_B)
        cv.box('m2', x - 0.13, Y(vpad - 0.16), x + 0.13, Y(vpad + 0.16))
        cv.box('via1', x - 0.075, Y(vpad - 0.075), x + 0.075, Y(vpad + 0.075))
        cv.box('m1', x - 0.13, Y(vpad - 0.16), x + 0.13, Y(vpad + 0.16))
        cv.box('m2', x - 0.07, Y(vpad), x + 0.07, Y(vt))
        via23(cv, x, Y(vt))
        pads[(x, piece)] = Y(vpad)
    for net, (vt, x0, x1) in row.m3.items():
        cv.box('m3', x0 - 0.17, Y(vt - 0.17), x1 + 0.17, Y(vt + 0.17))


def drop(cv, row, x, v0, pads, net):
    """Second-metal drop from a pin's first-metal pad at v0 to its pad past the channel-side
    rail (odd pin places at PAD_A, even ones at PAD_B, so neighbours never meet)."""
    Y = row.Y
    vpad = -(PAD_A if pin_parity(x) else PAD_B)
    cv.box('via1', x - 0.075, Y(v0 - 0.075), x + 0.075, Y(v0 + 0.075))
    cv.box('m2', x - 0.13, Y(v0 - 0.16), x + 0.13, Y(v0 + 0.16))
    cv.box('m2', x - 0.07, Y(vpad), x + 0.07, Y(v0))
    cv.box('m2', x - 0.13, Y(vpad - 0.16), x + 0.13, Y(vpad + 0.16))
    cv.box('via1', x - 0.075, Y(vpad - 0.075), x + 0.075, Y(vpad + 0.075))
    cv.box('m1', x - 0.13, Y(vpad - 0.16), x + 0.13, Y(vpad + 0.16))
    pads[(x, net)] = Y(vpad)


def cell_strips(devs, group, wmax=None):
    """NMOS and PMOS strips of one CMOS gate for a cell row, or None where an order of gates
    would put two nets on one strap."""
    stN, stP = gate_strips(devs, group, wmax)
    return stN, stP


# the decoder gates by output net: (the chain tap each needs last, order beside it); the gates
# that take no tap sit beside the one they feed or follow. A gate with no entry (a buffer's
# stage, a decoder driving a buffer) sits right before the gate it feeds, or else right after
# the gate that feeds it. Checked against the netlist: a gate with a later tap than its place
# stops the script.
PG_TAP = {'c': (1, 0), 'cr': (1, 1), 'xs': (7, 0), 'ds': (7, 1), 'ys': (7, 2), 'dsb': (7, 3),
          'pe': (9, 0), 'cp': (9, 1), 'PCHB': (9, 2), 'xR': (13, 0), 'phir': (13, 1),
          'xg': (13, 2), 'phig': (13, 3), 'xl': (13, 4), 'phil': (13, 5), 'phlb': (13, 6),
          'phl2': (13, 7), 'xp': (13, 8), 'dpb': (13, 9), 'xb': (14, 0), 'phib': (14, 1),
          'y': (19, 0), 'st': (19, 1)}


def gate_output(devs, group):
    """The net a CMOS gate drives: a drain or source that is on both an NMOS and a PMOS."""
    nn = set(n for d in group if kind_of(devs[d]) == 'n' for n in (devs[d]['nets'][0], devs[d]['nets'][2]))
    pn = set(n for d in group if kind_of(devs[d]) == 'p' for n in (devs[d]['nets'][0], devs[d]['nets'][2]))
    out = (nn & pn) - set(RAILS)
    assert len(out) == 1, 'gate %s drives %s' % (group, out)
    return out.pop()


def even_grid(x, st):
    """Left edge at or right of x that puts the first contact on an even pin place."""
    c = (x + st.cx[0]) / (2 * PITCH)
    return sn(math.ceil(c - 1e-6) * 2 * PITCH - st.cx[0])


def unit_pitch(st):
    """A cell's contacts span and two pin places to the next cell (diffusion spacing)."""
    return sn(st.cx[-1] - st.cx[0] + 2 * PITCH)


def build(netlist, out):
    """Draw; where facing pins form a cycle, move the upper row's strips out by one pin pitch
    more (both halves alike) and draw again."""
    spread = {}
    for _ in range(12):
        try:
            return draw(netlist, out, spread)
        except Cycle as e:
            key = e.ch['high'].name
            spread[key] = spread.get(key, 0) + 1
    raise SystemExit('channel: no spread of the upper rows clears the facing pins')


def draw(netlist, out, spread):
    devs, order, ports = parse_netlist(netlist)
    cv = Canvas()
    netmirror = {}

    def mirror_nets(a, b):
        for x, y in zip(a, b):
            if x != y:
                netmirror[x], netmirror[y] = y, x

    def pair(nameP, nameN, first='d', nf=None, wscale=1.0):
        right = dev_strip(devs[nameN], WMAX_ANALOG, first, nf, wscale)
        left = dev_strip(devs[nameP], WMAX_ANALOG, first, nf, wscale).mirrored()
        mirror_nets(devs[nameP]['nets'], devs[nameN]['nets'])
        return (left, right)

    def pairs_of(names):
        return [pair(a, b) for a, b in names if a in devs and b in devs]
    # ---- first stage: two NMOS rows facing channel C1 ----
    DI = (devs['XM1P']['nets'][0], devs['XM1N']['nets'][0])     # Di+, Di-: the input drains
    # the latch's own nets (its input pair's drains and outputs): their stubs run to the farther
    # of a net's and its image's tracks (below)
    LATCH = set(devs['XMIP']['nets'][:1] + devs['XMIN']['nets'][:1] +
                devs['XMXP']['nets'][:1] + devs['XMXN']['nets'][:1])
    # the lower row, beside the MIM block: source resets, plate switches to ground, then to the
    # taps
    fsw = Row('n', +1, 'fsw', spread)
    place_mirrored(fsw, [], pairs_of([('XMRSP', 'XMRSN'), ('XMGPP', 'XMGPN'),
                                      ('XMBPP', 'XMBPN')]))
    # the upper row, back to back with the latch's NMOS row on one rail: the input pair ABBA in
    # the centre, then the source switches' NMOS; the input pair's drains (Di) leave it upward
    # across the shared rail to the latch, not into the channel (draw_di)
    fin = Row('n', -1, 'fin', spread)
    mirror_nets(devs['XM1P']['nets'], devs['XM1N']['nets'])
    center = abba_islands(devs['XM1P'], devs['XM1N'], WMAX_ANALOG, 'VSS')
    place_mirrored(fin, center, pairs_of([('XMZP', 'XMZN'), ('XMSSNP', 'XMSSNN')]))
    fin.nopin = set(DI)
    # ---- latch: NMOS row (pins up); PMOS row (pins down) with the Di precharge in its centre,
    # the source switches' PMOS; the output buffers and the SR latch at both ends. Outside the
    # input pair (common centroid: Di is wired locally through it) the latch is drawn mirrored
    # about the axis, side P left and side N right, each device whole on its own side, so that
    # every wire of one side has its image on the other with the image's neighbours ----
    ln, lp = Row('n', +1, 'ln', spread), Row('p', -1, 'lp', spread)
    mirror_nets(devs['XMIP']['nets'], devs['XMIN']['nets'])
    mirror_nets(devs['XMXP']['nets'], devs['XMXN']['nets'])
    mirror_nets(devs['XMYP']['nets'], devs['XMYN']['nets'])
    # the cross-coupled NMOS right beside the input pair's dummies (the shortest cross-over
    # between the two sides), two fingers with the drain in the middle; its sources shared with
    # the latch-completion pulldown's drain, then the tail half, in one diffusion a side:
    # [an op on op an phl2 VSS phil tl] (side N)
    xN = dev_strip(devs['XMXN'], WMAX_ANALOG, 's', 2)
    xP = dev_strip(devs['XMXP'], WMAX_ANALOG, 's', 2)
    # the tail in two halves right outside the input pair, in the places of its dummies, so
    # that tl stays within the pair: [VSS phil tl] (side N)
    lcenter = abba_shared(devs['XMIP'], devs['XMIN'], 'VSS')
    t_out = dev_strip(devs['XMT'], WMAX_ANALOG, 's', 1, 0.5)
    lcenter[0], lcenter[-1] = t_out.mirrored(), t_out
    if 'XMAP' in devs and 'XMAN' in devs:
        mirror_nets(devs['XMAP']['nets'], devs['XMAN']['nets'])
        xN = xN.joined(dev_strip(devs['XMAN'], WMAX_ANALOG, 'd'))
        xP = xP.joined(dev_strip(devs['XMAP'], WMAX_ANALOG, 'd'))
    lpairs = [(xP.mirrored(), xN)]
    xn = place_mirrored(ln, lcenter, lpairs)
    # the Di precharge: each finger's drain right over the latch input gate of its net, so that
    # Di crosses the latch channel on one straight stub a finger, no track; the fingers of both
    # devices on both sides of the axis like the latch input pair's gates, sources (VDD) outside:
    # [VDD dpb Dout] [Din dpb VDD] | [VDD dpb Din] [Dout dpb VDD]
    di_gate = {}
    for xl, st in ln.items:
        for gx, g in zip(st.gx, st.gates):
            if g in DI:
                di_gate.setdefault(g, []).append(sn(xl + gx))
    pdP, pdN = devs['XMPDP'], devs['XMPDN']
    mirror_nets(pdP['nets'], pdN['nets'])
    xpd = 0.0
    for d in (pdP, pdN):
        xg = min(di_gate[d['nets'][0]])                  # the left gate of the device's Di net
        # the finger left of the axis: drain toward the other device's finger
        other = max(min(v) for k, v in di_gate.items() if k != d['nets'][0])
        st = dev_strip(d, WMAX_ANALOG, 's' if other > xg else 'd', 1, 0.5)
        xc = st.cx[st.contacts.index(d['nets'][0])]
        xl = sn(xg - xc)
        lp.place(xl, st)
        lp.place(sn(-xl - st.width), st.mirrored())
        xpd = max(xpd, -xl + STRIP_GAP)
    # the cross-coupled PMOS right over the cross-coupled NMOS, two fingers with the drain in the
    # middle over the NMOS drain, so the two drains meet on one straight stub and each finger's
    # gate is one poly with the NMOS finger's below it, straight across the latch channel; the
    # resets at both ends in one diffusion: [on phil VDD op on op VDD phil an] (side N)
    mirror_nets(devs['XMR3']['nets'], devs['XMR4']['nets'])
    mirror_nets(devs['XMR1']['nets'], devs['XMR2']['nets'])

    def cross_p(dy, dr_out, dr_in):
        return (dev_strip(devs[dr_out], WMAX_ANALOG, 'd')
                .joined(dev_strip(devs[dy], WMAX_ANALOG, 's', 2))
                .joined(dev_strip(devs[dr_in], WMAX_ANALOG, 's')))
    yN = cross_p('XMYN', 'XMR2', 'XMR4')
    yP = cross_p('XMYP', 'XMR1', 'XMR3')
    xl_n, st_n = [(xl, st) for xl, st in ln.items if st.tag.startswith('XMXN')][0]
    x_drain = sn(xl_n + st_n.cx[1])
    xl_y = sn(x_drain - yN.cx[2])
    lp.place(xl_y, yN)
    lp.place(sn(-xl_y - yN.width), yP.mirrored())
    for row, st, xl in ((ln, st_n, xl_n), (lp, yN, xl_y)):
        k0 = 0 if row is ln else 1
        for gx, g in list(zip(st.gx, st.gates))[k0:k0 + 2]:
            row.shared.add((sn(xl + gx), g))
            row.shared.add((sn(-(xl + gx)), netmirror[g]))
    # then the source switches' PMOS
    xp = place_mirrored(lp, [], pairs_of([('XMDP', 'XMDN'), ('XMSSPP', 'XMSSPN')]),
                        start=xl_y + yN.width + STRIP_GAP)
    outs = [n for n in order if re.match(r'XM[OS]\d', n)]
    ogroups = group_gates(devs, outs)
    # one side's output gates joined into one strip each where they meet on a rail
    x = max(xn, xp)
    sides = [[gate_strips(devs, g) for g in ogroups[i::2]] for i in (0, 1)]
    for gl, gr in zip(*sides):
        mirror_nets(gl[0].seq + gl[1].seq, gr[0].seq + gr[1].seq)
    units = [join_units(sides[0]), join_units(sides[1])]
    for (nl, pl), (nr, pr) in zip(*units):
        x = on_grid(x, nr)
        ln.place(x, nr)
        lp.place(x, pr)
        ln.place(-x - nl.width, nl.mirrored())
        lp.place(-x - pl.width, pl.mirrored())
        x += max(nr.width, pr.width) + STRIP_GAP
    assert len(ogroups) % 2 == 0, 'output gates come in mirrored pairs'
    analog_rows = (fsw, fin, ln, lp)

    analog_names = set(t for r in analog_rows for _, st in r.items for t in st.tag.split('+')) | {
        'XM1P', 'XM1N', 'XMIP', 'XMIN'}
    pg = [n for n in order if n not in analog_names and n not in outs
          and 'cap_mim' not in devs[n]['model']]
    pg_groups = group_gates(devs, pg)
    # the clock inverter is folded to the chain row's finger; the decoders keep one finger
    gates = [gate_strips(devs, g, CELL_WMAX if gate_output(devs, g) == 'c' else PG_WMAX)
             for g in pg_groups]
    halfw = max(r.halfwidth() for r in analog_rows)

    # ---- MIM units: two facing rows; each row mirrored about the axis ----
    mims = [n for n in order if 'cap_mim' in devs[n]['model']]
    groups = {}
    for n in mims:
        d = devs[n]
        groups.setdefault((d['nets'][0], d['nets'][1]), []).append(n)
    def mim_block(R):
        """R rows (facing pairs): doubles of one side at mirrored places, side P and side N
        doubles alternating from row to row (A B B A over B A A B); the first group's odd units
        on the axis, side P's in one row of a pair and side N's in the other, so that group
        keeps one centroid; later odd units as mirrored pairs (P left) to the shortest row."""
        items = [[] for _ in range(R)]
        centre = [None] * R
        k = 0
        for kp in [g for g in groups if g[0] in ('sp', 'dip')]:
            kn = (netmirror.get(kp[0], kp[0]), netmirror.get(kp[1], kp[1]))
            up, un = list(groups[kp]), list(groups.get(kn, []))
            assert len(up) == len(un), 'unequal MIM units on the two sides: %s' % (kp,)
            while len(up) >= 2:
                items[k % R].append((up.pop(0), up.pop(0)))
                items[(k + 1) % R].append((un.pop(0), un.pop(0)))
                k += 1
            if up and centre[0] is None:
                centre[0], centre[1] = up.pop(0), un.pop(0)
            elif up:
                r = min(range(R), key=lambda i: len(items[i]))
                items[r].append((up.pop(0), un.pop(0)))
        rows = [Row('mim', +1 if r % 2 == 0 else -1, 'mim%d' % r, spread) for r in range(R)]
        plates = [[] for _ in range(R)]
        for r in range(R):
            xr, prev = rows[r].spread * PITCH, None
            if centre[r]:
                dc = devs[centre[r]]
                rows[r].units.append((sn(-dc['w'] / 2), dc, None))
                xr += dc['w'] / 2
                prev = (dc['nets'][1], dc['nets'][1])
            for a, b in items[r]:
                da, dbv = devs[a], devs[b]
                if prev is None:
                    xr += (0.84 if da['nets'][1] == dbv['nets'][1] else 1.48) / 2
                else:
                    # one plate with the neighbour only where both sides share the bottom net
                    xr += 0.84 if prev == (da['nets'][1], dbv['nets'][1]) else 1.48
                xr = sn(math.ceil((xr + dbv['w'] / 2) / PITCH - 1e-6) * PITCH - dbv['w'] / 2)
                rows[r].units.append((sn(xr), dbv, None))
                rows[r].units.append((sn(-xr - da['w']), da, None))
                xr += dbv['w']
                prev = (da['nets'][1], dbv['nets'][1])
            cur = None
            for xu, d, _ in sorted(rows[r].units, key=lambda u: u[0]):
                # neighbours on one net closer than the unrelated-plate spacing share a plate
                if cur and cur[3] == d['nets'][1] and xu - cur[1] < 1.47:
                    cur[1], cur[2] = xu + d['w'], max(cur[2], d['l'])
                else:
                    if cur:
                        plates[r].append(tuple(cur[:3]))
                    cur = [xu, xu + d['w'], d['l'], d['nets'][1]]
            if cur:
                plates[r].append(tuple(cur[:3]))
        return rows, plates

    # ---- phase generator: two rows of compact cells facing one channel. The chain row holds
    # the clock inverter and the stages in chain order, each driving the next in local
    # interconnect; the decoder row holds each decoder gate beside the tap it needs last
    # (PG_TAP, by output net), in the order of that table ----
    chain_g, dec_g = [], {}
    for g, (stN, stP) in zip(pg_groups, gates):
        outn = gate_output(devs, g)
        if re.match(r'XD\d+\.', g[0]):
            chain_g.append((g, stN, stP))
        else:
            dec_g[outn] = (g, stN, stP)
    place = {n: PG_TAP[n] + (0,) for n in dec_g if n in PG_TAP}
    for _ in dec_g:
        for n in sorted(set(dec_g) - set(place)):
            onto = [place[m] for m in place if n in dec_g[m][1].gates]
            after = [place[m] for m in place if m in dec_g[n][1].gates]
            if onto or after:
                t, o, k = min(onto) if onto else max(after)
                place[n] = (t, o, k - 1 if onto else k + 1)
    missing = set(dec_g) - set(place)
    if missing:
        raise SystemExit('phase generator: no place for the gates of %s' % sorted(missing))
    for n, (g, stN, _) in dec_g.items():
        late = max([int(t[1:]) for t in stN.gates if re.fullmatch(r'd\d+', t)] or [0])
        if late > place[n][0]:
            raise SystemExit('phase generator: %s takes d%d, later than its place' % (n, late))
    # the chain row carries no gate pins beside its taps, so its taps' pads sit on the
    # poly-contact line and its gap is the narrowest the rules allow
    crow = CellRow(-1, 'pgchain', gap=GAP_CHAIN, st_off=GAP_PC)
    if any(len(set(stN.gates)) > 1 for _, stN, _ in chain_g):
        # a stage of more inputs has gate pins and joined outputs beside its gates: the
        # decoder row's gap and strap line
        crow.gap, crow.st_off = GAP, GAP_ST
    drow = CellRow(+1, 'pgdec')
    width = sum(unit_pitch(n) for _, n, _ in chain_g)
    x = -width / 2
    tapx = {}
    prev_out = None
    # a long-gate stage whose input and output are plain links has no pin: its contacts sit at
    # the rules' least distance, off the pin grid; the next stage goes back on the grid
    gate_groups = {}
    for gi_, g in enumerate(pg_groups):
        for dn in g:
            gate_groups.setdefault(devs[dn]['nets'][1], set()).add(gi_)
    gidx = {id(g): gi_ for gi_, g in enumerate(pg_groups)}
    nextc = None
    for ci_, (g, stN, stP) in enumerate(chain_g):
        if prev_out is not None and len(set(stN.gates)) > 1:
            # a stage of more inputs (a chain that resets in parallel): its input from the stage
            # before first, after the rails' contacts, where the gate allows, so it is linked
            stN, stP = gate_strips(devs, g, PG_WMAX, lead=prev_out[0])
        ins_ = set(stN.gates)
        outn_ = gate_output(devs, g)
        nxt = chain_g[ci_ + 1][0] if ci_ + 1 < len(chain_g) else None
        compact = (prev_out is not None and ins_ == {prev_out[0]} and len(stN.gates) == 1 and
                   stN.contacts[0] == 'VSS' and stP.contacts[0] == 'VDD')
        if compact:
            # its input contacted over its own rail contact, so the link from the stage before
            # is short and the contacts may sit at the rules' least distance from the gate
            lmax = [max(a_, b_) for a_, b_ in zip(stN.ls, stP.ls)]
            stN.space_min(lmax)
            stP.space_min(lmax)
            x = sn(nextc - stN.cx[0])
            plain = (nxt is not None and outn_ not in ports and
                     gate_groups.get(outn_) == {gidx[id(nxt)]})
            if not plain:
                # a tap: its output on an even pin place
                yx = 2 * PITCH * math.ceil((x + stN.cx[-1]) / (2 * PITCH) - 1e-6)
                x = sn(yx - stN.cx[-1])
            crow.padoff[sn(x + stN.gx[0])] = sn(x + stN.cx[0])
        else:
            x = even_grid(x if nextc is None else nextc - stN.cx[0], stN)
        nextc = x + stN.cx[-1] + 2 * (LIC / 2 + DIFF_END) + 0.27
        crow.place_unit(x, stN, stP)
        ins = [n for n in stN.gates]
        outn = gate_output(devs, g)
        cs = list(zip(stN.contacts, stP.contacts))
        ko = max(k for k, c in enumerate(cs) if outn in c)
        xo = [sn(x + stN.cx[k]) for k, c in enumerate(cs) if outn in c]
        # linked: a stage's first input from the stage before, when the link along the contact
        # line passes rail contacts only; any other input is a pin
        if (prev_out is not None and prev_out[2] and ins[0] == prev_out[0] and
                (len(ins) == 1 or cs[0] == ('VSS', 'VDD'))):
            crow.links.append((prev_out[1], sn(x + stN.gx[0])))
        prev_out = (outn, max(xo), all(c == ('VSS', 'VDD') for c in cs[ko + 1:]))
        tapx[outn] = max(xo)
        chain_out = outn
    # centred on the axis, by whole pairs of pin places
    shift = -2 * PITCH * round((crow.units[0][0] + crow.units[-1][0] + crow.units[-1][1].width) / 2 / (2 * PITCH))
    crow.units = [(sn(xl + shift), a_, b_) for xl, a_, b_ in crow.units]
    crow.items = [(sn(xl + shift), st) for xl, st in crow.items]
    crow.links = [(sn(a_ + shift), sn(b_ + shift)) for a_, b_ in crow.links]
    crow.padoff = {sn(a_ + shift): sn(b_ + shift) for a_, b_ in crow.padoff.items()}
    tapx = {k: sn(v + shift) for k, v in tapx.items()}
    # decoders: wanted at their tap's place, packed left to right, then pushed back from the
    # end; places in pin pitches of each cell's first contact (even, as in the chain row)
    order_d = sorted(dec_g, key=lambda n: place[n])
    want = [tapx['c' if place[n][0] == 0 else 'd%d' % place[n][0]] for n in order_d]
    ws = [int(round(unit_pitch(dec_g[n][1]) / PITCH)) for n in order_d]
    ps = []
    for w0, wv in zip(want, ws):
        p = 2 * int(math.ceil((w0 / PITCH - wv / 2) / 2))
        # not past the chain row's left end
        p = max(p, 2 * int(math.ceil((crow.units[0][0] + crow.units[0][1].cx[0]) / PITCH / 2 - 1e-6)))
        if ps:
            p = max(p, ps[-1] + ws[len(ps) - 1])
        ps.append(p)
    pend = 2 * int(math.floor(tapx[chain_out] / PITCH / 2)) + 2
    for i in range(len(ps) - 1, -1, -1):
        lim = pend if i == len(ps) - 1 else ps[i + 1]
        ps[i] = min(ps[i], lim - ws[i])
    for n, p in zip(order_d, ps):
        g, stN, stP = dec_g[n]
        drow.place_unit(sn(p * PITCH - stN.cx[0]), stN, stP)
    for r in (crow, drow):
        for xl, stN, stP in r.units:
            if len(stN.gates) > 1 and len(set(stN.gates)) == 1:
                # a folded inverter: its fingers on one poly bar beside the NMOS, contacted at
                # the first; its outputs joined in the gap, the pin at the last, away from it
                gxs = [sn(xl + gx) for gx in stN.gx]
                r.bars.append((gxs[0], gxs[-1]))
                r.nogate |= set(gxs[1:])
            # a gate's output at more than one contact: joined in the gap on the strap line,
            # its one pin where the fewest input pins stand beside it
            outs = (set(stN.contacts) & set(stP.contacts)) - set(RAILS)
            for on in outs:
                xo = sorted(set(sn(xl + cx) for cx, a, b in zip(stN.cx, stN.contacts, stP.contacts)
                                if on in (a, b)))
                if len(xo) < 2:
                    continue
                gpins = set(sn(xl + gx) for gx in stN.gx) - r.nogate
                keep_x = min(xo, key=lambda x: (sum(abs(x - g) < PITCH + 0.01 for g in gpins), -x))
                r.joins.append((xo[0], xo[-1]))
                r.noout |= set(xo) - {keep_x}
    cellrows = [drow, crow]
    # as few MIM rows as keep the block, its keep-out and three spines a side about within the
    # core (the widest of the analog and the phase generator's rows)
    wide = max([halfw] + [r.halfwidth() for r in cellrows])
    for R in (2, 4, 6, 8):
        mrows, plates = mim_block(R)
        mim_half = max(r.halfwidth() for r in mrows)
        keep = mim_half + 0.14 + 1.34 + SPINE_W / 2      # third metal clear of every capm
        if keep + 3 * SPINE_P + 0.3 <= wide + 1.5:
            break
    # the core holds every row, and beside the MIM block the two spines a side of its top- and
    # bottom-plate nets; the third-metal edge spines 1.34 um from every capm
    halfw = sn(max([halfw, mim_half + M4_SPINE0 + M4_SPINE_P + 0.5,
                    mim_half + 1.34 + 0.25 - 0.6] + [r.halfwidth() for r in cellrows]) + 0.3)

    # ---- series nodes inside one strip need no pin ----
    mosrows = list(analog_rows)
    count = {}
    for r in mosrows + cellrows:
        for _, st in r.items:
            for c in set(st.contacts):
                count[c] = count.get(c, 0) + 1
    gatenets = set(g for r in mosrows + cellrows for _, st in r.items for g in st.gates)
    capnets = set(n for d in devs.values() if 'cap_mim' in d['model'] for n in d['nets'])
    for r in mosrows + mrows + cellrows:
        r.internal = set()
        for _, st in r.items:
            for c in st.contacts:
                if (count[c] == 1 and c not in gatenets and c not in ports and c not in capnets
                        and st.contacts.count(c) == 1):
                    r.internal.add(c)

    # nets that leave a cell row: used in another row, ports, or at more than one strap
    rownets = {}
    for r in mosrows + cellrows:
        for _, st in r.items:
            for n in st.seq:
                rownets.setdefault(n, set()).add(id(r))
    for r in mrows:
        for _, d, _ in r.units:
            for n in d['nets']:
                rownets.setdefault(n, set()).add(id(r))
    for r in cellrows:
        straps = {}
        for xl, stN, stP in r.units:
            for cx, a, b in zip(stN.cx, stN.contacts, stP.contacts):
                for n in (a, b):
                    straps.setdefault(n, set()).add(sn(xl + cx))
        linked_from = set(xc for xc, _ in r.links)
        r.local = set()
        for xl, stN, stP in r.units:
            for st, other in ((stN, stP), (stP, stN)):
                for n in set(st.contacts):
                    if (n not in RAILS and st.contacts.count(n) > 1 and n not in other.contacts
                            and len(rownets[n]) == 1 and n not in ports and
                            sum(n in u.contacts for _, a, b in r.units for u in (a, b)) == 1):
                        r.local.add(n)
        linked_to = set(xg for _, xg in r.links)
        gated = set(g for xl, stN, _ in r.units for gx, g in zip(stN.gx, stN.gates)
                    if sn(xl + gx) not in linked_to)
        r.leaving = set(n for n in rownets if (len(rownets[n]) > 1 or n in ports or n in gated or
                        len(straps.get(n, ())) > 1) and n not in r.local and n not in RAILS)
        r.pins = cell_pins(r)
    # ---- nets that run far along the phase generator: on third-metal tracks over the chain
    # row, away from the channel's crowd; chain pins rise to them, each group of decoder pins
    # reaches them through one feedthrough across the chain row ----
    analog_nets = set(n for r in list(mosrows) + list(mrows) for n in rownets if id(r) in rownets[n])
    vts = [v for v in (-0.7, 0.0, crow.far())]
    busy = {v: [] for v in vts}
    cand = []
    for n in sorted(set(nn for _, nn in crow.pins + drow.pins)):
        xs = [x for x, nn in crow.pins + drow.pins if nn == n]
        if n in ports or n in analog_nets or n in RAILS or max(xs) - min(xs) < M3_SPAN:
            continue
        cand.append((max(xs) - min(xs), n))
    taken_x = set(x for x, _ in crow.pins)
    for _, n in sorted(cand, reverse=True):
        cx = sorted(x for x, nn in crow.pins if nn == n)
        dx = sorted(x for x, nn in drow.pins if nn == n)
        groups = []
        for x in dx:
            if groups and x - groups[-1][-1] < 2.0:
                groups[-1].append(x)
            else:
                groups.append([x])
        # a feedthrough at an odd pin place clear of every chain pin and other feedthrough
        feeds = []
        for gl in groups:
            xm = sum(gl) / len(gl)
            ks = sorted(range(-200, 201), key=lambda k: abs((2 * k + 1) * PITCH - xm))
            for k in ks:
                xf = sn((2 * k + 1) * PITCH)
                if (abs(xf) < crow.halfwidth() - 0.5 and
                        all(abs(xf - t) > 0.5 for t in taken_x | set(f for f, _ in feeds))):
                    feeds.append((xf, gl))
                    break
        xs = cx + [f for f, _ in feeds]
        lo, hi = min(xs), max(xs)
        # a rise to a track on the channel's side passes its neighbours' drops: a net with a
        # chain pin beside another's (a stage of more inputs) takes the one over the far rail
        near = any(abs(x - x2) < PITCH + 0.01 for x in cx for x2, n2 in crow.pins if n2 != n)
        vt = next((v for v in (vts[-1:] if near else vts)
                   if all(hi + 0.7 < a or lo - 0.7 > b for a, b in busy[v])), None)
        if vt is None or len(feeds) != len(groups):
            continue
        busy[vt].append((lo, hi))
        crow.m3[n] = (vt, lo, hi)
        for x in cx:
            crow.rises[(x, n)] = vt
        crow.pins = [(x, nn) for x, nn in crow.pins if nn != n]
        for k, (xf, gl) in enumerate(feeds):
            piece = '%s#%d' % (n, k)
            crow.feeds.append((xf, piece, n, vt))
            crow.pins.append((xf, piece))
            taken_x.add(xf)
            for x in gl:
                drow.rename[(x, n)] = piece
        drow.pins = [(x, drow.rename.get((x, nn), nn)) for x, nn in drow.pins]

    # ---- channels, spines and tracks ----
    mimpairs = [(mrows[i], mrows[i + 1]) for i in range(0, len(mrows), 2)]
    rowpairs = mimpairs + [(fsw, fin), (ln, lp), (drow, crow)]
    chans = []
    for low, high in rowpairs:
        chans.append(dict(low=low, high=high, below=row_pins(low), above=row_pins(high)))
    where = {}
    for i, ch in enumerate(chans):
        for x, n in ch['below'] + ch['above']:
            where.setdefault(n, {}).setdefault(i, []).append(x)
    # the MIM top plates reach their spines along fourth-metal lines over the rows
    for k, r in enumerate(mrows):
        for xu, d, _ in r.units:
            where.setdefault(d['nets'][0], {}).setdefault(k // 2, []).append(xu + d['w'] / 2)
    spine_nets = [n for n, d in where.items() if len(d) > 1 and n not in RAILS]
    slots = {}                      # slot index -> list of (ch_lo, ch_hi)
    spine_x = {}
    twins = {}                      # net -> every x of its spines (a phase line: two)
    kmax = int((halfw - 0.4) / SPINE_P)

    def free(k, lo, hi):
        return all(hi < a - 0 or lo > b + 0 for a, b in slots.get(k, []))

    def take(n, k):
        lo, hi = min(where[n]), max(where[n])
        slots.setdefault(k, []).append((lo, hi))
        twins.setdefault(n, []).append(sn(k * SPINE_P))
        spine_x[n] = twins[n][0]

    def mean_x(n):
        xs = [x for lst in where[n].values() for x in lst]
        return sum(xs) / len(xs)
    # mirrored nets first, in pairs at mirrored slots; then the nets of the axis
    done = set()
    # the MIM block's nets rise on fourth-metal spines right beside its widest row (fourth metal
    # may pass a capm closely; third metal keeps 1.34 um): the top-plate net beside the row, its
    # bottom-plate net outside it, side P left
    m4sp = {}
    for d in devs.values():
        if 'cap_mim' in d['model']:
            for j, n in enumerate(d['nets']):
                if n not in RAILS and n in where:
                    m4sp[n] = j
    for n, j in m4sp.items():
        m = netmirror.get(n, n)
        side = -1 if mean_x(n) < mean_x(m) or (mean_x(n) == mean_x(m) and n < m) else 1
        spine_x[n] = sn(side * (mim_half + M4_SPINE0 + j * M4_SPINE_P))
        twins[n] = [spine_x[n]]
        done.add(n)
    order_nets = sorted(spine_nets, key=lambda n: (abs(mean_x(n)) < 0.5, -(max(where[n]) - min(where[n])), n))
    # the phase lines serve both sides
    phase = [n for n in order_nets if len(chans) - 1 in where[n] and not
             (netmirror.get(n) in where and netmirror.get(n) != n)]
    # each phase line that reaches a mirrored net's channel rises on two spines, a mirrored pair
    # of branches at +-k, so that it lies alike beside both sides' spines, tracks and stubs.
    # No spine runs over the Di columns (the input drains and the latch input gates, joined
    # across the rows in second metal and across the axis in third): every slot is at least
    # DI_CLEAR clear of them
    xdi = max(abs(x) for r in (fin, ln) for xl, st in r.items
              for xs_, ns_ in ((st.cx, st.contacts), (st.gx, st.gates))
              for x, n in zip(xs_, ns_) for x in (sn(xl + x),) if n in DI)
    kmin = int(math.ceil((xdi + 0.07 + DI_CLEAR + SPINE_W / 2) / SPINE_P - 1e-6))
    # the lines with pins nearest the axis on the inner slots, so no track runs far past its pins
    def pin_r(n):
        xs = [abs(x) for i, lst in where[n].items() if i < len(chans) - 1 for x in lst]
        return (sum(xs) / len(xs) if xs else 1e9, n)
    for k, n in enumerate(sorted(phase, key=pin_r)):
        lo, hi = min(where[n]), max(where[n])
        ks = (kmin + k, -kmin - k)
        if not all(free(k_, lo, hi) for k_ in ks):
            raise SystemExit('no spine slot for %s' % n)
        for k_ in ks:
            take(n, k_)
        done.add(n)
    # a mirrored pair's spines keep a free slot from every phase line's (the sources beside a
    # switch gate's spine would take its edges over 15 um)
    kphase = set(abs(int(round(x / SPINE_P))) for n in phase for x in twins.get(n, []))
    for n in order_nets:
        if n in done:
            continue
        m = netmirror.get(n)
        lo, hi = min(where[n]), max(where[n])
        minx = keep if any(i < len(mimpairs) for i in where[n]) else kmin * SPINE_P
        if m and m in where and m != n and len(where[m]) > 1:
            lo, hi = min(lo, min(where[m])), max(hi, max(where[m]))
            k0 = max(1, int(round(abs(mean_x(n)) / SPINE_P)))
            ks = sorted(range(1, kmax + 1), key=lambda k: abs(k - k0))
            for k in ks:
                if (k * SPINE_P >= minx and free(k, lo, hi) and free(-k, lo, hi) and
                        all(abs(k - kp) >= 2 for kp in kphase)):
                    s = -1 if mean_x(n) < 0 else 1
                    take(n, s * k)
                    take(m, -s * k)
                    done |= {n, m}
                    break
            else:
                raise SystemExit('no spine slot for %s / %s' % (n, m))
        else:
            k0 = int(round(mean_x(n) / SPINE_P))
            ks = sorted(range(-kmax, kmax + 1), key=lambda k: (abs(k - k0), k))
            for k in ks:
                if abs(k) * SPINE_P >= minx and free(k, lo, hi):
                    take(n, k)
                    done.add(n)
                    break
            else:
                raise SystemExit('no spine slot for %s' % n)
    # edge spines, one x a side: VSS in first metal, VDD in third metal over it
    xe = sn(halfw + 0.6)
    edge = {'VSS': [-xe, xe], 'VDD': [-xe, xe]}
    for ch in chans:
        # nearest the row above: in the first stage's channel the input pair's gates and
        # sources (short stubs, the sources clear of the switches' phase stubs from below),
        # nested INP s1p s1n INN; in the latch channel the tail (its stubs between the Di
        # stubs) and the Di precharge's gate
        top = ()
        if ch['high'] is fin:
            top = (devs['XM1P']['nets'][1], devs['XM1P']['nets'][2], devs['XM1N']['nets'][2],
                   devs['XM1N']['nets'][1])
        elif any(n in DI for _, n in ch['below'] + ch['above']):
            top = (devs['XMT']['nets'][0], pdP['nets'][1])
        assign_tracks(ch, {n: twins[n] for n, x in spine_x.items()
                           if n in set(nn for _, nn in ch['below'] + ch['above'])}, edge, netmirror,
                      direct=DI, top=top)

    # ---- vertical stacking ----
    y = 0.0
    prev = None
    for i, (ch, (low, high)) in enumerate(zip(chans, rowpairs)):
        if prev is None:
            low.y = 0.0
        elif prev.kind == 'mim' and low.kind == 'mim':
            low.y = prev.y + 1.6
        elif prev.kind == 'mim':
            low.y = prev.y + 0.14 + 0.6
        elif low.kind == 'cell':
            assert prev.kind == 'p', 'a cell row shares its VDD rail'
            low.y = prev.y + low.far()
        else:
            assert prev.kind == low.kind, 'rows back to back must share a rail'
            low.y = prev.y
        ch['ybot'] = low.y + low.extent()
        ch['th'], ch['tp'] = TRACK_H_PG, TRACK_P_PG
        ch['ytop'] = ch['ybot'] + 0.3 + max(1, ch['ntracks']) * ch['tp'] + 0.1 - (ch['tp'] - TRACK_P)
        high.y = ch['ytop'] + high.extent()
        prev = high

    # ---- gates of the phase generator shared by its facing rows: one poly across ----
    def gate_pins(r):
        return set((sn(xl + gx), g) for xl, st in r.items for gx, g in zip(st.gx, st.gates))
    # ---- draw rows ----
    rowpads = {}
    mimlines = []
    for r, pl in zip(mrows, plates):
        rowpads[id(r)] = draw_mim_row(cv, r, pl, spine_x, mimlines)
    for r in mosrows:
        rowpads[id(r)] = draw_mos_row(cv, r, halfw)
    for r in cellrows:
        rowpads[id(r)] = draw_cell_row(cv, r, halfw)
    draw_di(cv, fin, ln, DI, rowpads[id(fin)], rowpads[id(ln)])
    draw_m3_tracks(cv, crow, rowpads[id(crow)])
    use = {'VDD': [], 'VSS': []}
    rails = [('VSS' if r.kind == 'n' else 'VDD', r.y) for r in mosrows]
    rails += [(n, y) for r in cellrows for n, y in (('VSS', r.y), ('VDD', r.Y(r.far())))]
    for rail, yr in rails:
        use[rail].append(yr)
        if rail == 'VSS':
            cv.box('m1', -xe - 0.25, yr - 0.2, xe + 0.25, yr + 0.2)
            continue
        # a VDD rail stops short of the VSS spine and crosses over it in second metal
        cv.box('m1', -xe + 0.45, yr - 0.2, xe - 0.45, yr + 0.2)
        for s in (-1, 1):
            x = s * (xe - 0.6)
            cv.box('via1', x - 0.075, yr - 0.075, x + 0.075, yr + 0.075)
            cv.box('m2', min(x, s * xe) - 0.2, yr - 0.14, max(x, s * xe) + 0.2, yr + 0.14)
            cv.box('via2', s * xe - 0.1, yr - 0.1, s * xe + 0.1, yr + 0.1)
    # ---- channels: tracks, stubs, vias, spines ----
    spine_y = {}
    labels = {}
    for ch in chans:
        low, high = ch['low'], ch['high']
        pl, ph = rowpads[id(low)], rowpads[id(high)]

        def ty(t):
            return sn(ch['ybot'] + 0.3 + TRACK_H / 2 + t * ch['tp'])
        th = ch['th']
        vias = {}
        m2pads = {}             # second-metal pads at the vias of each narrow track
        for n, (a, b) in ch['need'].items():
            yt = ty(ch['track'][n])
            cv.box('m2', a, yt - th / 2, b, yt + th / 2)
            labels.setdefault(n, (('m2pin', (a + b) / 2 if n not in spine_x else spine_x[n], yt)))
            if n in spine_x:
                for xs in twins[n]:
                    cv.box('via2', xs - 0.1, yt - 0.1, xs + 0.1, yt + 0.1)
                    m2pads.setdefault(yt, []).append((xs - 0.185, xs + 0.185, 0.14))
                spine_y.setdefault(n, []).append(yt)
            if n in edge:
                for xe in edge[n]:
                    if n == 'VSS':
                        cv.box('via1', xe - 0.075, yt - 0.075, xe + 0.075, yt + 0.075)
                        m2pads.setdefault(yt, []).append((xe - 0.16, xe + 0.16, 0.13))
                    else:
                        cv.box('via2', xe - 0.1, yt - 0.1, xe + 0.1, yt + 0.1)
                        m2pads.setdefault(yt, []).append((xe - 0.185, xe + 0.185, 0.14))
                    use[n].append(yt)
        for k in ch.get('shields', []):
            # a shield: VSS across the channel, on the edge spines at both ends
            yt = ty(k)
            x0, x1 = min(edge['VSS']), max(edge['VSS'])
            cv.box('m2', x0 - 0.2, yt - th / 2, x1 + 0.2, yt + th / 2)
            for xv in (x0, x1):
                cv.box('via1', xv - 0.075, yt - 0.075, xv + 0.075, yt + 0.075)
                m2pads.setdefault(yt, []).append((xv - 0.16, xv + 0.16, 0.13))
            use['VSS'].append(yt)
        # the Di channel: a VSS wall across it (from pad to pad) on the axis and one outside each
        # outer Di stub as far from it as the axis is from the inner one, so that each Di stub
        # has the latch tail's stub on one side and a wall at the same distance on the other
        # (the extractor's sidewall coupling reaches 8 um); each tied to every shield it crosses
        dix = sorted(set(abs(x) for n in DI for x in ch['straight'].get(n, [])))
        if len(dix) == 2 and ch.get('shields'):
            xi, xo = dix
            # each wall runs from the Di pads in the row below to those in the row above
            ya = min(pl[(x, n)] for x, n in ch['below'] if n in DI)
            yb = max(ph[(x, n)] for x, n in ch['above'] if n in DI)
            for xw in (0.0, xo + xi, -(xo + xi)):
                if any(abs(x - xw) < SAME_X for x, _ in ch['below'] + ch['above']):
                    raise SystemExit('Di wall at %.2f meets a pin' % xw)
                cv.box('m1', xw - STUB_W / 2, ya, xw + STUB_W / 2, yb)
                for k in ch['shields']:
                    yt = ty(k)
                    cv.box('m1', xw - 0.13, yt - 0.16, xw + 0.13, yt + 0.16)
                    cv.box('via1', xw - 0.075, yt - 0.075, xw + 0.075, yt + 0.075)
                    m2pads.setdefault(yt, []).append((xw - 0.16, xw + 0.16, 0.13))
        # stubs beside a Di stub: a mirrored pair's (the latch's ap beside Di+, an beside Di-)
        # drawn to the same length, the shorter on past its via
        reach = {}
        if len(dix) == 2:
            for side, pins in (('below', ch['below']), ('above', ch['above'])):
                near = [(x, n) for x, n in pins if n in ch['need'] and n not in DI and
                        any(0 < abs(abs(x) - xd) <= 0.7 for xd in dix)]
                for x, n in near:
                    m = netmirror.get(n, n)
                    ys = [ty(ch['track'][k]) for _, k in near if k in (n, m)]
                    reach[(x, n)] = max(ys) if side == 'below' else min(ys)
                    if dix[0] < abs(x) < dix[1]:
                        # a stub between the two Di stubs runs on to the far row's Di pads, so
                        # the two never face each other across the channel
                        far = ph if side == 'below' else pl
                        ys = [far[(x_, n_)] for x_, n_ in far if n_ in DI]
                        reach[(x, n)] = min(ys) if side == 'below' else max(ys)
        # the latch's nets: a net and its image lie on two tracks (their spans overlap at the
        # axis), so every stub of either runs to the farther of the two, past its own via: each
        # pin's stub then has its image's length
        for side, pins, fpins in (('below', ch['below'], ch['above']),
                                  ('above', ch['above'], ch['below'])):
            for x, n in pins:
                m = netmirror.get(n, n)
                if n not in LATCH or m not in ch['track'] or n not in ch['track']:
                    continue
                kt = [ch['track'][n], ch['track'][m]]
                k = max(kt) if side == 'below' else min(kt)
                for xf, nf in fpins:
                    # a facing pin of another net at this x must keep its track beyond the end
                    if nf != n and abs(xf - x) < SAME_X and nf in ch['track'] and (
                            ch['track'][nf] <= k if side == 'below' else ch['track'][nf] >= k):
                        raise SystemExit('latch stub of %s at %.2f meets %s' % (n, x, nf))
                y = ty(k)
                old_r = reach.get((x, n))
                if old_r is not None:
                    y = max(old_r, y) if side == 'below' else min(old_r, y)
                reach[(x, n)] = y
        shared = low.shared & high.shared if low.kind != 'mim' else set()
        for x, n in shared:
            l = 0.15
            cv.box('poly', x - l / 2, low.y + low.extent(), x + l / 2, high.y - high.extent())
            if n in ch['need']:
                # the gate's contact on its own track: poly, licon, li, mcon, first metal, via1
                yt = ty(ch['track'][n])
                cv.box('poly', x - 0.135, yt - 0.165, x + 0.135, yt + 0.165)
                cv.box('npc', x - 0.185, yt - 0.185, x + 0.185, yt + 0.185)
                cv.box('licon', x - LIC / 2, yt - LIC / 2, x + LIC / 2, yt + LIC / 2)
                cv.box('li', x - LIC / 2, yt - 0.165, x + LIC / 2, yt + 0.165)
                cv.box('mcon', x - LIC / 2, yt - LIC / 2, x + LIC / 2, yt + LIC / 2)
                cv.box('m1', x - 0.13, yt - 0.16, x + 0.13, yt + 0.16)
                vias.setdefault(yt, []).append(x)
        for side, pins, pads in (('below', ch['below'], pl), ('above', ch['above'], ph)):
            for x, n in pins:
                if (x, n) in shared:
                    continue
                yp = pads[(x, n)]
                if n in ch['need']:
                    yt = ty(ch['track'][n])
                    cv.box('m1', x - STUB_W / 2, yp, x + STUB_W / 2, reach.get((x, n), yt))
                    vias.setdefault(yt, []).append(x)
                    cv.box('m1', x - 0.13, yt - 0.16, x + 0.13, yt + 0.16)
                else:
                    # one x in this channel: a straight stub between the facing pins
                    other = ph if side == 'below' else pl
                    if (x, n) in other:
                        cv.box('m1', x - STUB_W / 2, yp, x + STUB_W / 2, other[(x, n)])
                    else:
                        # a lone pin (a port): a short stub gives its metal the minimum area
                        dy = 0.6 if side == 'below' else -0.6
                        cv.box('m1', x - STUB_W / 2, yp, x + STUB_W / 2, yp + dy)
                    labels.setdefault(n, ('m1pin', x, yp))
        for yt, xs in vias.items():
            xs = sorted(set(xs))
            last = -1e9
            for x in xs:
                # pins of one net closer than a via pitch share one via and a joined pad
                if x - last >= 0.32:
                    cv.box('via1', x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
                    m2pads.setdefault(yt, []).append((x - 0.16, x + 0.16, 0.13))
                    last = x
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.40:
                    cv.box('m1', a - 0.13, yt - 0.16, b + 0.13, yt + 0.16)
        for yt, lst in m2pads.items():
            # pads on one track closer than the spacing rule are drawn as one
            lst = sorted(lst)
            for (a0, a1, ah), (b0, b1, bh) in zip(lst, lst[1:]):
                if b0 - a1 < 0.3:
                    h = min(ah, bh)
                    cv.box('m2', a1 - 0.01, yt - h, b0 + 0.01, yt + h)
            for a0, a1, ah in lst:
                cv.box('m2', a0, yt - ah, a1, yt + ah)
    for n, ys in list(spine_y.items()):
        if n in m4sp:
            # each channel via of a fourth-metal spine goes on up: third-metal pad, via3
            for yv in ys:
                xs = spine_x[n]
                cv.box('m3', xs - 0.25, yv - 0.25, xs + 0.25, yv + 0.25)
                cv.box('via3', xs - 0.1, yv - 0.1, xs + 0.1, yv + 0.1)
    for n, yl in mimlines:
        if n in spine_x:
            spine_y.setdefault(n, []).append(yl)
    for n, ys in spine_y.items():
        xs = spine_x[n]
        if n in m4sp:
            cv.box('m4', xs - 0.2, min(ys) - 0.2, xs + 0.2, max(ys) + 0.2)
            continue
        for xs in twins[n]:
            cv.box('m3', xs - SPINE_W / 2, min(ys) - 0.165, xs + SPINE_W / 2, max(ys) + 0.165)
    for s in (-1, 1):
        cv.box('m1', s * xe - 0.25, min(use['VSS']) - 0.2, s * xe + 0.25, max(use['VSS']) + 0.2)
        cv.box('m3', s * xe - 0.25, min(use['VDD']) - 0.2, s * xe + 0.25, max(use['VDD']) + 0.2)
    # ---- port labels on metal, in the top cell ----
    for p in ports:
        if p in RAILS:
            yr = use[p][0]
            cv.box('m1pin', -0.1, yr - 0.1, 0.1, yr + 0.1)
            cv.text('m1pin', p, 0.0, yr)
            continue
        if p not in labels:
            raise SystemExit('port %s has no metal to label' % p)
        lay, x, yv = labels[p]
        cv.box(lay, x - 0.07, yv - 0.07, x + 0.07, yv + 0.07)
        cv.text(lay, p, x, yv)
    cv.ly.write(out)
    bb = cv.top.bbox()
    print('sa_core layout: %.2f x %.2f um, %d channels, %d spines -> %s' % (
        bb.width() / 1000, bb.height() / 1000, len(chans), len(spine_x), out))


if __name__ == '__main__':
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build(sys.argv[1], sys.argv[2])
