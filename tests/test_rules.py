# ============================================================================
# test_rules.py  Tests of the LU.b and wide-metal measurements
# ============================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import rules  # noqa: E402


def write(shapes, folder):
    """shapes: list of ((layer, datatype), x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, f"case{len(os.listdir(folder))}.gds")
    layout.write(path)
    return path


def nplus(x1, x2):
    return [(rules.ACTIV, x1, 0, x2, 2)]


def ptap(x1, x2):
    return [(rules.ACTIV, x1, 0, x2, 2), (rules.PSD, x1 - 0.2, -0.2, x2 + 0.2, 2.2)]


METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def measure(self, shapes):
        return rules.measure(write(shapes, self.folder))

    def space(self, shapes, name, wider):
        for found_name, found_wider, _, _, found in self.measure(shapes)["spacing"]:
            if found_name == name and found_wider == wider:
                return found
        raise AssertionError(f"no rule {name} {wider}")


class TieDistance(Folder):
    def test_far_end_of_nplus(self):
        worst = self.measure(ptap(-3, -2) + nplus(0, 10))["lu_b"]
        self.assertAlmostEqual(worst, 12.0, delta=0.05)

    def test_worst_of_two_areas_in_either_order(self):
        near, far = nplus(0, 10), nplus(-24, -20)
        first = self.measure(ptap(-3, -2) + near + far)["lu_b"]
        second = self.measure(far + near + ptap(-3, -2))["lu_b"]
        self.assertAlmostEqual(first, 21.0, delta=0.05)
        self.assertAlmostEqual(second, 21.0, delta=0.05)

    def test_diagonal_distance_is_euclidean(self):
        shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.ACTIV, 10, 10, 11, 11),
                  (rules.PSD, -0.2, -0.2, 1.2, 1.2)]
        worst = self.measure(shapes)["lu_b"]
        self.assertAlmostEqual(worst, 10 * 2 ** 0.5 + 2 ** 0.5 * 1 - 2 ** 0.5, delta=0.05)

    def test_nplus_in_a_well_is_not_counted(self):
        shapes = ptap(-3, -2) + nplus(0, 40) + [(rules.NWELL, -1, -1, 41, 3)]
        self.assertIsNone(self.measure(shapes)["lu_b"])

    def test_past_reach_is_reported_violated(self):
        lines, failed = rules.report(self.measure(ptap(-3, -2) + nplus(0, 25)))
        self.assertTrue(failed)
        self.assertIn("27.00 um", lines[0])

    def test_no_tie_fails(self):
        with self.assertRaises(rules.LayoutError):
            self.measure(nplus(0, 10))


class WideSpacing(Folder):
    def wide_and_thin(self, layer, width, space, run, thin=0.2):
        return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + thin, run)]

    def test_metal1_space_is_read(self):
        found = self.space(self.wide_and_thin(METAL1, 1.0, 0.25, 5), "Metal1", 0.30)
        self.assertAlmostEqual(found, 0.25, delta=0.001)

    def test_metal1_violation(self):
        lines, failed = rules.report(self.measure(self.wide_and_thin(METAL1, 1.0, 0.20, 5)))
        self.assertTrue(failed)
        self.assertTrue(any("0.200 um (at least 0.22), violated" in line for line in lines))

    def test_short_run_is_not_counted(self):
        self.assertIsNone(self.space(self.wide_and_thin(METAL1, 1.0, 0.20, 0.8), "Metal1", 0.30))

    def test_two_thin_lines_are_not_counted(self):
        self.assertIsNone(self.space(self.wide_and_thin(METAL1, 0.25, 0.19, 5), "Metal1", 0.30))

    def test_metal2_width_threshold(self):
        narrow = self.space(self.wide_and_thin(METAL2, 0.35, 0.23, 5), "Metal2", 0.39)
        wide = self.space(self.wide_and_thin(METAL2, 0.45, 0.23, 5), "Metal2", 0.39)
        self.assertIsNone(narrow)
        self.assertAlmostEqual(wide, 0.23, delta=0.001)

    def test_smallest_of_two_spaces_in_either_order(self):
        left = [(METAL1, -0.2 - 0.3, 0, -0.3, 5)]
        right = [(METAL1, 1.0 + 0.26, 0, 1.0 + 0.46, 5)]
        wide = [(METAL1, 0, 0, 1.0, 5)]
        first = self.space(wide + left + right, "Metal1", 0.30)
        second = self.space(right + left + wide, "Metal1", 0.30)
        self.assertAlmostEqual(first, 0.26, delta=0.001)
        self.assertAlmostEqual(second, 0.26, delta=0.001)

    def test_metal1_wide_rule_needs_width_and_run_past_ten(self):
        found = self.space(self.wide_and_thin(METAL1, 12.0, 0.5, 12), "Metal1", 10.0)
        short = self.space(self.wide_and_thin(METAL1, 12.0, 0.5, 8), "Metal1", 10.0)
        self.assertAlmostEqual(found, 0.5, delta=0.001)
        self.assertIsNone(short)

    def joined(self, layer, width, gap, run, post=1.0):
        """Two lines of one width joined by a post at the left: the space
        between them beside the post is a notch of one shape"""
        return [(layer, 0, 0, post + run, width),
                (layer, 0, width, post, width + gap),
                (layer, 0, width + gap, post + run, 2 * width + gap)]

    def test_notch_of_one_shape_is_read(self):
        found = self.space(self.joined(METAL5, 2.0, 0.22, 2.0), "Metal5", 0.39)
        self.assertAlmostEqual(found, 0.22, delta=0.001)

    def test_notch_violation(self):
        lines, failed = rules.report(self.measure(self.joined(METAL5, 2.0, 0.22, 2.0)))
        self.assertTrue(failed)
        self.assertTrue(any(line.startswith("Metal5 wider than 0.39")
                            and "0.220 um (at least 0.24), violated" in line for line in lines))

    def test_short_notch_is_not_counted(self):
        self.assertIsNone(self.space(self.joined(METAL5, 2.0, 0.22, 0.8), "Metal5", 0.39))

    def test_notch_between_thin_arms_is_not_counted(self):
        self.assertIsNone(self.space(self.joined(METAL1, 0.25, 0.19, 5.0, post=0.25),
                                     "Metal1", 0.30))

    def test_smallest_of_notch_and_space_in_either_order(self):
        for notch, space in ((0.26, 0.25), (0.25, 0.26)):
            shapes = self.joined(METAL1, 1.0, notch, 5.0)
            shapes.append((METAL1, 0, 2.0 + notch + space, 6.0, 2.0 + notch + space + 0.2))
            found = self.space(shapes, "Metal1", 0.30)
            self.assertAlmostEqual(found, 0.25, delta=0.001)
            found = self.space(list(reversed(shapes)), "Metal1", 0.30)
            self.assertAlmostEqual(found, 0.25, delta=0.001)

    def test_topmetal2(self):
        found = self.space(self.wide_and_thin(TOPMETAL2, 6.0, 4.0, 60, thin=2.0), "TopMetal2", 5.0)
        short = self.space(self.wide_and_thin(TOPMETAL2, 6.0, 4.0, 40, thin=2.0), "TopMetal2", 5.0)
        self.assertAlmostEqual(found, 4.0, delta=0.001)
        self.assertIsNone(short)


class Inputs(Folder):
    def test_missing_file(self):
        with self.assertRaises(rules.LayoutError):
            rules.measure(os.path.join(self.folder, "none.gds"))

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "w") as handle:
            handle.write("not a layout\n")
        with self.assertRaises(rules.LayoutError):
            rules.measure(path)

    def test_empty_layout(self):
        with self.assertRaises(rules.LayoutError):
            self.measure([])

    def test_exit_codes(self):
        clean = write(ptap(-3, -2) + nplus(0, 10), self.folder)
        dirty = write(ptap(-3, -2) + nplus(0, 30), self.folder)
        codes = []
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            for argv in (["rules.py", clean], ["rules.py", dirty], ["rules.py"],
                         ["rules.py", os.path.join(self.folder, "none.gds")]):
                codes.append(rules.main(argv))
        self.assertEqual(codes, [0, 1, 2, 2])


if __name__ == "__main__":
    unittest.main()
