"""Tests of benches/tripfind.py (calres's post step) on the reads files in tests/cases/tripfind/.

Run from the project's root: python3 -m unittest discover -s tests
Each case runs the script as the bench's post step does (a child python3 process) and checks its
exit status and figures: known trip points in both orders of the two searches, each reason for
printing no trip point, and files that do not parse.
"""

import os
import re
import tempfile
import unittest

from post_run import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tripfind")
TRIPS = ("tripa_mv", "tripb_mv", "vres_mv", "vres_signed_mv", "hyst_mv")


def run(args, env_dir=None):
    """Run tripfind.py; return (status, figures as a dict of floats, stdout)."""
    proc = run_post("tripfind.py", args, env_dir)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)$", proc.stdout, re.MULTILINE)}
    return proc.returncode, figures, proc.stdout


def case(name):
    return os.path.join(CASES, name)


class Trips(unittest.TestCase):
    """Files whose searches bracket their trip points."""

    def test_converged(self):
        # A: lowest 1 at +1 mV, highest 0 at 0 mV; B: lowest 1 at +4 mV, highest 0 at +3 mV
        status, f, _ = run([case("converged.txt")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(f["tripa_mv"], 0.5, places=6)
        self.assertAlmostEqual(f["tripb_mv"], 3.5, places=6)
        self.assertAlmostEqual(f["vres_signed_mv"], 2.0, places=6)
        self.assertAlmostEqual(f["vres_mv"], 2.0, places=6)
        self.assertAlmostEqual(f["hyst_mv"], 3.0, places=6)
        self.assertAlmostEqual(f["bracket_a_mv"], 1.0, places=6)
        self.assertAlmostEqual(f["bracket_b_mv"], 1.0, places=6)
        self.assertEqual(f["n_real_wrong"], 0)
        self.assertEqual(f["n_tests"], 8)

    def test_swapped_searches(self):
        # the same reads with A and B exchanged: the trip points exchange, the residual stays
        status, f, _ = run([case("swapped.txt")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(f["tripa_mv"], 3.5, places=6)
        self.assertAlmostEqual(f["tripb_mv"], 0.5, places=6)
        self.assertAlmostEqual(f["vres_mv"], 2.0, places=6)
        self.assertAlmostEqual(f["hyst_mv"], 3.0, places=6)

    def test_threshold_follows_vdd(self):
        # Q 0.85 V is a 1 at vdd 1.62 (threshold 0.81 V), so both searches bracket 0 mV; half of
        # its test lines name their search in lower case, as ngspice's echo writes them
        status, f, _ = run([case("low_vdd.txt")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(f["tripa_mv"], 0.0, places=6)
        self.assertAlmostEqual(f["tripb_mv"], 0.0, places=6)

    def test_file_from_signoff_dir(self):
        with tempfile.TemporaryDirectory() as tmp:
            with open(case("converged.txt")) as src, open(os.path.join(tmp, "trips.txt"), "w") as dst:
                dst.write(src.read())
            status, f, _ = run([], env_dir=tmp)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(f["vres_mv"], 2.0, places=6)


class NoTrip(unittest.TestCase):
    """Files that parse but give no trip point: status 0, no trip figure, the reason printed."""

    def check(self, name, reason):
        status, f, out = run([case(name)])
        self.assertEqual(status, 0)
        for fig in TRIPS:
            self.assertNotIn(fig, f)
        self.assertIn(reason, out)
        return f

    def test_real_read_wrong(self):
        f = self.check("real_wrong.txt", "wrong or unread")
        self.assertEqual(f["n_real_wrong"], 1)

    def test_real_read_unread(self):
        f = self.check("real_unread.txt", "wrong or unread")
        self.assertEqual(f["n_real_wrong"], 1)

    def test_calibration_not_done(self):
        self.check("no_caldone.txt", "CAL_DONE never rose")

    def test_search_at_its_range(self):
        self.check("at_range.txt", "search A has no input that decided 0")

    def test_decisions_not_ordered(self):
        self.check("unordered.txt", "not ordered")

    def test_q_changed_after_window(self):
        self.check("unsettled.txt", "changed Q")

    def test_read_not_measured(self):
        self.check("unmeasured.txt", "not measured")


class Unreadable(unittest.TestCase):
    """Files that cannot be judged: status 2, no figure."""

    def check(self, args):
        status, f, _ = run(args)
        self.assertEqual(status, 2)
        self.assertEqual(f, {})

    def test_garbled_value(self):
        self.check([case("garbled_value.txt")])

    def test_garbled_search(self):
        self.check([case("garbled_search.txt")])

    def test_missing_vdd(self):
        self.check([case("missing_vdd.txt")])

    def test_missing_caldone(self):
        self.check([case("missing_caldone.txt")])

    def test_second_vdd(self):
        self.check([case("second_vdd.txt")])

    def test_missing_file(self):
        self.check([case("no_such_file.txt")])

    def test_no_file_no_signoff_dir(self):
        self.check([])


if __name__ == "__main__":
    unittest.main()
