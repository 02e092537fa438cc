# ============================================================================
# test_plots.py  Tests of the datasheet's threshold spread
# ============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import plots  # noqa: E402


def write_sample(spec, corner, number, text):
    folder = os.path.join(spec, "thr", f"{corner}_sample_{number}", "trim")
    os.makedirs(folder)
    with open(os.path.join(folder, "rise_8.log"), "w") as handle:
        handle.write(text)


class Spread(unittest.TestCase):
    def test_known_values(self):
        mean, sigma, low, high = plots.spread([1.0, 1.2, 1.1, 1.3, 0.9])
        self.assertAlmostEqual(mean, 1.1)
        self.assertAlmostEqual(sigma, 0.158113883, places=6)
        self.assertEqual((low, high), (0.9, 1.3))

    def test_order_does_not_matter(self):
        self.assertEqual(plots.spread([1.05, 1.15]), plots.spread([1.15, 1.05]))

    def test_one_value_fails(self):
        with self.assertRaises(ValueError):
            plots.spread([1.1])


class Samples(unittest.TestCase):
    def test_rises_by_corner(self):
        with tempfile.TemporaryDirectory() as spec:
            write_sample(spec, "slow_cold", 1, "x\n@@ rise_v 1.08\n")
            write_sample(spec, "slow_cold", 2, "@@ rise_v 1.12\n")
            write_sample(spec, "tt", 1, "@@ rise_v 1.10\n")
            rises = plots.untrimmed_rises(spec)
        self.assertEqual(sorted(rises["slow_cold"]), [1.08, 1.12])
        self.assertEqual(rises["tt"], [1.10])

    def test_log_without_figure_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            write_sample(spec, "tt", 1, "spice: timestep too small\n")
            with self.assertRaises(RuntimeError):
                plots.untrimmed_rises(spec)

    def test_missing_corner_fails(self):
        with self.assertRaises(RuntimeError):
            plots.spread_table({"tt": [1.1, 1.2]})

    def test_missing_curves_fail(self):
        with tempfile.TemporaryDirectory() as spec:
            with self.assertRaises(RuntimeError):
                plots.read_curves(spec)


class Worst(unittest.TestCase):
    def test_minimum_row_takes_the_least(self):
        row = {"name": "vout", "min": 1.0}
        figures = [("tt", 1.19), ("slow_cold", 1.17)]
        self.assertEqual(plots.worst(row, figures), ("slow_cold", 1.17))
        self.assertEqual(plots.worst(row, list(reversed(figures))), ("slow_cold", 1.17))

    def test_maximum_row_takes_the_greatest(self):
        row = {"name": "peak", "max": 1.3}
        figures = [("tt", 1.28), ("slow_cold", 1.297)]
        self.assertEqual(plots.worst(row, figures), ("slow_cold", 1.297))
        self.assertEqual(plots.worst(row, list(reversed(figures))), ("slow_cold", 1.297))

    def test_two_sided_row_takes_the_nearer_limit(self):
        row = {"name": "rise", "min": 1.05, "max": 1.15}
        figures = [("a", 1.12), ("b", 1.06)]
        self.assertEqual(plots.worst(row, figures), ("b", 1.06))
        self.assertEqual(plots.worst(row, list(reversed(figures))), ("b", 1.06))

    def test_row_without_limit_fails(self):
        with self.assertRaises(ValueError):
            plots.worst({"name": "odd"}, [("tt", 1.0)])

    def test_missing_configuration_fails(self):
        with self.assertRaises(OSError):
            plots.read_rows("/nonexistent/signoff/nokit.toml")


class Curves(unittest.TestCase):
    def curves(self):
        found = {}
        for corner in plots.CORNERS:
            found[("rise_code", corner, "model")] = [(code, 1.0 + 0.02 * code) for code in range(16)]
            found[("rise_code", corner, "transistors")] = [(0, 1.0), (8, 1.16), (15, 1.3)]
        return found

    def test_complete_set_draws(self):
        with tempfile.TemporaryDirectory() as output:
            path = os.path.join(output, "trim.png")
            plots.plot_against_schematic(self.curves(), "rise_code", path, "Threshold",
                                         "TRIM code", "Rising threshold (V)")
            self.assertGreater(os.path.getsize(path), 0)

    def test_missing_corner_fails(self):
        curves = self.curves()
        del curves[("rise_code", "slow_cold", "transistors")]
        with tempfile.TemporaryDirectory() as output:
            with self.assertRaises(RuntimeError):
                plots.plot_against_schematic(curves, "rise_code", os.path.join(output, "trim.png"),
                                             "Threshold", "TRIM code", "Rising threshold (V)")


if __name__ == "__main__":
    unittest.main()
