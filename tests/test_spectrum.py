import math
import unittest

import numpy as np

from whinchat import spectrum
from whinchat.measure import MeasurementError

SAMPLES = 8192
CYCLES = 389


def tone(cycles=CYCLES, amplitude=400.0, samples=SAMPLES, phase=0.3):
    index = np.arange(samples)
    return 512 + amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


def expected_db(signal_rms, other_rms):
    return 20 * math.log10(signal_rms / other_rms)


class CoherentRecord(unittest.TestCase):
    def test_harmonic_and_noise_of_known_power(self):
        index = np.arange(SAMPLES)
        harmonic = 0.4 * np.sin(2 * np.pi * 3 * CYCLES * index / SAMPLES)
        noise = np.random.default_rng(7).normal(0, 0.5, SAMPLES)
        found = spectrum.figures(tone() + harmonic + noise)
        want = expected_db(400 / math.sqrt(2), math.sqrt(0.4 ** 2 / 2 + 0.5 ** 2))
        self.assertAlmostEqual(found["sndr_db"], want, delta=0.2)
        self.assertEqual(found["tone_bin"], CYCLES)

    def test_quantised_sine_near_its_ideal_sndr(self):
        found = spectrum.figures(np.floor(tone(amplitude=511 * 10 ** (-1 / 20))))
        self.assertAlmostEqual(found["sndr_db"], 6.02 * 10 + 1.76 - 1, delta=0.3)

    def test_halving_the_noise_gains_six_db(self):
        noise = np.random.default_rng(3).normal(0, 1.0, SAMPLES)
        loud = spectrum.figures(tone() + noise)["sndr_db"]
        quiet = spectrum.figures(tone() + noise / 2)["sndr_db"]
        self.assertAlmostEqual(quiet - loud, 20 * math.log10(2), delta=0.01)


class SpurFree(unittest.TestCase):
    def spur(self, bins, amplitude):
        return amplitude * np.sin(2 * np.pi * (CYCLES + bins) * np.arange(SAMPLES) / SAMPLES)

    def test_spur_on_either_side_sets_the_sfdr(self):
        floor = np.random.default_rng(1).normal(0, 0.01, SAMPLES)
        for offset in (-50, 50):
            found = spectrum.figures(tone() + self.spur(offset, 0.4) + floor)
            self.assertAlmostEqual(found["sfdr_db"], expected_db(400, 0.4), delta=0.05, msg=offset)
            found = spectrum.figures(tone() + self.spur(offset, 0.4) + floor, coherent=False)
            self.assertAlmostEqual(found["sfdr_db"], expected_db(400, 0.4), delta=0.1, msg=offset)

    def test_larger_of_two_spurs_in_both_orders(self):
        floor = np.random.default_rng(2).normal(0, 0.01, SAMPLES)
        first = spectrum.figures(tone() + self.spur(-120, 0.4) + self.spur(200, 0.1) + floor)
        second = spectrum.figures(tone() + self.spur(-120, 0.1) + self.spur(200, 0.4) + floor)
        self.assertAlmostEqual(first["sfdr_db"], expected_db(400, 0.4), delta=0.05)
        self.assertAlmostEqual(second["sfdr_db"], expected_db(400, 0.4), delta=0.05)


class ToneBetweenBins(unittest.TestCase):
    def test_window_recovers_the_sndr(self):
        index = np.arange(SAMPLES)
        cycles = CYCLES + 0.37
        record = 512 + 400 * np.sin(2 * np.pi * cycles * index / SAMPLES)
        record += 0.4 * np.sin(2 * np.pi * 3 * cycles * index / SAMPLES)
        record += np.random.default_rng(11).normal(0, 0.5, SAMPLES)
        found = spectrum.figures(record, coherent=False)
        want = expected_db(400 / math.sqrt(2), math.sqrt(0.4 ** 2 / 2 + 0.5 ** 2))
        self.assertAlmostEqual(found["sndr_db"], want, delta=0.2)
        self.assertAlmostEqual(found["sfdr_db"], expected_db(400, 0.4), delta=0.5)

    def test_leakage_spoils_the_rectangular_figure(self):
        index = np.arange(SAMPLES)
        record = 512 + 400 * np.sin(2 * np.pi * (CYCLES + 0.5) * index / SAMPLES)
        record += np.random.default_rng(5).normal(0, 0.5, SAMPLES)
        self.assertLess(spectrum.figures(record)["sndr_db"], 40)
        self.assertGreater(spectrum.figures(record, coherent=False)["sndr_db"], 50)


class GarbledRecord(unittest.TestCase):
    def test_each_garbled_record_fails(self):
        nan = tone()
        nan[100] = math.nan
        for record in (tone()[:32], [], None, nan, np.full(SAMPLES, 512.0), ["512", "x"] * 64,
                       "0 1 2 3", np.ones((64, 64))):
            with self.assertRaises(MeasurementError, msg=repr(record)[:40]):
                spectrum.figures(record)


if __name__ == "__main__":
    unittest.main()
