"""Tests of benches/search2.inc, the two interleaved trip-point searches of the offset and calhalf
benches, around a behavioural comparator with known trip points after a 1 (T1) and after a 0
(T0): each search must find its own one (not the other's, not twice or half of it), in both
orders of T1 and T0, and a comparator that never decides must leave the searches at their range
(where the benches print no figure). Needs ngspice."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "tests", "cases", "search2", "cmp.sp.in")
# last step of a search of ten decisions from 20 mV: the bound on its error
LAST_STEP_MV = 20.0 / 2 ** 9


def run(t1_mv, t0_mv, qstuck=0):
    """Run the comparator deck; return its printed figures as a dict of floats."""
    with open(TEMPLATE) as f:
        text = f.read()
    text = (text.replace("@T1@", f"{t1_mv}m").replace("@T0@", f"{t0_mv}m")
            .replace("@QSTUCK@", str(qstuck)).replace("@ROOT@", ROOT))
    with tempfile.TemporaryDirectory() as tmp:
        deck = os.path.join(tmp, "cmp.sp")
        with open(deck, "w") as f:
            f.write(text)
        out = subprocess.run(["ngspice", "-b", deck], cwd=tmp, capture_output=True, text=True,
                             timeout=120)
    figures = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(\w+)\s+=\s+(\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    if out.returncode != 0 or "tripa_mv" not in figures:
        raise RuntimeError(f"ngspice failed: {out.returncode}\n{out.stdout[-2000:]}\n{out.stderr[-2000:]}")
    return figures


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class Search2Test(unittest.TestCase):

    def check(self, t1, t0):
        f = run(t1, t0)
        self.assertGreaterEqual(f["n_a"], 10)
        self.assertGreaterEqual(f["n_b"], 10)
        self.assertAlmostEqual(f["tripa_mv"], t1, delta=LAST_STEP_MV * 1.1)
        self.assertAlmostEqual(f["tripb_mv"], t0, delta=LAST_STEP_MV * 1.1)

    def test_after_one_below_after_zero(self):
        self.check(-1.3, 2.1)

    def test_after_one_above_after_zero(self):
        self.check(2.1, -1.3)

    def test_no_memory(self):
        self.check(7.7, 7.7)

    def test_comparator_that_never_decides_ends_at_range(self):
        f = run(0.0, 0.0, qstuck=1)
        # every decision is 1: every read falls to search A, which runs down to the bottom of its
        # +-40 mV range (beyond the 39.8 mV the benches accept), and B gets no decision (the
        # benches ask for ten each)
        self.assertLess(f["tripa_mv"], -39.8)
        self.assertLess(f["n_b"], 10)


if __name__ == "__main__":
    unittest.main()
