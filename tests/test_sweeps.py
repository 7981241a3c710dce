import unittest

import numpy as np

from whinchat import figures, model, sweeps
from tests.test_model import parameters as model_parameters


def row(configuration, bench, where, name, value):
    return dict(configuration=configuration, bench=bench, where=where, name=name, value=str(value), unit="",
                netlist="")


def spectrum_rows(codes=None, drop=None):
    """Eight chunks of an ideal converter's samples of the tone, with the model's parameters in chunk 0."""
    parameters = model_parameters()
    index = np.arange(sweeps.SAMPLES)
    phase = np.radians(sweeps.PHASE_DEG) + 2 * np.pi * sweeps.TONE_CYCLES * index / sweeps.SAMPLES
    inputs = 1.4 * np.sin(phase)
    slopes = 1.4 * 2 * np.pi * sweeps.FREQUENCY * np.cos(phase)
    if codes is None:
        codes = []
        for start in range(0, sweeps.SAMPLES, sweeps.CHUNK):
            conversions = model.Model(parameters).convert(inputs[start:start + sweeps.CHUNK],
                                                          slopes[start:start + sweeps.CHUNK])
            codes += [conversion.code for conversion in conversions]
    rows = []
    for sample in range(sweeps.SAMPLES):
        chunk, place = divmod(sample, sweeps.CHUNK)
        where = f"tt_chunk_{chunk}.0"
        for name, value in ((f"input{place + 1}_v", inputs[sample]), (f"slope{place + 1}_v_per_s", slopes[sample]),
                            (f"code{place + 1}", codes[sample])):
            if name != drop:
                rows.append(row("spectrum", "spectrum", where, name, value))
    from whinchat import blocks
    for line in blocks.report(parameters).splitlines():
        name, value = line.split(" = ")
        rows.append(row("spectrum", "spectrum", "tt_chunk_0.0", name, value))
    return rows


class Spectrum(unittest.TestCase):
    def test_phases_follow_the_record(self):
        self.assertAlmostEqual(sweeps.chunk_phase_deg(0), sweeps.PHASE_DEG)
        # chunk 1 starts 16 samples on, 5 x 16 / 128 of a cycle later
        self.assertAlmostEqual(sweeps.chunk_phase_deg(1), (sweeps.PHASE_DEG + 225) % 360)

    def test_model_codes_agree_with_their_own_record(self):
        result = sweeps.spectrum_result(figures.Figures(spectrum_rows()))
        self.assertEqual(result["agreeing"], sweeps.SAMPLES)
        self.assertEqual(result["largest_difference"], 0)
        self.assertGreater(result["sndr_db"], 55)
        self.assertAlmostEqual(result["sndr_db"], result["model_sndr_db"])

    def test_a_wrong_code_is_counted(self):
        codes = [conversion.code for start in range(0, sweeps.SAMPLES, sweeps.CHUNK) for conversion in
                 model.Model(model_parameters()).convert(*self.chunk_inputs(start))]
        codes[37] += 5
        result = sweeps.spectrum_result(figures.Figures(spectrum_rows(codes)))
        self.assertEqual(result["agreeing"], sweeps.SAMPLES - 1)
        self.assertEqual(result["largest_difference"], 5)

    @staticmethod
    def chunk_inputs(start):
        index = np.arange(start, start + sweeps.CHUNK)
        phase = np.radians(sweeps.PHASE_DEG) + 2 * np.pi * sweeps.TONE_CYCLES * index / sweeps.SAMPLES
        return 1.4 * np.sin(phase), 1.4 * 2 * np.pi * sweeps.FREQUENCY * np.cos(phase)

    def test_missing_chunk_or_figure_fails(self):
        rows = [entry for entry in spectrum_rows() if entry["where"] != "tt_chunk_5.0"]
        with self.assertRaises(figures.FiguresError):
            sweeps.spectrum_result(figures.Figures(rows))
        with self.assertRaises(figures.FiguresError):
            sweeps.spectrum_result(figures.Figures(spectrum_rows(drop="code7")))

    def test_run_at_another_corner_fails(self):
        rows = spectrum_rows() + [row("spectrum", "spectrum", "ss_cold_chunk_1.0", "code1", 500)]
        with self.assertRaises(figures.FiguresError):
            sweeps.spectrum_result(figures.Figures(rows))


class Power(unittest.TestCase):
    def rows(self, levels=sweeps.LEVELS_V):
        rows = []
        for level in levels:
            where = f"tt_level_{level}"
            for index in range(1, 5):
                rows.append(row("power_sweep", "power_sweep", where, f"code{index}", round(512 + level * 320)))
            rows.append(row("power_sweep", "power_sweep", where, "analog_power_uw", 30 + 10 * (level < 0) - level))
        return rows

    def test_curve_in_order_of_level(self):
        curve = sweeps.power_curve(figures.Figures(self.rows(tuple(reversed(sweeps.LEVELS_V)))))
        self.assertEqual([point[0] for point in curve], sorted(sweeps.LEVELS_V))
        self.assertAlmostEqual(curve[0][1], 512 - 1.44 * 320, delta=0.5)
        worst = max(curve, key=lambda point: point[2])
        self.assertEqual(worst[0], -1.44)

    def test_missing_level_fails(self):
        with self.assertRaises(figures.FiguresError):
            sweeps.power_curve(figures.Figures(self.rows(sweeps.LEVELS_V[:-1])))


if __name__ == "__main__":
    unittest.main()
