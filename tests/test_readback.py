"""Tests of benches/readback.py on the reads files in tests/cases/readback/.

Run from the project's root: python3 -m unittest discover -s tests
Each case runs the script as the bench's post step does (a child python3 process) and checks its
exit status and its figures reads, errors and unread.
"""

import os
import re
import tempfile
import unittest

from post_run import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "readback")


def run(args, env_dir=None):
    """Run readback.py; return (status, figures as a dict, stdout, stderr)."""
    proc = run_post("readback.py", args, env_dir)
    figures = {m.group(1): int(m.group(2))
               for m in re.finditer(r"^(\w+) = (-?\d+)$", proc.stdout, re.MULTILINE)}
    return proc.returncode, figures, proc.stdout, proc.stderr


def case(name):
    return os.path.join(CASES, name)


class Judged(unittest.TestCase):
    """Files that parse: status 0 and the three figures."""

    def check(self, name, reads, errors, unread):
        status, figures, out, err = run([case(name)])
        self.assertEqual(status, 0, err)
        self.assertEqual(figures, {"reads": reads, "errors": errors, "unread": unread}, out)

    def test_all_right(self):
        self.check("all_right.txt", 4, 0, 0)

    def test_zero_read_as_one(self):
        self.check("zero_read_as_one.txt", 4, 1, 0)

    def test_one_read_as_zero(self):
        self.check("one_read_as_zero.txt", 4, 1, 0)

    def test_unread_nan(self):
        self.check("unread_nan.txt", 3, 1, 1)

    def test_unread_no_read_line(self):
        self.check("unread_no_line.txt", 3, 1, 1)

    def test_near_half_supply_right(self):
        # 0.9001 V reads 1, 0.8999 V reads 0, exactly 0.9 V reads 0 (Q > vdd/2 is a 1)
        self.check("near_half_right.txt", 4, 0, 0)

    def test_near_half_supply_wrong(self):
        self.check("near_half_wrong.txt", 4, 3, 0)

    def test_header_first_or_last(self):
        first = run([case("all_right.txt")])
        last = run([case("all_right_header_last.txt")])
        self.assertEqual(first[0], 0)
        self.assertEqual(first[:2], last[:2])

    def test_vdd_line_after_the_reads_sets_the_threshold(self):
        # at 1.62 V, 0.85 V reads 1; a threshold taken before the vdd line (0.9 V) would not
        self.check("low_vdd_first.txt", 2, 0, 0)
        self.check("low_vdd_last.txt", 2, 0, 0)

    def test_each_read_printed(self):
        _, _, out, _ = run([case("unread_nan.txt")])
        lines = [ln for ln in out.splitlines() if ln.startswith("read ")]
        self.assertEqual(len(lines), 4)
        self.assertTrue(any("A1" in ln and "UNREAD" in ln for ln in lines))

    def test_file_in_signoff_dir(self):
        with tempfile.TemporaryDirectory() as d:
            with open(case("one_read_as_zero.txt"), encoding="utf-8") as src, \
                    open(os.path.join(d, "reads.txt"), "w", encoding="utf-8") as dst:
                dst.write(src.read())
            status, figures, _, err = run([], env_dir=d)
        self.assertEqual(status, 0, err)
        self.assertEqual(figures["errors"], 1)


class Refused(unittest.TestCase):
    """Files that cannot be judged: non-zero status and no figure at all."""

    def check_refused(self, args, env_dir=None):
        status, figures, _, err = run(args, env_dir)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertTrue(err.strip())

    def test_missing_file(self):
        self.check_refused([case("no_such_file.txt")])

    def test_missing_file_in_signoff_dir(self):
        with tempfile.TemporaryDirectory() as d:
            self.check_refused([], env_dir=d)

    def test_no_file_and_no_signoff_dir(self):
        self.check_refused([])

    def test_missing_vdd(self):
        self.check_refused([case("missing_vdd.txt")])

    def test_missing_cells(self):
        self.check_refused([case("missing_cells.txt")])

    def test_garbled_short_line(self):
        self.check_refused([case("garbled_short.txt")])

    def test_garbled_value(self):
        self.check_refused([case("garbled_value.txt")])

    def test_garbled_bit(self):
        self.check_refused([case("garbled_bit.txt")])

    def test_garbled_keyword(self):
        self.check_refused([case("garbled_keyword.txt")])

    def test_second_vdd_line(self):
        self.check_refused([case("second_vdd.txt")])

    def test_unknown_cell_after_cells_line(self):
        self.check_refused([case("unknown_cell.txt")])

    def test_unknown_cell_before_cells_line(self):
        self.check_refused([case("unknown_cell_first.txt")])


if __name__ == "__main__":
    unittest.main()
