"""Tests of layout/coupling_table.py on small hand-written netlists: couplings to a net of
neither side compared directly, a coupling to a mirrored pair once for the pair (the same side
and the other side, member by member), a net drawn on both sides of the axis (common centroid)
that couples alike to both members of a pair read as one common-part row, and the totals."""

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import coupling_table as ct  # noqa: E402


def netlist(lines):
    """A scratch sa_core of C lines only; returns its read() table."""
    text = ".subckt sa_core INP INN VBP VBN CLK PCHB Q QB VDD VSS\n"
    text += "".join("C%d %s %s %sf\n" % (i, a, b, v) for i, (a, b, v) in enumerate(lines))
    text += ".ends sa_core\n"
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
        f.write(text)
    try:
        return ct.read(f.name)
    finally:
        os.unlink(f.name)


def row(rows, name):
    return [r for r in rows if r[0] == name][0]


class CouplingTable(unittest.TestCase):
    def test_units_and_sums(self):
        cap = netlist([("ap", "VSS", "1.5"), ("VSS", "ap", "0.5"), ("ap", "an", "0.2")])
        self.assertAlmostEqual(cap[("VSS", "ap")], 2.0)
        self.assertAlmostEqual(cap[("an", "ap")], 0.2)

    def test_unreadable_value_fails(self):
        # a value in a unit it does not know is an error, never read as farads
        with self.assertRaises(SystemExit):
            netlist([("ap", "VSS", "1.5x")])

    def test_net_of_neither_side(self):
        cap = netlist([("ap", "phil", "0.80"), ("an", "phil", "0.89")])
        r = row(ct.compare(cap, "ap", "an"), "phil")
        self.assertAlmostEqual(r[3], -0.09)
        self.assertTrue(r[5])
        cap = netlist([("ap", "phil", "0.80"), ("an", "phil", "0.83")])
        self.assertFalse(row(ct.compare(cap, "ap", "an"), "phil")[5])

    def test_mirrored_pair_once(self):
        # side-mirrored: ap beside opb as an beside onb; one row for the pair, balanced
        cap = netlist([("ap", "opb", "0.30"), ("an", "onb", "0.30"),
                       ("ap", "onb", "0.02"), ("an", "opb", "0.02")])
        rows = ct.compare(cap, "ap", "an")
        self.assertEqual([r[0] for r in rows if "opb" in r[0] or "onb" in r[0]], ["opb/onb"])
        r = row(rows, "opb/onb")
        self.assertAlmostEqual(r[1], 0.32)
        self.assertAlmostEqual(r[2], 0.32)
        self.assertAlmostEqual(r[3], 0.0)
        self.assertFalse(r[5])

    def test_common_centroid_net(self):
        # ap on both sides of the axis: alike to opb and onb (0.11 each), an to neither; one
        # row, the common part, 0.11 fF a member, outside the bound
        cap = netlist([("ap", "opb", "0.11"), ("ap", "onb", "0.11")])
        r = row(ct.compare(cap, "ap", "an"), "opb/onb")
        self.assertEqual(r[4], "cm")
        self.assertAlmostEqual(r[3], 0.11)
        self.assertTrue(r[5])

    def test_differential_part(self):
        # ap nearer its own side's output, an alike nearer its own: balanced; ap nearer the
        # other side's output: differential part
        cap = netlist([("ap", "opb", "0.40"), ("ap", "onb", "0.10"),
                       ("an", "onb", "0.10"), ("an", "opb", "0.40")])
        r = row(ct.compare(cap, "ap", "an"), "opb/onb")
        self.assertEqual(r[4], "dm")
        self.assertAlmostEqual(abs(r[3]), 0.30)
        self.assertTrue(r[5])

    def test_exit_status(self):
        good = [("ap", "VSS", "4.0"), ("an", "VSS", "4.02")]
        bad = [("ap", "VSS", "4.0"), ("an", "VSS", "4.3")]
        for lines, status in ((good, 0), (bad, 1)):
            text = ".subckt sa_core A\n" + "".join(
                "C%d %s %s %sf\n" % (i, a, b, v) for i, (a, b, v) in enumerate(lines)) + ".ends\n"
            with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
                f.write(text)
            try:
                with open(os.devnull, "w") as null:
                    out, sys.stdout = sys.stdout, null
                    try:
                        self.assertEqual(ct.main([f.name]), status)
                    finally:
                        sys.stdout = out
            finally:
                os.unlink(f.name)


if __name__ == "__main__":
    unittest.main()
