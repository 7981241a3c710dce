import math
import unittest

from whinchat import model


def quantiser(level):
    """An ideal comparator for an input of level codes: the trial is kept when the input reaches it."""
    return lambda sub, err: level >= sub + model.error_sum(err)


class ErrorSum(unittest.TestCase):
    def test_weights_of_each_bit(self):
        self.assertEqual([model.error_sum(1 << bit) for bit in range(5, -1, -1)], [16, 8, 8, 4, 2, 1])
        self.assertEqual(model.error_sum(0b111111), 39)
        self.assertEqual(model.error_sum(0), 0)


class Preset(unittest.TestCase):
    def test_extrapolation_and_clamp(self):
        self.assertEqual(model.preset_of(600, 500), 680)
        self.assertEqual(model.preset_of(10, 500), 0)
        self.assertEqual(model.preset_of(1023, 0), 984)
        self.assertEqual(model.preset_of(20, 20), 0)


class Search(unittest.TestCase):
    def test_first_two_conversions_are_full_searches(self):
        search = model.Search()
        first = search.convert(quantiser(700.3))
        second = search.convert(quantiser(701.6))
        third = search.convert(quantiser(702.2))
        self.assertEqual((first.code, first.fallback, len(first.trials)), (700, True, 10))
        self.assertEqual((second.code, second.fallback), (701, True))
        self.assertEqual((third.code, third.fallback, third.preset, len(third.trials)), (702, False, 682, 6))

    def test_slow_sine_converts_to_the_floor_of_its_level(self):
        search = model.Search()
        for index in range(400):
            level = 511.7 + 480 * math.sin(2 * math.pi * index / 397)
            self.assertEqual(search.convert(quantiser(level)).code, math.floor(level))

    def test_every_error_code_reaches_its_window(self):
        for offset in range(-20, 20):
            search = model.Search()
            for level in (400, 400, 400):
                search.convert(quantiser(level))
            conversion = search.convert(quantiser(400 + offset + 0.5))
            expected_fallback = offset in (-20, 19)
            self.assertEqual(conversion.fallback, expected_fallback, offset)
            self.assertEqual(conversion.code, 400 + offset)

    def test_saturated_error_falls_back_without_a_miss(self):
        search = model.Search()
        for level in (300, 350):
            search.convert(quantiser(level))
        conversion = search.convert(quantiser(450.5))  # preset 380, window 380 to 419
        self.assertEqual((conversion.code, conversion.fallback, conversion.miss), (450, True, False))
        self.assertEqual(len(conversion.trials), 16)
        self.assertEqual(search.valid_codes, 2)

    def test_step_of_more_than_300_codes_clears_the_history(self):
        search = model.Search()
        for level in (100, 100, 100):
            search.convert(quantiser(level))
        step = search.convert(quantiser(1000.5))
        self.assertTrue(step.miss)
        self.assertEqual(search.valid_codes, 0)
        self.assertTrue(search.convert(quantiser(1000.5)).fallback)
        self.assertTrue(search.convert(quantiser(1000.5)).fallback)
        self.assertFalse(search.convert(quantiser(1000.5)).fallback)

    def test_step_of_exactly_300_codes_keeps_the_history(self):
        search = model.Search()
        for level in (500, 500, 500):
            search.convert(quantiser(level))
        conversion = search.convert(quantiser(780))  # preset 480
        self.assertEqual((conversion.code, conversion.miss), (780, False))
        conversion = search.convert(quantiser(780))  # preset 1040 clamped to 984
        self.assertEqual(conversion.preset, 984)

    def test_decisions_in_the_order_of_the_trials(self):
        search = model.Search()
        for level in (200, 210):
            search.convert(quantiser(level))
        conversion = search.convert(quantiser(233))  # preset 200, E = 33
        self.assertEqual([err for _, err in conversion.trials],
                         [0b100000, 0b110000, 0b111000, 0b111100, 0b111010, 0b111001])



def bridged(levels, gamma_at_trim, search):
    """An ideal comparator whose error array weighs gamma(trim in use) of its nominal weights."""
    return lambda sub, err: levels >= sub + gamma_at_trim(search.trim_in_use) * model.error_sum(err)


def trimmed_gamma(at_mid, step=0.0056):
    return lambda trim: at_mid * (1 - step) ** (trim - model.TRIM_MID)


SHORT = model.Calibration(acquire_shift=12, track_shift=14, acquire_calibrations=128, acquire_interval=32,
                          track_interval=64, window=8, target=0)


def run(search, levels, gamma_at_trim, calibrate=True, trim=model.TRIM_MID):
    return [search.convert(bridged(level, gamma_at_trim, search), calibrate, trim) for level in levels]


def tone(count, period=97.0, amplitude=300.0):
    return [511.3 + amplitude * math.sin(2 * math.pi * index / period) for index in range(count)]


class Dither(unittest.TestCase):
    def test_lfsr_is_maximal(self):
        state, seen = model.LFSR_SEED, set()
        for _ in range(65535):
            state = model.lfsr_next(state, 1)
            seen.add(state)
        self.assertEqual(len(seen), 65535)
        self.assertEqual(state, model.LFSR_SEED)
        self.assertNotIn(0, seen)

    def test_first_shifts_of_the_seed(self):
        self.assertEqual(model.lfsr_next(0xACE1, 1), 0x5670)  # feedback 0 enters at bit 15
        self.assertEqual(model.lfsr_next(0x0001, 1), 0x8000)

    def test_dither_is_symmetric_over_its_span(self):
        values = [model.dither_of(bits) for bits in range(32)]
        self.assertEqual((min(values), max(values)), (-12, 12))
        self.assertEqual(sum(values), 0)
        self.assertEqual(model.dither_of(0), -12)
        self.assertEqual(model.dither_of(24), 12)
        self.assertEqual(model.dither_of(25), -3)


class Calibration(unittest.TestCase):
    def test_first_predicted_conversion_and_every_16th_calibrate(self):
        search = model.Search()
        conversions = run(search, tone(60), trimmed_gamma(1.0))
        calibrations = [index for index, conversion in enumerate(conversions) if conversion.calibration]
        self.assertEqual(calibrations, [2, 18, 34, 50])
        for index in calibrations:
            conversion = conversions[index]
            self.assertTrue(conversion.fallback)
            self.assertEqual(len(conversion.trials), 16)
            self.assertEqual(conversion.trials[6], (model.MID_CODE, 0))

    def test_preset_carries_the_dither(self):
        search = model.Search()
        conversions = run(search, [400.5] * 3, trimmed_gamma(1.0))
        dither = model.dither_of(model.lfsr_next(model.LFSR_SEED))
        self.assertEqual(conversions[2].preset, 400 - 20 + dither)
        self.assertEqual(conversions[2].code, 400)

    def test_calibrate_low_converts_as_before(self):
        levels = tone(200)
        plain = model.Search()
        calibrating = model.Search()
        for level in levels:
            before = plain.convert(quantiser(level))
            after = calibrating.convert(bridged(level, lambda trim: 1.0, calibrating), False, 5)
            self.assertEqual((before.code, before.fallback, before.trials), (after.code, after.fallback, after.trials))
            self.assertFalse(after.calibration)
            self.assertEqual(after.trim, 5)

    def test_estimate_settles_on_gamma_from_either_side(self):
        for gamma in (0.985, 1.015):
            search = model.Search(model.Calibration(acquire_calibrations=1 << 20, acquire_interval=1 << 20))
            run(search, tone(40000, 89.3), trimmed_gamma(gamma))
            self.assertAlmostEqual(1 + search.estimate / model.ONE, gamma, delta=0.003)

    def test_static_input_leaves_the_estimate(self):
        search = model.Search(SHORT)
        conversions = run(search, [600.4] * 3000, trimmed_gamma(1.02))
        self.assertFalse(any(conversion.updated for conversion in conversions))
        self.assertEqual(search.estimate, 0)

    def test_outlier_and_saturated_errors_leave_the_estimate(self):
        search = model.Search(SHORT)
        search.active_before = True
        self.assertFalse(search.learn(0, 5, 500, False))
        self.assertFalse(search.learn(39, 40, 500, False))
        self.assertFalse(search.learn(20, 25, 500, False))   # y - g E = 5 LSB
        self.assertFalse(search.learn(20, 20, 500, True))    # a miss
        self.assertTrue(search.learn(20, 24, 500, False))    # y - g E = 4 LSB
        self.assertEqual(search.estimate, (4 * model.ONE * 20) >> SHORT.acquire_shift)

    def test_step_is_floored(self):
        search = model.Search(SHORT)
        search.active_before = True
        search.learn(3, 2, 500, False)  # y - g E = -1 LSB
        self.assertEqual(search.estimate, -((model.ONE * 3) >> SHORT.acquire_shift))
        search.estimate = 1 << model.RESIDUAL_DROP
        search.learn(1, 1, 500, False)  # (-2^10 * 1) >> 12 floors to -1
        self.assertEqual(search.estimate, (1 << model.RESIDUAL_DROP) - 1)

    def test_residual_takes_the_estimate_in_coarse_steps(self):
        search = model.Search(SHORT)
        search.active_before = True
        search.estimate = (1 << model.RESIDUAL_DROP) - 1
        search.learn(1, 1, 500, False)  # g floored to 1, so y - g E = 0
        self.assertEqual(search.estimate, (1 << model.RESIDUAL_DROP) - 1)
        search.estimate = -1
        search.learn(20, 20, 500, False)  # g floored to 1 - 2^-14, so y - g E = 20 * 2^-14
        self.assertEqual(search.estimate, -1 + (((1 << model.RESIDUAL_DROP) * 20 * 20) >> SHORT.acquire_shift))

    def test_trim_moves_towards_gamma_one_returns_and_holds(self):
        search = model.Search(SHORT)
        conversions = run(search, tone(8000, 89.3), trimmed_gamma(1.0125))
        codes = [conversion.trim for conversion in conversions]
        changes = [(index, code) for index, (code, before) in enumerate(zip(codes[1:], codes), 1) if code != before]
        self.assertGreaterEqual(len(changes), 3)
        self.assertEqual(changes[0][1], model.TRIM_MID + 1)
        self.assertEqual(search.stage, model.HOLD)
        self.assertIn(codes[-1], (10, 11))

    def test_trim_lands_at_the_second_track_start(self):
        search = model.Search(SHORT)
        conversions = run(search, tone(8000, 89.3), trimmed_gamma(1.0125))
        decided = [index for index, conversion in enumerate(conversions) if conversion.calibration
                   and conversions[index + 2].trim != conversion.trim]
        self.assertTrue(decided)
        for index in decided:
            self.assertEqual(conversions[index + 1].trim, conversions[index].trim)

    def test_rising_calibrate_restarts_at_the_pins(self):
        search = model.Search(SHORT)
        run(search, tone(3000, 89.3), trimmed_gamma(1.02))
        self.assertNotEqual(search.estimate, 0)
        run(search, tone(5, 89.3), trimmed_gamma(1.02), calibrate=False, trim=3)
        conversion = run(search, tone(1, 89.3), trimmed_gamma(1.02), trim=6)[0]
        self.assertEqual((conversion.trim, search.estimate, search.calibrations), (6, 0, 0))

    def test_target_moves_the_settled_code(self):
        aimed = model.Calibration(acquire_shift=12, track_shift=14, acquire_calibrations=128, acquire_interval=32,
                                  track_interval=64, window=8, target=-(74 << model.RESIDUAL_DROP))  # -0.45%
        settled = {}
        for setting in (SHORT, aimed):
            search = model.Search(setting)
            run(search, tone(8000, 89.3), trimmed_gamma(1.0))
            settled[setting.target] = (search.trim_in_use, search.stage)
        self.assertEqual(settled[0], (model.TRIM_MID, model.HOLD))
        self.assertEqual(settled[aimed.target], (model.TRIM_MID + 1, model.HOLD))

    def test_gain_adds_the_target(self):
        setting = model.Calibration()
        self.assertAlmostEqual(setting.gain(0), 1 - 31 / 2 ** 14)
        self.assertAlmostEqual(setting.gain(-setting.target), 1.0)
        with self.assertRaises(ValueError):
            model.Calibration(target=100)

    def test_reversed_gamma_gives_an_estimate_below_one(self):
        search = model.Search(model.Calibration(acquire_calibrations=1 << 20, acquire_interval=1 << 20))
        run(search, tone(20000, 89.3), trimmed_gamma(0.98))
        self.assertLess(search.estimate, -0.015 * model.ONE)


if __name__ == "__main__":
    unittest.main()
