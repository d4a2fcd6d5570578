#!/usr/bin/env python3
"""tripfind: the trip points of calres's two searches, from the reads file the bench wrote.

benches/calres.sp writes trips.txt with ngspice `echo` lines, in the order of the reads:

    vdd 1.8                      the supply of the run, V (once)
    caldone yes                  whether CAL_DONE rose (once: yes or no)
    real 1 1.79                  a real read: its datum, Q at the CLK rise after it (V, or nan)
    test A 0.00123 1.79 1.80     a test read of search A (after a 1) or B (after a 0): its input
                                 BLM - BLMB (V), Q in the bench's window and at the CLK rise (V)

A Q gives bit 1 when it is above vdd/2. Each search's trip point is the mean of the lowest input
that decided 1 and the highest input that decided 0; its bracket is their distance. Figures,
printed as "name = N" in mV:

    tripa_mv, tripb_mv   the trip points after a 1 (A) and after a 0 (B), INP - INN
    vres_signed_mv       (tripa_mv + tripb_mv) / 2
    vres_mv              |vres_signed_mv|: the residual after calibration
    hyst_mv              |tripa_mv - tripb_mv|: the trip point's memory of the previous read
    bracket_a_mv, bracket_b_mv
    n_real_wrong         real reads that decided against their datum or were not read
    n_tests              test reads in the file

No trip, residual or hysteresis figure is printed (the reason is) if CAL_DONE never rose, a real
read is wrong or unread, a test read was not measured or its Q changed between the window and the
rise, a search lacks an input that decided 1 or one that decided 0 (it ran to its range), or a
search's decisions are not ordered by their inputs (a 1 at or below a 0). The exit status is then
still 0: the row has no figure and fails. A missing file, a missing or repeated vdd or caldone
line, or a line that does not parse exits with status 2 and prints no figure.

Run: python3 benches/tripfind.py [trips.txt]   (default $SIGNOFF_DIR/trips.txt)
"""

import math
import sys

import postfile


class TripsError(Exception):
    """The reads file cannot be judged."""


def _number(text, what, lineno, nan_ok=False):
    if nan_ok and text.lower().lstrip("+-") == "nan":
        return None
    try:
        value = float(text)
    except ValueError:
        raise TripsError(f"line {lineno}: {what} {text!r} is not a number") from None
    if math.isnan(value) or math.isinf(value):
        raise TripsError(f"line {lineno}: {what} {text!r} is not finite")
    return value


def parse(text):
    """Return (vdd, caldone, reals, tests): reals are (datum, q or None), tests
    (search, diff or None, q_window or None, q_rise or None)."""
    vdd = caldone = None
    reals, tests = [], []
    for lineno, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key == "vdd":
            if len(fields) != 2 or vdd is not None:
                raise TripsError(f"line {lineno}: expected one 'vdd VOLTS' line: {line.strip()!r}")
            vdd = _number(fields[1], "vdd", lineno)
            if vdd <= 0:
                raise TripsError(f"line {lineno}: vdd must be positive, not {fields[1]!r}")
        elif key == "caldone":
            if len(fields) != 2 or fields[1] not in ("yes", "no") or caldone is not None:
                raise TripsError(f"line {lineno}: expected one 'caldone yes|no' line: {line.strip()!r}")
            caldone = fields[1] == "yes"
        elif key == "real":
            if len(fields) != 3 or fields[1] not in ("0", "1"):
                raise TripsError(f"line {lineno}: expected 'real 0|1 VOLTS': {line.strip()!r}")
            reals.append((int(fields[1]), _number(fields[2], "Q", lineno, nan_ok=True)))
        elif key == "test":
            # ngspice's echo writes the search's name in lower case
            if len(fields) != 5 or fields[1].upper() not in ("A", "B"):
                raise TripsError(f"line {lineno}: expected 'test A|B DIFF QWIN QRISE': {line.strip()!r}")
            tests.append((fields[1].upper(), *(_number(f, w, lineno, nan_ok=True)
                                       for f, w in zip(fields[2:], ("input", "Q", "Q")))))
        else:
            raise TripsError(f"line {lineno}: unknown line {line.strip()!r}")
    if vdd is None:
        raise TripsError("no vdd line")
    if caldone is None:
        raise TripsError("no caldone line")
    return vdd, caldone, reals, tests


def judge(vdd, caldone, reals, tests):
    """Return (lines, figures, reasons): figures as (name, value); reasons why no trip is given."""
    half = vdd / 2
    lines, reasons = [], []
    if not caldone:
        reasons.append("CAL_DONE never rose")
    wrong = 0
    for datum, q in reals:
        if q is None or (q > half) != bool(datum):
            wrong += 1
            lines.append(f"real read of a {datum}: Q {q if q is None else f'{q:.4f} V'}: WRONG or unread")
    if wrong:
        reasons.append(f"{wrong} real read(s) wrong or unread")
    if not reals:
        reasons.append("no real read")
    sides = {"A": ([], []), "B": ([], [])}
    for search, diff, qw, qr in tests:
        if diff is None or qw is None or qr is None:
            reasons.append(f"a test read of search {search} was not measured")
            continue
        if (qw > half) != (qr > half):
            reasons.append(f"a test read of search {search} changed Q between the window and the rise")
            continue
        bit = qr > half
        sides[search][1 if bit else 0].append(diff)
        lines.append(f"test {search}: input {diff * 1e3:+.4f} mV, Q {int(bit)}")
    figures = [("n_real_wrong", wrong), ("n_tests", len(tests))]
    trips = {}
    for search, (zeros, ones) in sides.items():
        if not ones or not zeros:
            reasons.append(f"search {search} has no input that decided {1 if not ones else 0} "
                           "(it ran to its range)")
            continue
        low1, high0 = min(ones), max(zeros)
        if low1 <= high0:
            reasons.append(f"search {search}: an input of {low1 * 1e3:.4f} mV decided 1 and one of "
                           f"{high0 * 1e3:.4f} mV decided 0 (decisions not ordered by input)")
            continue
        trips[search] = (low1 + high0) / 2
        figures.append((f"bracket_{search.lower()}_mv", (low1 - high0) * 1e3))
    if reasons:
        return lines, figures, reasons
    ta, tb = trips["A"] * 1e3, trips["B"] * 1e3
    mean = (ta + tb) / 2
    figures += [("tripa_mv", ta), ("tripb_mv", tb), ("vres_signed_mv", mean),
                ("vres_mv", abs(mean)), ("hyst_mv", abs(ta - tb))]
    return lines, figures, reasons


def main(argv):
    given = postfile.read(argv, "trips.txt", "tripfind")
    if given is None:
        return 2
    path, text = given
    try:
        parsed = parse(text)
    except TripsError as e:
        print(f"tripfind: {path}: {e}", file=sys.stderr)
        return 2
    lines, figures, reasons = judge(*parsed)
    for line in lines:
        print(line)
    for reason in reasons:
        print(f"tripfind: no trip point: {reason}")
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
