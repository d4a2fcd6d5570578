#!/usr/bin/env python3
"""Side-to-side coupling table of the extracted sa_core.

Usage: coupling_table.py [EXTRACTED.spice] [--all]

Reads the flat netlist that `signoff extract signoff/sa_core.toml sa_core` writes
(build/extracted/sa_core.spice by default) and sums its wiring capacitors (the C lines) by net
pair. For each mirrored pair of the core (side P, side N: the nets that trade places when the two
inputs are swapped) it compares the P net's couplings with the N net's, and prints one row a
pair: the two nets' total wiring capacitance and their difference in percent, then the largest
coupling difference and what it is to. A total passes within 2 %.

What a coupling is compared with:
- a net of neither side x (a phase line, a clock, a rail, the latch tail): C(P, x) with C(N, x),
  within 0.05 fF or 5 %, whichever is larger;
- a mirrored pair (y, y'), once for the pair: the P net's coupling to y with the N net's to y'
  (the same side) and the P net's to y' with the N net's to y (the other side), each within
  0.05 fF or 5 %; the row shows the two nets' sums, the larger of the two differences, and
  whether that pair's imbalance is common (cm: the two differences alike, [C(P, y) + C(P, y')] -
  [C(N, y') + C(N, y)] is what a swing of y and y' together, or the pair as a static load, puts
  on P and N unequally) or differential (dm: [C(P, y) - C(P, y')] - [C(N, y') - C(N, y)], what
  y and y' moving apart put on them unequally).
The pairing is the swap of the two inputs, not the drawing's mirror: a net drawn on both sides of
the axis (a common-centroid pair: the latch input pair's ap outside its an on both sides, the
first stage's INP outside INN) is its own mirror image, couples alike to both members of a
mirrored pair, and is still set against its swap partner. Such a coupling is one row of common
part (ap to opb and onb 0.11 fF each against none on an: 0.11 fF a member, cm), not two
unrelated side-to-side differences.
--all also prints every coupling outside its bound. The exit status is 1 when anything is
outside its bound.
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
    with open(path) as f:
        text = f.read().replace('\n+', ' ')
    if '.subckt sa_core ' in text:
        # a file of several cells (a bench's cells.spice): sa_core's alone
        text = text.split('.subckt sa_core ', 1)[1].split('.ends', 1)[0]
    for ln in text.splitlines():
        t = ln.split()
        if len(t) < 4 or not t[0][:1] in 'Cc':
            continue
        a, b, v = t[1], t[2], t[3]
        m = re.match(r'([-+0-9.eE]+)([a-zA-Z]*)$', v)
        scale = {'': 1e15, 'f': 1.0, 'a': 1e-3, 'p': 1e3, 'n': 1e6, 'u': 1e9}.get(
            m.group(2).lower()[:1] if m else None)
        if scale is None:
            raise SystemExit('coupling_table: a value it cannot read: %s' % ln.strip())
        if a != b:
            cap[tuple(sorted((a, b)))] += float(m.group(1)) * scale
    return cap


def bound(*caps):
    return max(ABS_FF, REL * max(abs(c) for c in caps))


def compare(cap, p, n, pairs=PAIRS):
    """Every coupling of the pair (p, n), as rows (name, P fF, N fF, diff, part, out):
    nets of neither side one row each, mirrored pairs one row each (P and N: the sums of the
    two couplings; diff: the larger member difference; part: cm or dm, the larger of the
    common and differential parts)."""
    mir = {}
    for a, b in pairs:
        mir[a], mir[b] = b, a
    side_p = set(a for a, _ in pairs)

    def c(a, b):
        return cap.get(tuple(sorted((a, b))), 0.0)
    nets = set(x for k in cap for x in k) - {p, n}
    # each partner once: a net of neither side, or a mirrored pair by its side-P member
    partners = set(x if mir.get(x, x) == x or x in side_p else mir[x] for x in nets)
    rows = []
    for x in sorted(partners):
        m = mir.get(x, x)
        if m == x:
            cp, cn = c(p, x), c(n, x)
            d = cp - cn
            rows.append((x, cp, cn, d, '', abs(d) > bound(cp, cn)))
        else:
            # y = x (side P), y' = m: P's couplings (y, y') against N's (y', y), member by
            # member (the same side, the other side), and as the common and differential parts
            d_same = c(p, x) - c(n, m)
            d_other = c(p, m) - c(n, x)
            cm, dm = d_same + d_other, d_same - d_other
            d = d_same if abs(d_same) >= abs(d_other) else d_other
            out = abs(d_same) > bound(c(p, x), c(n, m)) or abs(d_other) > bound(c(p, m), c(n, x))
            rows.append(('%s/%s' % (x, m), c(p, x) + c(p, m), c(n, m) + c(n, x), d,
                         'cm' if abs(cm) >= abs(dm) else 'dm', out))
    rows.sort(key=lambda r: -abs(r[3]))
    return rows


def main(argv):
    args = [a for a in argv if not a.startswith('--')]
    path = args[0] if args else 'build/extracted/sa_core.spice'
    show_all = '--all' in argv
    cap = read(path)
    nets = set(x for k in cap for x in k)
    bad = 0
    print('%-9s %8s %8s %6s   %-22s %7s %7s %7s' % ('pair', 'C_P fF', 'C_N fF', 'dC %',
                                                   'worst coupling to', 'P fF', 'N fF', 'diff'))
    for p, n in PAIRS:
        if p not in nets and n not in nets:
            continue
        tp = sum(v for k, v in cap.items() if p in k)
        tn = sum(v for k, v in cap.items() if n in k)
        dt = 100.0 * (tp - tn) / max(tp, tn, 1e-9)
        rows = compare(cap, p, n)
        w = rows[0] if rows else ('-', 0, 0, 0, '', False)
        out = [r for r in rows if r[5]]
        flag = '' if not out and abs(dt) <= 100 * TOT_REL else '  <- out'
        bad += bool(flag)
        print('%-9s %8.2f %8.2f %+6.1f   %-22s %7.3f %7.3f %+7.3f%s' % (
            p + '/' + n, tp, tn, dt, (w[0] + ' ' + w[4]).strip(), w[1], w[2], w[3], flag))
        if show_all:
            for r in out:
                print('    %-22s %7.3f %7.3f %+7.3f' % (
                    (r[0] + ' ' + r[4]).strip(), r[1], r[2], r[3]))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
