import math
import tempfile
import unittest
from pathlib import Path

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
        self.assertEqual(array.bridge_units, 58)
        self.assertLess(abs(array.gamma(8, "low") + array.gamma(8, "high") - 2), 0.01)
        self.assertGreater(array.gamma(0), 1.04)
        self.assertLess(array.gamma(15), 0.97)
        for corner in ("low", "typ", "high"):
            self.assertGreaterEqual(array.attenuation(corner), sizing.ATTENUATION_MIN)

    def test_open_bit_scales_with_the_bit(self):
        # 5 fF a unit on, 2 fF a unit open in series: each unit adds 10/7 fF open and 25/7 fF more on
        array = sizing.Array(1.2, 4, 58, 5e-15, sizing.Parasitics(trim_off_f=2e-15))
        self.assertAlmostEqual(array.trim_on(0) * 1e15, 15 * 10 / 7)
        self.assertAlmostEqual(array.trim_on(15) * 1e15, 15 * 5)
        for code in (1, 2, 4, 8):
            self.assertAlmostEqual((array.trim_on(code) - array.trim_on(0)) * 1e15, code * 25 / 7)

    def test_trim_unit_holds_every_step_and_the_reach_up(self):
        array = sizing.choose_bridge(1.2, 4)
        largest = max(array.step(0, corner) for corner in ("low", "typ", "high"))
        self.assertAlmostEqual(largest, sizing.TRIM_STEP_MOST, places=9)
        for corner in ("low", "typ", "high"):
            steps = [array.step(code, corner) for code in range(15)]
            self.assertEqual(steps.index(max(steps)), 0, corner)
            self.assertGreaterEqual(min(steps), sizing.TRIM_STEP_LEAST, corner)
            # binary steps: 7 of them below code 8 reach at most 7x / (1 + 15x) with x / (1 + x) the largest step
            x = sizing.TRIM_STEP_MOST / (1 - sizing.TRIM_STEP_MOST)
            up, down = array.reach(corner)
            self.assertGreaterEqual(up, 0.04, corner)
            self.assertGreater(down, 0.034, corner)
            self.assertLessEqual(down, 7 * x / (1 + 15 * x) + 1e-9, corner)

    def test_driver_resistance_of_the_msb(self):
        # 512 of 1024 units see 256 units in series at cap high, with tau 1.1 ns
        expected = 1.1e-9 / (256 * sizing.unit_capacitance(1.2, "high"))
        self.assertAlmostEqual(sizing.driver_resistance(512, 1.2), expected)
        self.assertGreater(sizing.driver_resistance(256, 1.2), sizing.driver_resistance(512, 1.2))

    def test_comparator_product_of_a_known_noise(self):
        # 4 k T / (gm T) = (0.35 mV)^2 at 85 C
        self.assertAlmostEqual(sizing.integration_product(0.35e-3), 4 * 1.380649e-23 * 358.15 / 0.35e-3 ** 2)
        self.assertTrue(math.isclose(sizing.integration_product(0.7e-3) * 4, sizing.integration_product(0.35e-3)))

    def test_parasitics_read_from_an_extraction(self):
        # bridge node: 5 fF to vss, 2 to topp, 3.9 to the error lines (156 units), 1.5 to the trim plates
        # (15 units); top plate: 1023 fF to its bit lines, 39 of them on bits 5, 2, 1 and 0, 90 to vss;
        # trim plates: 15 fF to vss and their lines over 15 units, beside the 1.5 to the bridge node
        lines = ["* extracted", "C1 bridgep vss 5f", "C2 bridgep topp 2f", "C3 ep5 bridgep 3.9f", "C4 bridgep tp3 1.5f",
                 "C5 topp bp9 984f", "C6 topp bp5 32f", "C7 topp bp0 7f", "C8 topp vss 90f", "C9 bridgen vss 1f",
                 "C10 tp0 vss 1f", "C11 vss tp1 2f", "C12 tp2 vrefp 3f", "C13 tp2 ep1 1f", "C14 tp3 vss 8f"]
        path = Path(tempfile.mkdtemp()) / "cdac_array.spice"
        path.write_text("\n".join(lines) + "\n")
        found = sizing.read_parasitics(path, "p")
        self.assertAlmostEqual(found.bridge_f, 5e-15)
        self.assertAlmostEqual(found.coupling_f, 2e-15)
        self.assertAlmostEqual(found.error_overlap_f, 3.9e-15 / 156)
        self.assertAlmostEqual(found.trim_overlap_f, 0.1e-15)
        self.assertAlmostEqual(found.subtraction_overlap_f, 1e-15)
        self.assertAlmostEqual(found.reference_overlap_f, 1e-15)
        self.assertAlmostEqual(found.top_f, 90e-15)
        self.assertAlmostEqual(found.trim_off_f, 1e-15 + sizing.TRIM_JUNCTION)

    def test_coupling_raises_gamma_and_parasitic_lowers_it(self):
        plain = sizing.Array(1.2, 4, 59, 5.2e-15)
        coupled = sizing.Array(1.2, 4, 59, 5.2e-15, sizing.Parasitics(coupling_f=10e-15))
        loaded = sizing.Array(1.2, 4, 59, 5.2e-15, sizing.Parasitics(bridge_f=30e-15))
        self.assertGreater(coupled.gamma(), plain.gamma())
        self.assertLess(loaded.gamma(), plain.gamma())


if __name__ == "__main__":
    unittest.main()
