import math
import unittest

import numpy as np

from whinchat import measure
from whinchat.measure import MeasurementError


class EndpointNonlinearity(unittest.TestCase):
    def test_straight_line_is_zero(self):
        self.assertAlmostEqual(measure.endpoint_nonlinearity([0, 1, 2, 3], [5, 7, 9, 11]), 0.0)

    def test_bow_of_known_height(self):
        # y = x^2 on 0..2: line from (0,0) to (2,4) is 2x, largest gap 1 at x = 1
        self.assertAlmostEqual(measure.endpoint_nonlinearity([0, 1, 2], [0, 1, 4]), 1.0)

    def test_scales_with_the_error(self):
        small = measure.endpoint_nonlinearity([0, 1, 2], [0, 0.5, 0])
        large = measure.endpoint_nonlinearity([0, 1, 2], [0, 1.0, 0])
        self.assertAlmostEqual(large, 2 * small)

    def test_sign_of_the_bow_does_not_matter(self):
        self.assertAlmostEqual(measure.endpoint_nonlinearity([0, 1, 2], [0, -0.3, 0]), 0.3)

    def test_unequal_errors_in_both_orders(self):
        first = measure.endpoint_nonlinearity([0, 1, 2, 3], [0, 0.2, -0.7, 0])
        second = measure.endpoint_nonlinearity([0, 1, 2, 3], [0, -0.7, 0.2, 0])
        self.assertAlmostEqual(first, 0.7)
        self.assertAlmostEqual(second, 0.7)

    def test_unsorted_inputs_are_ordered(self):
        self.assertAlmostEqual(measure.endpoint_nonlinearity([2, 0, 1], [4, 0, 1]), 1.0)

    def test_missing_and_garbled_input_fail(self):
        for inputs, outputs in (([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, math.nan, 2]),
                                ([1, 1, 1], [0, 1, 2]), ([0, 1, 2], ["a", "b", "c"])):
            with self.assertRaises((MeasurementError, ValueError)):
                measure.endpoint_nonlinearity(inputs, outputs)


class CodeError(unittest.TestCase):
    inputs = np.array([-1.5, -0.5, 0.5, 1.5])

    def test_gain_and_offset_are_removed(self):
        self.assertAlmostEqual(measure.code_error(self.inputs, 312.5 * self.inputs + 517), 0.0)

    def test_known_residual(self):
        # the pattern 1 -1 -1 1 is orthogonal to a constant and a ramp, so the fit leaves it whole
        codes = 10 * self.inputs + 5 + np.array([1, -1, -1, 1])
        self.assertAlmostEqual(measure.code_error(self.inputs, codes), 1.0)

    def test_twice_the_error_gives_twice_the_figure(self):
        codes = 10 * self.inputs + 5 + np.array([2, -2, -2, 2])
        self.assertAlmostEqual(measure.code_error(self.inputs, codes), 2.0)

    def test_unequal_errors_in_both_orders(self):
        bump = np.array([0, 3, 0, 0])
        first = measure.code_error(self.inputs, 10 * self.inputs + bump)
        second = measure.code_error(self.inputs, 10 * self.inputs + bump[::-1])
        self.assertAlmostEqual(first, second)
        self.assertAlmostEqual(first, 3 * 0.7)

    def test_missing_and_garbled_input_fail(self):
        for inputs, codes in (([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, math.inf, 2]), ([2, 2, 2], [1, 2, 3])):
            with self.assertRaises(MeasurementError):
                measure.code_error(inputs, codes)


class AveragePower(unittest.TestCase):
    def test_resistor_with_a_known_answer(self):
        # 1.8 V across 90 kohm draws 20 uA, 36 uW
        time = np.linspace(0, 1e-6, 101)
        self.assertAlmostEqual(measure.average_power(time, np.full(101, 1.8), np.full(101, 20e-6), 0.1e-6, 0.9e-6), 36e-6)

    def test_window_picks_the_pulse(self):
        time = np.array([0, 1, 1, 2, 2, 3]) * 1e-6
        current = np.array([0, 0, 1e-3, 1e-3, 0, 0])
        self.assertAlmostEqual(measure.average_power(time, np.ones(6), current, 0, 3e-6), 1e-3 / 3)
        self.assertAlmostEqual(measure.average_power(time, np.ones(6), current, 1e-6, 2e-6), 1e-3)

    def test_ends_are_interpolated(self):
        time = np.array([0.0, 1.0])
        self.assertAlmostEqual(measure.average_power(time, np.ones(2), np.array([0.0, 2.0]), 0.5, 1.0), 1.5)

    def test_current_out_of_the_pin_is_negative(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(measure.average_power(time, np.ones(11), -np.ones(11), 0, 1), -1.0)

    def test_missing_and_garbled_input_fail(self):
        time = np.linspace(0, 1, 11)
        for args in ((time, np.ones(11), np.ones(10), 0, 1), (time, np.ones(11), np.ones(11), 0.5, 2),
                     (time[::-1], np.ones(11), np.ones(11), 0, 1), (time, np.ones(11), np.full(11, np.nan), 0, 1),
                     (time, np.ones(11), np.ones(11), 0.8, 0.2)):
            with self.assertRaises(MeasurementError):
                measure.average_power(*args)


class GammaFromSteps(unittest.TestCase):
    def test_equal_steps_give_one(self):
        self.assertAlmostEqual(measure.gamma_from_steps(0.0, -0.115, -0.230, 39, 39), 1.0)

    def test_known_ratio_and_weights(self):
        # 8 units of error weight moving 4% further than 8 units of subtraction weight
        self.assertAlmostEqual(measure.gamma_from_steps(0.1, 0.1 - 0.08, 0.02 - 0.0832, 8, 8), 1.04)
        self.assertAlmostEqual(measure.gamma_from_steps(0.0, -0.2, -0.3, 16, 8), 1.0)

    def test_swapped_steps_invert(self):
        self.assertAlmostEqual(measure.gamma_from_steps(0.0, -0.1, -0.19, 1, 1), 0.9)
        self.assertAlmostEqual(measure.gamma_from_steps(0.0, -0.09, -0.19, 1, 1), 0.1 / 0.09)

    def test_a_step_of_the_wrong_sign_is_negative(self):
        self.assertLess(measure.gamma_from_steps(0.0, -0.1, 0.0, 1, 1), 0)

    def test_missing_and_garbled_input_fail(self):
        for args in ((0.0, 0.0, 0.1, 1, 1), (0.0, -0.1, math.nan, 1, 1), (0.0, -0.1, -0.2, 0, 1), (0.0, -0.1, -0.2, 1, -1)):
            with self.assertRaises(MeasurementError):
                measure.gamma_from_steps(*args)


class Crossings(unittest.TestCase):
    time = np.arange(8.0)
    signal = np.array([0, 0, 2, 2, 0, 0, 2, 2])

    def test_rising_edges_at_the_half_level(self):
        np.testing.assert_allclose(measure.crossings(self.time, self.signal, 1.0, True), [1.5, 5.5])

    def test_falling_edges_are_apart(self):
        np.testing.assert_allclose(measure.crossings(self.time, self.signal, 1.0, False), [3.5])

    def test_level_moves_the_time(self):
        np.testing.assert_allclose(measure.crossings(self.time, self.signal, 0.5, True), [1.25, 5.25])

    def test_missing_and_garbled_input_fail(self):
        for args in ((self.time, self.signal[:-1], 1.0, True), ([0.0], [1.0], 0.5, True), (self.time, np.full(8, np.nan), 1.0, True)):
            with self.assertRaises(MeasurementError):
                measure.crossings(*args)


class BitWeights(unittest.TestCase):
    lsb = 2.9e-3
    subtraction = np.array(measure.SUBTRACTION_WEIGHTS, dtype=float)
    error = np.array(measure.ERROR_WEIGHTS, dtype=float)

    def test_binary_steps_have_no_deviation(self):
        found = measure.bit_weights(self.lsb * self.subtraction, 1.02 * self.lsb * self.error)
        self.assertAlmostEqual(found["lsb_v"], self.lsb)
        self.assertAlmostEqual(found["gamma"], 1.02)
        self.assertAlmostEqual(found["largest_deviation_lsb"], 0.0)

    def test_heavy_msb_of_known_size(self):
        # bit 9 0.8 LSB heavy: the LSB grows by 0.8/1023, so bit 9 reads 0.8 - 512 * 0.8 / 1023.8 high
        steps = self.subtraction.copy()
        steps[0] += 0.8
        found = measure.bit_weights(self.lsb * steps, self.lsb * self.error)
        expected = 512.8 * 1023 / 1023.8 - 512
        self.assertAlmostEqual(found["deviation_lsb"][0], expected, places=9)
        self.assertAlmostEqual(found["largest_deviation_lsb"], expected, places=9)

    def test_twice_the_error_gives_twice_the_figure(self):
        small, large = self.error.copy(), self.error.copy()
        small[2] += 0.1
        large[2] += 0.2
        first = measure.bit_weights(self.subtraction, small)["largest_deviation_lsb"]
        second = measure.bit_weights(self.subtraction, large)["largest_deviation_lsb"]
        self.assertAlmostEqual(second / first, 2.0)

    def test_unequal_errors_in_both_orders(self):
        # both add 0.2 LSB to the sum, so the LSB is the same and the 0.3 LSB bit is the worst in either order
        shift = 0.2 / 1023
        for heavy, light in ((4, 6), (6, 4)):
            steps = self.subtraction.copy()
            steps[heavy] += 0.3
            steps[light] -= 0.1
            found = measure.bit_weights(steps, self.error)
            expected = (self.subtraction[heavy] + 0.3) / (1 + shift) - self.subtraction[heavy]
            self.assertEqual(int(np.argmax(np.abs(found["deviation_lsb"]))), heavy)
            self.assertAlmostEqual(found["largest_deviation_lsb"], expected, places=9)

    def test_swapped_lines_are_caught(self):
        steps = self.subtraction.copy()
        steps[[1, 2]] = steps[[2, 1]]
        self.assertGreater(measure.bit_weights(steps, self.error)["largest_deviation_lsb"], 100)

    def test_missing_and_garbled_input_fail(self):
        for subtraction, error in ((self.subtraction[:9], self.error), (self.subtraction, self.error[:5]),
                                   (-self.subtraction, self.error), (self.subtraction, [np.nan, 8, 8, 4, 2, 1]),
                                   (list(self.subtraction) + [1.0], self.error)):
            with self.assertRaises(MeasurementError):
                measure.bit_weights(subtraction, error)


if __name__ == "__main__":
    unittest.main()


class RampLinearity(unittest.TestCase):
    @staticmethod
    def ramp(widths):
        """Codes of a ramp in steps of a tenth of an LSB across codes whose widths are given in tenths."""
        return [code for code, width in enumerate(widths) for _ in range(width)]

    def test_ideal_ramp_is_flat(self):
        dnl, inl = measure.ramp_linearity(self.ramp([10] * 16), 16)
        self.assertEqual(dnl.size, 14)
        self.assertAlmostEqual(float(np.max(np.abs(dnl))), 0.0)
        self.assertAlmostEqual(float(np.max(np.abs(inl))), 0.0)

    def test_wide_code_beside_a_narrow_one(self):
        widths = [10] * 16
        widths[5], widths[6] = 15, 5
        dnl, inl = measure.ramp_linearity(self.ramp(widths), 16)
        self.assertAlmostEqual(dnl[4], 0.5)
        self.assertAlmostEqual(dnl[5], -0.5)
        self.assertAlmostEqual(inl[5], 0.5)  # transition 6 lies half an LSB late
        self.assertAlmostEqual(inl[6], 0.0)

    def test_missing_code_reads_minus_one(self):
        widths = [10] * 16
        widths[7], widths[8] = 0, 20
        dnl, _ = measure.ramp_linearity(self.ramp(widths), 16)
        self.assertAlmostEqual(dnl[6], -1.0)
        self.assertAlmostEqual(dnl[7], 1.0)

    def test_short_ramp_and_garbled_codes_fail(self):
        for codes in (self.ramp([10] * 15), [0, 1.5, 15], [0, 3, 16], [0, math.nan, 15], [0, 15]):
            with self.assertRaises(MeasurementError):
                measure.ramp_linearity(codes, 16)
