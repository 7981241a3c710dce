import math
import unittest

from whinchat import sizing


class Sizing(unittest.TestCase):
    def test_unit_capacitance_follows_the_kit(self):
        # 2 fF/um2 on (1.2 + 0.15)^2 um2 at tt
        self.assertAlmostEqual(sizing.unit_capacitance(1.2) * 1e15, 3.645, places=3)
        self.assertLess(sizing.unit_capacitance(1.2, "low"), sizing.unit_capacitance(1.2))
        self.assertLess(sizing.unit_capacitance(1.2), sizing.unit_capacitance(1.2, "high"))

    def test_noise_allowance_of_57_db(self):
        self.assertAlmostEqual(sizing.noise_allowance() * 1e3, 1.10, places=2)

    def test_budget_fits_the_allowance(self):
        self.assertLessEqual(sizing.budget_total(), sizing.noise_allowance())
        self.assertAlmostEqual(sizing.budget_total({"a": 3e-3, "b": 4e-3}), 5e-3)

    def test_comparator_line_covers_every_estimate(self):
        for corner, value in sizing.COMPARATOR_NOISE_ESTIMATE.items():
            self.assertLessEqual(value, sizing.BUDGET["comparator noise"], corner)

    def test_unit_meets_mismatch_and_attenuation(self):
        width = sizing.choose_unit()
        self.assertAlmostEqual(width, 1.2)
        self.assertLessEqual(sizing.mismatch_rms(width), sizing.BUDGET["unit mismatch"])

    def test_bridge_centres_gamma_between_the_cap_corners(self):
        array = sizing.choose_bridge(1.2, 4)
        self.assertEqual(array.bridge_units, 57)
        self.assertLess(abs(array.gamma(8, "low") + array.gamma(8, "high") - 2), 0.01)
        self.assertGreater(array.gamma(0), 1.04)
        self.assertLess(array.gamma(15), 0.97)
        for corner in ("low", "typ", "high"):
            self.assertGreaterEqual(array.attenuation(corner), sizing.ATTENUATION_MIN)

    def test_trim_step_on_minus_off(self):
        array = sizing.choose_bridge(1.2, 4)
        unit = array.trim_unit_f
        step = unit - unit * sizing.TRIM_OFF / (unit + sizing.TRIM_OFF)
        node = array.enlargement * array.bridge_units * sizing.unit_capacitance(1.2)
        self.assertAlmostEqual(step / node, sizing.TRIM_STEP, places=6)

    def test_driver_resistance_of_the_msb(self):
        # 512 of 1024 units see 256 units in series at cap high, with tau 1.1 ns
        expected = 1.1e-9 / (256 * sizing.unit_capacitance(1.2, "high"))
        self.assertAlmostEqual(sizing.driver_resistance(512, 1.2), expected)
        self.assertGreater(sizing.driver_resistance(256, 1.2), sizing.driver_resistance(512, 1.2))

    def test_comparator_product_of_a_known_noise(self):
        # 4 k T / (gm T) = (0.35 mV)^2 at 85 C
        self.assertAlmostEqual(sizing.integration_product(0.35e-3), 4 * 1.380649e-23 * 358.15 / 0.35e-3 ** 2)
        self.assertTrue(math.isclose(sizing.integration_product(0.7e-3) * 4, sizing.integration_product(0.35e-3)))


if __name__ == "__main__":
    unittest.main()
