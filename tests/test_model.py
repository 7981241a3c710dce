import dataclasses
import math
import unittest

import numpy as np

from whinchat import model, sizing
from whinchat.measure import MeasurementError

NOMINAL_SUBTRACTION = (512, 256, 128, 64, 32, 16, 8, 4, 2, 1)
NOMINAL_ERROR = (16, 8, 8, 4, 2, 1)


def parameters(**changes):
    """An ideal converter with a = 1: unity transfer, nominal weights and gamma of 1 at every trim code."""
    ideal = model.Parameters(
        transfer=model.Transfer(0.0, 1.0, 0.0, 0.0),
        attenuation=1.0,
        subtraction_weights=NOMINAL_SUBTRACTION,
        error_weights=NOMINAL_ERROR,
        gamma={code: 1.0 for code in model.MEASURED_TRIMS},
        ktc_noise_v=0.0,
        comparator_offset_v=0.0,
        comparator_noise_estimate_v=0.0,
    )
    return dataclasses.replace(ideal, **changes)


LSB = sizing.FULL_SCALE / sizing.CODES


def codes(converter, inputs, slopes=None):
    return [conversion.code for conversion in converter.convert(inputs, slopes)]


class Transfer(unittest.TestCase):
    def test_fit_returns_the_coefficients_it_was_given(self):
        inputs = np.linspace(-1.6, 1.6, 7)
        held = 2e-3 + 0.998 * inputs + 1e-4 * inputs ** 2 - 3e-4 * inputs ** 3
        found = model.fit_transfer(inputs, held)
        for name, value in (("offset_v", 2e-3), ("gain", 0.998), ("square_per_v", 1e-4), ("cube_per_v2", -3e-4)):
            self.assertAlmostEqual(getattr(found, name), value, places=9, msg=name)

    def test_fit_rejects_short_flat_and_falling_levels(self):
        for inputs, held in (([0, 1, 2], [0, 1, 2]), ([1] * 6, list(range(6))), (range(6), [-x for x in range(6)]),
                             (range(6), [0, 1, 2, math.nan, 4, 5]), (range(6), range(5))):
            with self.assertRaises(MeasurementError):
                model.fit_transfer(list(inputs), list(held))

    def test_inverse_of_a_curved_transfer(self):
        transfer = model.Transfer(1e-3, 0.99, 2e-3, -5e-3)
        for value in (-1.5, -0.2, 0.0, 0.7, 1.5):
            self.assertAlmostEqual(transfer.input_of(transfer.held(value)), value, places=12)

    def test_aperture_delay_of_a_ramp_and_its_sign(self):
        transfer = model.Transfer(1e-3, 0.99, 0.0, -5e-3)
        slope = 4e6  # V/s
        for delay in (0.6e-9, -0.3e-9):
            held = transfer.held(0.1 + slope * delay)
            self.assertAlmostEqual(model.aperture_delay(transfer, 0.1, slope, held), delay, delta=1e-15)
        with self.assertRaises(MeasurementError):
            model.aperture_delay(transfer, 0.1, 0.0, 0.1)
        with self.assertRaises(MeasurementError):
            model.aperture_delay(transfer, math.nan, slope, 0.1)

    def test_aperture_moves_the_held_value(self):
        transfer = model.Transfer(0.0, 1.0, 0.0, 0.0, aperture_s=1e-9)
        self.assertAlmostEqual(float(transfer.held(0.5, 2e6)), 0.502)
        self.assertAlmostEqual(float(transfer.held(0.5, -2e6)), 0.498)


class KtcNoise(unittest.TestCase):
    def test_two_plates_of_four_picofarad(self):
        capacitance, frequency = 4e-12, 1e6
        impedance = 2 / (2 * math.pi * frequency * capacitance)
        want = math.sqrt(2 * sizing.BOLTZMANN * 300 / capacitance)
        self.assertAlmostEqual(model.ktc_noise(impedance, frequency, 300 - 273.15), want, delta=want * 1e-9)
        self.assertAlmostEqual(want, 45.5e-6, delta=0.1e-6)

    def test_unequal_plates(self):
        frequency = 1e6
        impedance = 1 / (2 * math.pi * frequency * 2e-12) + 1 / (2 * math.pi * frequency * 6e-12)
        want = math.sqrt(sizing.BOLTZMANN * 358.15 * (1 / 2e-12 + 1 / 6e-12))
        self.assertAlmostEqual(model.ktc_noise(impedance, frequency, 85), want, delta=want * 1e-9)

    def test_garbled_impedance_fails(self):
        for impedance in (0.0, -5.0, math.nan, math.inf):
            with self.assertRaises(MeasurementError):
                model.ktc_noise(impedance, 1e6, 27)


class Gamma(unittest.TestCase):
    def array(self, capacitance):
        """gamma = L Cb / (Cb + C) for a bridge node of other capacitance C, as the bridge formula."""
        return 4 * 60 / (60 + capacitance)

    def node(self, code):
        return 160 + sum(2 ** bit * (1.4 if code >> bit & 1 else 0.1) for bit in range(4))

    def test_every_code_from_five(self):
        measured = {code: self.array(self.node(code)) for code in model.MEASURED_TRIMS}
        for code in range(16):
            self.assertAlmostEqual(model.gamma_of_trim(measured, code), self.array(self.node(code)), places=12)

    def test_measured_code_is_kept_and_missing_code_fails(self):
        self.assertEqual(model.gamma_of_trim({8: 0.97}, 8), 0.97)
        with self.assertRaises(MeasurementError):
            model.gamma_of_trim({8: 0.97, 0: 1.03}, 5)
        with self.assertRaises(MeasurementError):
            model.gamma_of_trim({code: 1.0 for code in model.MEASURED_TRIMS}, 16)

    def test_binary_steps_shrink_as_the_code_rises(self):
        # 1/gamma = (221.5 + 1.3 c) / 240 with 1.4 on and 0.1 off a unit
        measured = {code: self.array(self.node(code)) for code in model.MEASURED_TRIMS}
        steps = model.trim_steps(measured)
        self.assertEqual(len(steps), 15)
        for code, step in enumerate(steps):
            self.assertAlmostEqual(step, 1.3 / (221.5 + 1.3 * (code + 1)), places=12)
        up, down = model.trim_reach(measured)
        self.assertAlmostEqual(up, 8 * 1.3 / 221.5, places=12)
        self.assertAlmostEqual(down, 7 * 1.3 / (221.5 + 15 * 1.3), places=12)

    def test_uneven_bit_gives_the_worst_step_either_way(self):
        def measured(bit3_on):
            def node(code):
                return 160 + sum((bit3_on if bit == 3 and code & 8 else 1.4 if code >> bit & 1 else 0.1) * 2 ** bit
                                 for bit in range(4))
            return {code: self.array(node(code)) for code in model.MEASURED_TRIMS}
        heavy = model.trim_steps(measured(1.5))
        light = model.trim_steps(measured(1.3))
        self.assertEqual(heavy.index(max(heavy)), 7)
        self.assertEqual(light.index(min(light)), 7)
        self.assertNotEqual(heavy.index(min(heavy)), 7)
        self.assertNotEqual(light.index(max(light)), 7)

    def test_missing_or_garbled_trim_fails(self):
        measured = {code: self.array(self.node(code)) for code in model.MEASURED_TRIMS}
        for code, value in ((4, None), (2, math.nan), (8, 0.0), (0, -1.0)):
            broken = dict(measured)
            if value is None:
                del broken[code]
            else:
                broken[code] = value
            with self.assertRaises(MeasurementError):
                model.trim_steps(broken)
            with self.assertRaises(MeasurementError):
                model.trim_reach(broken)

    def test_trim_choice_nearest_one_from_either_side(self):
        def measured(start):
            return {code: 1 / (1 / start + 0.0055 * code) for code in model.MEASURED_TRIMS}
        self.assertEqual(model.trim_choice(measured(1.04)), 7)
        self.assertEqual(model.trim_choice(measured(1.005)), 1)
        self.assertEqual(model.trim_choice(measured(0.99)), 0)
        self.assertEqual(model.trim_choice(measured(1.0 / (1 - 0.0055 * 15))), 15)


class Decision(unittest.TestCase):
    def test_mid_code_and_one_bit_each_way(self):
        converter = model.Model(parameters())
        self.assertEqual(converter.move_v(512, 0), 0.0)
        self.assertAlmostEqual(converter.move_v(513, 0), LSB)
        self.assertAlmostEqual(converter.move_v(0, 0), -512 * LSB)
        self.assertAlmostEqual(converter.move_v(512, 0b100000), 16 * LSB)
        self.assertTrue(converter.decides(0.5 * LSB, 512, 0))
        self.assertFalse(converter.decides(0.5 * LSB, 513, 0))
        self.assertFalse(converter.decides(-0.5 * LSB, 512, 0))

    def test_offset_is_the_input_at_which_the_decision_turns(self):
        converter = model.Model(parameters(comparator_offset_v=0.3 * LSB))
        self.assertFalse(converter.decides(0.2 * LSB, 512, 0))
        self.assertTrue(converter.decides(0.4 * LSB, 512, 0))

    def test_error_weights_follow_the_trimmed_gamma(self):
        gamma = {0: 1.04, 1: 1.035, 2: 1.03, 4: 1.02, 8: 0.99}
        converter = model.Model(parameters(gamma=gamma), trim=0)
        self.assertAlmostEqual(converter.move_v(512, 0b000001), 1.04 / 0.99 * LSB)
        self.assertAlmostEqual(model.Model(parameters(gamma=gamma)).move_v(512, 0b000001), LSB)

    def test_heavy_msb_shifts_only_the_codes_that_clear_it(self):
        weights = list(NOMINAL_SUBTRACTION)
        weights[0] = 513.0
        converter = model.Model(parameters(subtraction_weights=tuple(weights)))
        self.assertAlmostEqual(converter.move_v(511, 0), -2 * LSB)
        self.assertAlmostEqual(converter.move_v(600, 0), 88 * LSB)
        self.assertAlmostEqual(converter.move_v(100, 0), -(513 - 100) * LSB)


class Conversion(unittest.TestCase):
    def test_ideal_converter_gives_the_floor_of_its_input(self):
        levels = 511.3 + 480 * np.sin(2 * np.pi * np.arange(300) / 97)
        found = codes(model.Model(parameters()), (levels - 512) * LSB)
        self.assertEqual(found, [int(math.floor(level)) for level in levels])

    def test_attenuation_scales_the_codes(self):
        found = codes(model.Model(parameters(attenuation=0.5)), [100.6 * LSB, -100.6 * LSB])
        self.assertEqual(found, [512 + 201, 512 - 202])

    def test_gain_and_offset_of_the_transfer(self):
        transfer = model.Transfer(10.2 * LSB, 0.5, 0.0, 0.0)
        self.assertEqual(codes(model.Model(parameters(transfer=transfer)), [100 * LSB]), [512 + 60])

    def test_aperture_takes_the_input_later(self):
        transfer = model.Transfer(0.0, 1.0, 0.0, 0.0, aperture_s=1e-9)
        converter = model.Model(parameters(transfer=transfer))
        self.assertEqual(codes(converter, [0.5 * LSB] * 2, [4 * LSB * 1e9, -4 * LSB * 1e9]), [516, 508])

    def test_noise_is_seeded_and_off_without_a_seed(self):
        noisy = parameters(ktc_noise_v=0.3 * LSB, comparator_noise_estimate_v=0.3 * LSB)
        levels = (np.arange(200) * 0.37 % 5 - 2.5) * LSB
        first = codes(model.Model(noisy, seed=5), levels)
        self.assertEqual(first, codes(model.Model(noisy, seed=5), levels))
        self.assertNotEqual(first, codes(model.Model(noisy, seed=6), levels))
        self.assertEqual(codes(model.Model(noisy), levels), codes(model.Model(parameters()), levels))

    def test_noise_spreads_a_dc_input_by_its_sigma(self):
        sigma = 2 * LSB
        converter = model.Model(parameters(ktc_noise_v=sigma), seed=1)
        found = np.array(codes(converter, np.full(4000, 0.5 * LSB)))
        self.assertAlmostEqual(np.std(found) * LSB, math.sqrt(sigma ** 2 + LSB ** 2 / 12), delta=0.15 * sigma)

    def test_sample_seed_folds_into_its_own_noise_seed(self):
        self.assertEqual(model.noise_seed(None), model.noise_seed(None))
        self.assertEqual(model.noise_seed(10002), model.noise_seed(10002))
        self.assertNotEqual(model.noise_seed(10001), model.noise_seed(10002))

    def test_garbled_inputs_fail(self):
        converter = model.Model(parameters())
        for inputs, slopes in (([], None), ([0.1, math.nan], None), ([0.1, 0.2], [0.0]), ("x", None)):
            with self.assertRaises((MeasurementError, ValueError)):
                converter.convert(inputs, slopes)
        with self.assertRaises(MeasurementError):
            model.Model(parameters(error_weights=(16, 8, 8)))


if __name__ == "__main__":
    unittest.main()
