import math
import unittest

import numpy as np

from whinchat import calibration, model
from whinchat.measure import MeasurementError


class Settling(unittest.TestCase):
    def test_known_settle_and_decision(self):
        trims = [0] * 10 + [1] * 5 + [2] * 30
        holding = np.array([False] * 20 + [True] * 25)
        self.assertEqual(calibration.settling(trims, holding, 10), (15, 30))

    def test_trim_change_inside_the_hold_restarts_the_stretch(self):
        trims = [3] * 10 + [4] * 30
        holding = np.ones(40, dtype=bool)
        self.assertEqual(calibration.settling(trims, holding, 15), (10, 25))

    def test_leaving_the_hold_restarts_the_stretch(self):
        trims = [6] * 40
        holding = np.array([True] * 12 + [False] + [True] * 27)
        self.assertEqual(calibration.settling(trims, holding, 15), (0, 28))

    def test_a_stretch_one_short_is_not_settled(self):
        trims = [8] * 5 + [9] * 14
        holding = np.ones(19, dtype=bool)
        self.assertIsNone(calibration.settling(trims, holding, 15))
        self.assertEqual(calibration.settling(trims + [9], np.ones(20, dtype=bool), 15), (5, 20))

    def test_garbled_input_fails(self):
        cases = (([], np.array([], dtype=bool), 4), ([1, 2], np.array([True]), 1), ([1, 2.5], np.ones(2, dtype=bool), 1),
                 ([1, 16], np.ones(2, dtype=bool), 1), ([1, -1], np.ones(2, dtype=bool), 1),
                 ([1, 1], np.ones(2), 1), ([1, 1], np.ones(2, dtype=bool), 0), ([1, math.nan], np.ones(2, dtype=bool), 1),
                 (["a", "b"], np.ones(2, dtype=bool), 1))
        for trims, holding, least in cases:
            with self.assertRaises(MeasurementError, msg=repr((trims, holding, least))):
                calibration.settling(trims, holding, least)


class GammaLeastSquares(unittest.TestCase):
    nominal = (16, 8, 8, 4, 2, 1)

    def test_nominal_weights_give_one(self):
        self.assertAlmostEqual(calibration.gamma_ls(range(1, 64), self.nominal), 1.0, places=12)

    def test_one_element_alone_gives_its_own_ratio(self):
        weights = (15.68, 8, 8, 4, 2, 1)
        self.assertAlmostEqual(calibration.gamma_ls([0b100000] * 3, weights), 0.98, places=12)
        self.assertAlmostEqual(calibration.gamma_ls([0b000001], weights), 1.0, places=12)

    def test_known_mix_is_weighted_by_e(self):
        # (15.68 * 16 + 1 * 1) / (16^2 + 1^2)
        weights = (15.68, 8, 8, 4, 2, 1)
        self.assertAlmostEqual(calibration.gamma_ls([0b100000, 0b000001], weights), 251.88 / 257, places=12)
        self.assertAlmostEqual(calibration.gamma_ls([0b000001, 0b100000], weights), 251.88 / 257, places=12)

    def test_scale_to_the_code_in_use(self):
        weights = (15.68, 8, 8, 4, 2, 1)
        self.assertAlmostEqual(calibration.gamma_ls([0b100000], weights, 2.0), 1.96, places=12)
        self.assertAlmostEqual(calibration.gamma_ls([0b100000], weights, 0.5), 0.49, places=12)

    def test_garbled_input_fails(self):
        cases = (([], self.nominal, 1.0), ([0, 0], self.nominal, 1.0), ([64], self.nominal, 1.0),
                 ([-1], self.nominal, 1.0), ([1.5], self.nominal, 1.0), ([1], self.nominal[:5], 1.0),
                 ([1], (16, 8, 8, 4, 2, math.inf), 1.0), ([1], self.nominal, 0.0), ([1], self.nominal, math.nan))
        for codes, weights, scale in cases:
            with self.assertRaises(MeasurementError, msg=repr((codes, weights, scale))):
                calibration.gamma_ls(codes, weights, scale)


class TrimMoves(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(calibration.trim_moves([5, 5, 6, 6, 5], 5), 2)
        self.assertEqual(calibration.trim_moves([5, 5, 5], 5), 0)

    def test_change_from_the_code_before_counts(self):
        self.assertEqual(calibration.trim_moves([6, 6], 5), 1)

    def test_garbled_input_fails(self):
        for trims, before in (([], 5), ([5, 16], 5), ([5, 5.5], 5), ([5], -1), ([5], math.nan), ([5, None], 5)):
            with self.assertRaises(MeasurementError, msg=repr((trims, before))):
                calibration.trim_moves(trims, before)


class EstimateStatistics(unittest.TestCase):
    def test_mean_and_spread_of_g(self):
        setting = model.Calibration()
        step = 1 << 10
        estimates = [-setting.target + step, -setting.target - step, -setting.target + 3 * step, -setting.target - 3 * step]
        mean, spread = calibration.estimate_statistics(estimates, setting)
        self.assertAlmostEqual(mean, 1.0, places=12)
        self.assertAlmostEqual(spread, math.sqrt(5) * step / model.ONE, places=12)

    def test_empty_or_garbled_stretch_fails(self):
        for estimates in ([], None, ["x"], [float("nan")]):
            with self.assertRaises(MeasurementError):
                calibration.estimate_statistics(estimates)


class Worst(unittest.TestCase):
    first = {"settle_conversions": 150_000, "gamma_error_pct": 0.1, "estimate_error_pct": 0.02,
             "estimate_spread_pct": 0.04, "static_trim_moves": 0, "sndr_db": 60.5, "sfdr_db": 80.0}
    second = {"settle_conversions": 230_000, "gamma_error_pct": 0.3, "estimate_error_pct": 0.05,
              "estimate_spread_pct": 0.01, "static_trim_moves": 2, "sndr_db": 59.0, "sfdr_db": 75.0}
    expected = {"settle_conversions": 230_000, "gamma_error_pct": 0.3, "estimate_error_pct": 0.05,
                "estimate_spread_pct": 0.04, "static_trim_moves": 2, "sndr_db": 59.0, "sfdr_db": 75.0}

    def test_unequal_runs_in_both_orders(self):
        self.assertEqual(calibration.worst([self.first, self.second]), self.expected)
        self.assertEqual(calibration.worst([self.second, self.first]), self.expected)

    def test_missing_or_garbled_figure_fails(self):
        partial = dict(self.first)
        del partial["sfdr_db"]
        for runs in ([], [partial], [self.first, dict(self.second, sndr_db=math.nan)]):
            with self.assertRaises(MeasurementError):
                calibration.worst(runs)


SHORT = model.Calibration(acquire_shift=12, track_shift=14, acquire_calibrations=128, acquire_interval=32,
                          track_interval=64, window=8, target=0)


def ideal_part(gamma_at_mid=1.0125, inverse_step=0.0055):
    """Nominal weights, no switch error, and 1/gamma rising by inverse_step a trim code."""
    gamma = {code: 1 / (1 / gamma_at_mid + inverse_step * (code - model.TRIM_MID)) for code in model.MEASURED_TRIMS}
    return model.Parameters(transfer=model.Transfer(0.0, 1.0, 0.0, 0.0), attenuation=1.0,
                            subtraction_weights=tuple(float(1 << bit) for bit in range(9, -1, -1)),
                            error_weights=tuple(gamma_at_mid * weight for weight in (16, 8, 8, 4, 2, 1)),
                            gamma=gamma, ktc_noise_v=0.0,
                            comparator_offset_v=0.0, comparator_noise_estimate_v=1e-4)


def short_record():
    return calibration.tone(97 / 1024 * calibration.RATE, 0, 1024)


class Run(unittest.TestCase):
    def test_settles_on_the_code_nearest_one_from_either_end(self):
        # gamma is 1.0069, 1.0013 and 0.9959 at codes 9, 10 and 11
        parameters = ideal_part()
        for pins in calibration.TRIM_PINS:
            figures, trace = calibration.run(parameters, 7, pins, 60e3, short_record(), SHORT)
            self.assertEqual(figures["settled_code"], 10, pins)
            self.assertAlmostEqual(figures["gamma_error_pct"], abs(parameters.gamma_at(figures["settled_code"]) - 1) * 100)
            self.assertLess(figures["gamma_error_pct"], 0.5)
            self.assertLessEqual(figures["settle_conversions"], len(trace.trims) - calibration.margin(SHORT))
            self.assertEqual(trace.trims[0], pins)
            self.assertEqual(figures["static_trim_moves"], 0)
            self.assertAlmostEqual(figures["gamma_ls"], parameters.gamma_at(figures["settled_code"]), places=12)
            self.assertLess(figures["estimate_error_pct"], 0.5)
            self.assertGreater(figures["sndr_db"], 55)

    def test_search_by_chunks_agrees_with_the_whole_trace(self):
        # Short chunks leave the settled code in use from before the searched window, which is traced back.
        chunk = calibration.CHUNK
        try:
            for calibration.CHUNK in (256, 4096):
                for pins in calibration.TRIM_PINS:
                    converter = model.Model(ideal_part(), pins, 7, SHORT)
                    _, trace, found = calibration.settle(converter, calibration.settle_frequency(60e3))
                    whole = calibration.settling(trace.trims, np.array(trace.holding), calibration.margin(SHORT))
                    self.assertIsNotNone(found)
                    self.assertEqual(found, whole, (calibration.CHUNK, pins))
        finally:
            calibration.CHUNK = chunk

    def test_a_part_that_has_not_settled_fails_its_budget(self):
        figures, trace = calibration.run(ideal_part(), 7, 0, 60e3, short_record(), SHORT, limit=1000)
        self.assertEqual(figures["settle_conversions"], len(trace.trims) + 1)
        self.assertGreater(figures["settle_conversions"], 1000)


class Margin(unittest.TestCase):
    def test_two_tracking_intervals_of_the_product(self):
        self.assertEqual(calibration.margin(), 65_536)
        self.assertEqual(calibration.margin(model.Calibration(track_interval=64, period=16)), 2048)


if __name__ == "__main__":
    unittest.main()
