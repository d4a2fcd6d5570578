#!/usr/bin/env python3
"""readback: judge the reads of a read/write bench (rw250, rw400) from the file it wrote.

The bench writes reads.txt with ngspice `echo` lines, in any order:

    vdd 1.8                 the supply of the run, V (once)
    cells A0 A1 B0 B1       the cells the bench expects to read (once, names unique)
    read A0 1 1.79          cell, expected bit, Q at the read in V ("nan" if not measured)

A read gives bit 1 when Q > vdd/2 (exactly vdd/2 reads 0). Figures, printed as "name = N":

    reads   = read lines with a measured Q
    unread  = read lines with Q "nan", plus listed cells that have no read line at all
    errors  = reads whose bit differs from the expected bit, plus unread

Each read is printed on its own line first. The file is the first argument, else
$SIGNOFF_DIR/reads.txt. A missing file, a missing or repeated vdd or cells line, a line that
does not parse, or a read of a cell not listed exits with status 2 and prints no figure: a check
that cannot run fails. Wrong bits do not change the status; the figure is judged.

Run: python3 benches/readback.py [reads.txt]
"""

import math
import sys

import postfile


class ReadsError(Exception):
    """The reads file cannot be judged."""


def _number(text, what, lineno):
    try:
        value = float(text)
    except ValueError:
        raise ReadsError(f"line {lineno}: {what} {text!r} is not a number") from None
    if math.isinf(value):
        raise ReadsError(f"line {lineno}: {what} {text!r} is not finite")
    return value


def parse(text):
    """Return (vdd, cells, reads) from the file's text; reads are (lineno, cell, bit, q or None)."""
    vdd = None
    cells = None
    reads = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0].lower()
        if key == "vdd":
            if len(fields) != 2:
                raise ReadsError(f"line {lineno}: expected 'vdd VOLTS': {line.strip()!r}")
            if vdd is not None:
                raise ReadsError(f"line {lineno}: a second vdd line")
            vdd = _number(fields[1], "vdd", lineno)
            if math.isnan(vdd) or vdd <= 0:
                raise ReadsError(f"line {lineno}: vdd must be a positive voltage, not {fields[1]!r}")
        elif key == "cells":
            if len(fields) < 2:
                raise ReadsError(f"line {lineno}: the cells line names no cell")
            if cells is not None:
                raise ReadsError(f"line {lineno}: a second cells line")
            cells = fields[1:]
            if len(set(cells)) != len(cells):
                raise ReadsError(f"line {lineno}: a cell is named twice: {' '.join(cells)}")
        elif key == "read":
            if len(fields) != 4:
                raise ReadsError(f"line {lineno}: expected 'read CELL BIT VOLTS': {line.strip()!r}")
            cell, bit_text, q_text = fields[1:]
            if bit_text not in ("0", "1"):
                raise ReadsError(f"line {lineno}: expected bit {bit_text!r} is not 0 or 1")
            if q_text.lower().lstrip("+-") == "nan":
                q = None
            else:
                q = _number(q_text, "Q", lineno)
                if math.isnan(q):
                    q = None
            reads.append((lineno, cell, int(bit_text), q))
        else:
            raise ReadsError(f"line {lineno}: unknown line {line.strip()!r}")
    if vdd is None:
        raise ReadsError("no vdd line")
    if cells is None:
        raise ReadsError("no cells line")
    for lineno, cell, _, _ in reads:
        if cell not in cells:
            raise ReadsError(f"line {lineno}: read of cell {cell!r}, not in the cells line")
    return vdd, cells, reads


def judge(vdd, cells, reads):
    """Return (lines, figures): one line a read, then the figures reads, errors, unread."""
    lines = []
    measured = wrong = unread = 0
    threshold = vdd / 2
    for _, cell, expected, q in reads:
        if q is None:
            unread += 1
            lines.append(f"read {cell}: expected {expected}, not measured: UNREAD")
            continue
        measured += 1
        bit = 1 if q > threshold else 0
        verdict = "ok" if bit == expected else "WRONG"
        if bit != expected:
            wrong += 1
        lines.append(f"read {cell}: expected {expected}, got {bit} (Q {q:.4f} V, threshold "
                     f"{threshold:.4f} V): {verdict}")
    read_cells = {cell for _, cell, _, _ in reads}
    for cell in cells:
        if cell not in read_cells:
            unread += 1
            lines.append(f"read {cell}: no read line: UNREAD")
    figures = [("reads", measured), ("errors", wrong + unread), ("unread", unread)]
    return lines, figures


def main(argv):
    given = postfile.read(argv, "reads.txt", "readback")
    if given is None:
        return 2
    path, text = given
    try:
        vdd, cells, reads = parse(text)
    except ReadsError as e:
        print(f"readback: {path}: {e}", file=sys.stderr)
        return 2
    lines, figures = judge(vdd, cells, reads)
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
