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


if __name__ == "__main__":
    unittest.main()
