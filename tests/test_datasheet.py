import unittest
from pathlib import Path

from whinchat import datasheet, figures

ROOT = Path(__file__).resolve().parent.parent


class Worst(unittest.TestCase):
    def test_largest_for_a_maximum_in_both_orders(self):
        row = {"max": 4}
        self.assertEqual(datasheet.worst(row, {"tt": 0.3, "ff_hot": 2.1}), ("ff_hot", 2.1))
        self.assertEqual(datasheet.worst(row, {"ff_hot": 2.1, "tt": 0.3}), ("ff_hot", 2.1))

    def test_smallest_for_a_minimum_in_both_orders(self):
        row = {"min": 57}
        self.assertEqual(datasheet.worst(row, {"tt": 60.8, "ff_hot": 60.3}), ("ff_hot", 60.3))
        self.assertEqual(datasheet.worst(row, {"ff_hot": 60.3, "tt": 60.8}), ("ff_hot", 60.3))

    def test_nearest_bound_of_a_range(self):
        row = {"min": -30, "max": 30}
        self.assertEqual(datasheet.worst(row, {"a": 22.1, "b": -6.8, "c": -25.0}), ("c", -25.0))


class Texts(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(datasheet.limit_text({"max": 0.25, "unit": "LSB"}), "at most 0.25 LSB")
        self.assertEqual(datasheet.limit_text({"min": 1000}), "at least 1000")
        self.assertEqual(datasheet.limit_text({"min": -30, "max": 30, "unit": "mV"}), "-30 to 30 mV")

    def test_met_at_the_bounds(self):
        self.assertTrue(datasheet.met({"max": 1}, 1))
        self.assertFalse(datasheet.met({"max": 1}, 1.0001))
        self.assertFalse(datasheet.met({"min": 57}, 56.99))

    def test_corner_cells_show_a_range_over_samples(self):
        values = {"tt_sample_1": 60.9, "tt_sample_2": 60.8, "ff_hot": 60.4, "ss_cold_high_supply": 1.0}
        cells = datasheet.by_corner(values, lambda value: f"{value:.1f}")
        self.assertEqual(cells, {"tt": "60.8 to 60.9", "ff_hot": "60.4"})

    def test_prime_near(self):
        self.assertEqual(datasheet.prime_near(389.0), 389)
        self.assertEqual(datasheet.prime_near(245.76), 241)
        self.assertEqual(datasheet.prime_near(40.96), 41)


class Spectrum(unittest.TestCase):
    def test_full_scale_sine_reads_0_dbfs_at_its_bin(self):
        import numpy as np
        samples = np.arange(128)
        codes = 511.5 + 511.5 * np.sin(2 * np.pi * 5 * samples / 128)
        spectrum = datasheet.spectrum_dbfs(codes)
        self.assertEqual(int(np.argmax(spectrum)), 5)
        self.assertAlmostEqual(float(spectrum[5]), 20 * np.log10(511.5 / 512), places=6)


class Typical(unittest.TestCase):
    def test_nominal_tt_else_mean_of_its_samples(self):
        self.assertEqual(datasheet.typical({"tt": 60.8, "tt_sample_1": 60.1, "ff_hot": 60.3}), 60.8)
        self.assertAlmostEqual(datasheet.typical({"tt_sample_1": 60.0, "tt_sample_2": 61.0, "ff_hot": 59.0}), 60.5)

    def test_span_is_min_typ_max(self):
        self.assertEqual(datasheet.span({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}, 1), ["1.0", "2.0", "3.0"])


class Committed(unittest.TestCase):
    def test_datasheet_is_what_the_committed_figures_give(self):
        commit, rows = figures.read(ROOT / "doc" / "figures.csv")
        found = figures.Figures(rows)
        text = datasheet.render(commit, found, datasheet.model_curves(found))
        self.assertEqual(text, (ROOT / "doc" / "datasheet.md").read_text(), "run make datasheet")


if __name__ == "__main__":
    unittest.main()
