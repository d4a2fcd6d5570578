#!/usr/bin/env python3
"""Side-to-side coupling table of the extracted sa_core.

Usage: coupling_table.py [EXTRACTED.spice] [--all]

Reads the flat netlist that `signoff extract signoff/sa_core.toml sa_core` writes
(build/extracted/sa_core.spice by default) and sums its wiring capacitors (the C lines) by net
pair. For each mirrored pair of the core (side P, side N) it compares every coupling of the P net
to a net x with the N net's coupling to x's mirror image (x itself for a net of neither side:
the phase lines, clocks, rails, taps), and prints one row a pair: the two nets' total wiring
capacitance and their difference in percent, then the largest side-to-side coupling difference
and the net it is to. A coupling passes within 0.05 fF or 5 %, whichever is larger; a total
within 2 %. --all also prints every coupling outside that bound. The exit status is 1 when
anything is outside its bound.
"""
import re
import sys
from collections import defaultdict

# the core's mirrored nets, side P first (cells/sa_core.spice: each device ...P has its mirror
# ...N; the output buffers and the SR latch are mirrored gate by gate)
PAIRS = [('INP', 'INN'), ('VBP', 'VBN'), ('dip', 'din'), ('s1p', 's1n'), ('sp', 'sn'),
         ('pp', 'pn'), ('ap', 'an'), ('op', 'on'), ('opb', 'onb'), ('xq1', 'xq2'),
         ('Q', 'QB')]
ABS_FF, REL, TOT_REL = 0.05, 0.05, 0.02


def read(path):
    """net pair (sorted) -> capacitance in fF, from every C line of the netlist."""
    cap = defaultdict(float)
    text = open(path).read().replace('\n+', ' ')
    if '.subckt sa_core ' in text:
        # a file of several cells (a bench's cells.spice): sa_core's alone
        text = text.split('.subckt sa_core ', 1)[1].split('.ends', 1)[0]
    for ln in text.splitlines():
        t = ln.split()
        if len(t) < 4 or not t[0][:1] in 'Cc':
            continue
        a, b, v = t[1], t[2], t[3]
        m = re.match(r'([-+0-9.eE]+)([a-zA-Z]*)', v)
        scale = {'': 1e15, 'f': 1.0, 'a': 1e-3, 'p': 1e3}.get(m.group(2).lower()[:1], 1e15)
        if a != b:
            cap[tuple(sorted((a, b)))] += float(m.group(1)) * scale
    return cap


def main(argv):
    args = [a for a in argv if not a.startswith('--')]
    path = args[0] if args else 'build/extracted/sa_core.spice'
    show_all = '--all' in argv
    cap = read(path)
    mir = {}
    for a, b in PAIRS:
        mir[a], mir[b] = b, a

    def c(a, b):
        return cap.get(tuple(sorted((a, b))), 0.0)
    nets = set(n for k in cap for n in k)
    bad = 0
    print('%-9s %8s %8s %6s   %-22s %7s %7s %7s' % ('pair', 'C_P fF', 'C_N fF', 'dC %',
                                                   'worst coupling to', 'P fF', 'N fF', 'diff'))
    for p, n in PAIRS:
        if p not in nets and n not in nets:
            continue
        tp = sum(v for k, v in cap.items() if p in k)
        tn = sum(v for k, v in cap.items() if n in k)
        dt = 100.0 * (tp - tn) / max(tp, tn, 1e-9)
        rows = []
        for x in sorted(nets - {p, n}):
            cp, cn = c(p, x), c(n, mir.get(x, x))
            d = cp - cn
            lim = max(ABS_FF, REL * max(abs(cp), abs(cn)))
            rows.append((abs(d), x if mir.get(x, x) == x else '%s/%s' % (x, mir[x]), cp, cn, d,
                         abs(d) > lim))
        rows.sort(key=lambda r: -r[0])
        w = rows[0] if rows else (0, '-', 0, 0, 0, False)
        out = [r for r in rows if r[5]]
        flag = '' if not out and abs(dt) <= 100 * TOT_REL else '  <- out'
        bad += bool(flag)
        print('%-9s %8.2f %8.2f %+6.1f   %-22s %7.3f %7.3f %+7.3f%s' % (
            p + '/' + n, tp, tn, dt, w[1], w[2], w[3], w[4], flag))
        if show_all:
            for r in out:
                print('    %-22s %7.3f %7.3f %+7.3f' % (r[1], r[2], r[3], r[4]))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
