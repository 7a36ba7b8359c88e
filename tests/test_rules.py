"""Tests of the tie-distance and wide-metal spacing measurement on layouts drawn here."""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "rules.py")


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def drawing():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def n_active(cell, layout, left, bottom, right, top):
    box(cell, layout, rules.ACTIV, left, bottom, right, top)


def tie(cell, layout, left, bottom, right, top):
    box(cell, layout, rules.ACTIV, left, bottom, right, top)
    box(cell, layout, rules.PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def two_lines(metal, wide, gap, run, narrow=0.2):
    """A wide line and a narrow one beside it, overlapping over run."""
    layout, cell = drawing()
    box(cell, layout, rules.METALS[metal], 0, 0, run + 10, wide)
    box(cell, layout, rules.METALS[metal], 5, wide + gap, 5 + run, wide + gap + narrow)
    return layout, cell


class TieDistance(unittest.TestCase):
    def test_far_area_found(self):
        layout, cell = drawing()
        n_active(cell, layout, 0, 0, 1, 1)
        tie(cell, layout, 25, 0, 26, 1)
        self.assertEqual(len(rules.tie_distance(layout, cell)), 1)

    def test_near_area_clean(self):
        layout, cell = drawing()
        n_active(cell, layout, 0, 0, 1, 1)
        tie(cell, layout, 15, 0, 16, 1)
        self.assertEqual(rules.tie_distance(layout, cell), [])

    def test_every_part_counts(self):
        # a strip that touches the reach with one end still has a far part
        layout, cell = drawing()
        n_active(cell, layout, 0, 0, 40, 1)
        tie(cell, layout, -3, 0, -2, 1)
        far = rules.tie_distance(layout, cell)
        self.assertEqual(len(far), 1)
        self.assertAlmostEqual(far[0].left * layout.dbu, 18.0, delta=0.3)

    def test_inside_nwell_ignored(self):
        layout, cell = drawing()
        n_active(cell, layout, 0, 0, 1, 1)
        box(cell, layout, rules.NWELL, -1, -1, 2, 2)
        tie(cell, layout, 40, 0, 41, 1)
        self.assertEqual(rules.tie_distance(layout, cell), [])

    def test_tie_inside_nwell_does_not_count(self):
        layout, cell = drawing()
        n_active(cell, layout, 0, 0, 1, 1)
        tie(cell, layout, 10, 0, 11, 1)
        box(cell, layout, rules.NWELL, 9, -1, 12, 2)
        self.assertEqual(len(rules.tie_distance(layout, cell)), 1)


class WideSpacing(unittest.TestCase):
    def count(self, layout, cell):
        return len(rules.wide_spacing(layout, cell))

    def test_metal1_close_found(self):
        self.assertEqual(self.count(*two_lines("Metal1", 1.0, 0.20, 3.0)), 1)

    def test_metal1_legal_clean(self):
        self.assertEqual(self.count(*two_lines("Metal1", 1.0, 0.22, 3.0)), 0)

    def test_metal1_short_run_clean(self):
        self.assertEqual(self.count(*two_lines("Metal1", 1.0, 0.20, 0.8)), 0)

    def test_metal1_narrow_lines_clean(self):
        self.assertEqual(self.count(*two_lines("Metal1", 0.3, 0.20, 3.0)), 0)

    def test_metal3_close_found(self):
        self.assertEqual(self.count(*two_lines("Metal3", 0.5, 0.22, 3.0)), 1)

    def test_metal3_legal_clean(self):
        self.assertEqual(self.count(*two_lines("Metal3", 0.5, 0.24, 3.0)), 0)

    def test_metal2_very_wide_found(self):
        self.assertEqual(self.count(*two_lines("Metal2", 12.0, 0.5, 20.0)), 1)

    def test_metal2_very_wide_legal_clean(self):
        self.assertEqual(self.count(*two_lines("Metal2", 12.0, 0.6, 20.0)), 0)

    def test_topmetal2_close_found(self):
        self.assertEqual(self.count(*two_lines("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0)), 1)

    def test_topmetal2_legal_clean(self):
        self.assertEqual(self.count(*two_lines("TopMetal2", 6.0, 5.0, 60.0, narrow=2.0)), 0)

    def test_topmetal2_short_run_clean(self):
        self.assertEqual(self.count(*two_lines("TopMetal2", 6.0, 4.0, 40.0, narrow=2.0)), 0)


class Command(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_counts_printed(self):
        layout, cell = two_lines("Metal1", 1.0, 0.20, 3.0)
        n_active(cell, layout, 0, 20, 1, 21)
        tie(cell, layout, 30, 20, 31, 21)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "case.gds")
            layout.write(path)
            result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("tie_violations = 1", result.stdout)
        self.assertIn("spacing_violations = 1", result.stdout)
        self.assertIn("rule_violations = 2", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_script("/nonexistent/core.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rule_violations", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as stream:
                stream.write(b"\x00\x06\x00\x02\x02\x58garbage")
            result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("rule_violations", result.stdout)

    def test_missing_cell_fails(self):
        layout, cell = two_lines("Metal1", 1.0, 0.22, 3.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "case.gds")
            layout.write(path)
            result = self.run_script(path, "ldo_core")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no cell ldo_core", result.stderr)


if __name__ == "__main__":
    unittest.main()
