#!/usr/bin/env python3
"""Unit test of flows/unmet/unmet.py on synthetic report text (boundary.md, targets.tsv here).

Run: $PYTHON_EXE tests/cases/unmet/test_unmet.py   -> last line UNMET-UNIT-COMPLETE N tests (exit 0)

Each figure of boundary.md sits exactly at its limit (must be met) or just past it (must be listed):
area 1.000 vs 1.001 x kit for `<= 1.0`, delay 1.050 vs 1.051 for `<= 1.05`, balance 0.80/1.25 vs
0.79/1.26 for `in 0.8..1.25` (a `paren` figure and an `ours` figure of `ours / kit`, one table per
profile), margin 0.0 vs -0.1 mV for `>= 0`, cuts 2 vs 1 for `>= 2`, the balanced share 2 of 2 vs 1 of 3
for `>= 1` (`share_in`, one figure per profile's table). A changed format (heading, column, rows,
ragged row) must fail loudly, naming the report and what is missing; `check` then exits 2 (an ERROR,
no verdict), a list that differs exits 1 (a FAIL).
"""
from __future__ import annotations

import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "flows" / "unmet"))
import unmet  # noqa: E402

TARGETS = HERE / "targets.tsv"
REPORT = HERE / "boundary.md"


def unmet_rows(text: str) -> set[tuple[str, str]]:
    """(target, cell) of each row of the `## Not met` table."""
    section = text.split("## Not met", 1)[1].split("## Every target", 1)[0]
    rows = [unmet.split_row(ln) for ln in section.splitlines() if ln.startswith("| ") and not ln.startswith("| target")]
    return {(r[0], r[1]) for r in rows}


class Boundaries(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp(prefix="unmet-test-"))
        shutil.copy(REPORT, self.work / "boundary.md")
        shutil.copy(TARGETS, self.work / "targets.tsv")

    def tearDown(self):
        shutil.rmtree(self.work)

    def generate(self) -> str:
        return unmet.generate(self.work / "targets.tsv", self.work, None)

    def edit(self, name: str, old: str, new: str):
        path = self.work / name
        text = path.read_text()
        self.assertEqual(text.count(old), 1, f"test damage '{old}' must occur once in {name}")
        path.write_text(text.replace(old, new))

    def test_just_inside_passes_just_past_fails(self):
        text = self.generate()
        self.assertEqual(unmet_rows(text), {
            ("area", "past_limit"), ("delay", "past_limit"),
            ("balance", "low_past_limit"), ("balance", "high_past_limit"),
            ("margin", "tie_past_limit (rc)"), ("cuts", "tie_past_limit"),
            ("drawn_balance", "m_low_past_limit"), ("drawn_balance", "m_high_past_limit"), ("balanced_set", "set")})
        self.assertTrue(text.endswith("unmet: 9 figures\n"), text.splitlines()[-1])

    def test_share_is_one_figure_per_profile_table(self):
        text = self.generate()
        self.assertIn("| balanced_set | set | minimum | tt | 0.333 (1 of 3 in 0.8..1.25: m_inside) | >= 1 |", text)
        self.assertIn("| balanced_set | share of the rows balanced | >= 1 | share | 2 | 1 | 1 |", text)

    def test_ours_reads_the_first_of_ours_over_kit(self):
        self.assertIn("| drawn_balance | m_high_past_limit | minimum | tt | 1.26 (1.26 / 1.00) |", self.generate())

    def test_profile_heading_missing_names_it(self):
        self.edit("boundary.md", "## drawn minimum", "## drawn min")
        self.loud(r"^reports/boundary.md: no heading starting '## drawn minimum'")

    def test_missing_input_is_an_error_not_a_verdict(self):
        committed = self.work / "unmet.md"
        committed.write_text(self.generate())
        (self.work / "boundary.md").unlink()
        rc, lines = unmet.check(committed, self.work / "targets.tsv", self.work, None)
        self.assertEqual(rc, 2)
        self.assertTrue(lines[0].startswith("UNMET-INPUT-MISSING: reports/boundary.md: report missing"), lines)

    def test_not_measured_is_counted_not_judged(self):
        self.assertIn("| 2 (+1 `-`) |", self.generate())

    def test_filter_keeps_reference_rows_out(self):
        self.assertNotIn("tie_reference", self.generate())

    def test_check_passes_on_its_own_output_and_fails_on_an_edit(self):
        committed = self.work / "unmet.md"
        committed.write_text(self.generate())
        rc, lines = unmet.check(committed, self.work / "targets.tsv", self.work, None)
        self.assertEqual((rc, lines[-1]), (0, "UNMET-CHECK-COMPLETE"))
        self.edit("boundary.md", "| past_limit | k1 | 1.001 / 1.000 |", "| past_limit | k1 | 1.000 / 1.000 |")
        rc, lines = unmet.check(committed, self.work / "targets.tsv", self.work, None)
        self.assertEqual(rc, 1)
        self.assertTrue(any(ln.startswith("UNMET-DIFFERS") for ln in lines))
        self.assertIn("-| area | past_limit |", "\n".join(lines))

    def loud(self, pattern: str):
        with self.assertRaisesRegex(unmet.InputError, pattern):
            self.generate()

    def test_missing_column_names_report_and_column(self):
        self.edit("boundary.md", "| cell | kit | area um2 |", "| cell | kit | area |")
        self.loud(r"^reports/boundary.md: table under '## minimum' has no column 'area um2'")

    def test_missing_heading(self):
        self.edit("boundary.md", "## balance", "## rise/fall")
        self.loud(r"^reports/boundary.md: no heading starting '## balance'")

    def test_no_row_left(self):
        self.edit("targets.tsv", "netlist=rc", "netlist=lvs")
        self.loud(r"target cuts: no figure found in reports/boundary.md")

    def test_ragged_row(self):
        self.edit("boundary.md", "| tie_at_limit | rc | 0.0 | 2 |", "| tie_at_limit | rc | 0.0 |")
        self.loud(r"table under '## margins': line \d+ has 3 cells under 4 columns")

    def test_bad_limit(self):
        self.edit("targets.tsv", "<= 1.05", "about 1.05")
        self.loud(r"limit 'about 1.05' is not")

    def test_report_missing(self):
        (self.work / "boundary.md").unlink()
        self.loud(r"^reports/boundary.md: report missing")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=2).result
    ok = result.wasSuccessful() and result.testsRun > 0
    print(f"UNMET-UNIT-COMPLETE {result.testsRun} tests" if ok else f"UNMET-UNIT-FAILED {len(result.failures) + len(result.errors)}")
    sys.exit(0 if ok else 1)
