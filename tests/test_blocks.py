import math
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

from whinchat import blocks, model
from whinchat.measure import MeasurementError
from whinchat.spice import SimulationError

TRANSFER = model.Transfer(-0.03e-3, 0.9995, 3e-6, -1.3e-5)
DELAY = -0.9e-9


def waveforms(transfer=TRANSFER, delay=DELAY, tracks=len(blocks.LEVELS) + 1):
    """The transfer run as the deck lays it out, with held values from a known transfer and delay."""
    time = np.arange(0, blocks.FIRST_TRACK + tracks * blocks.PERIOD, 0.05e-9)
    sample = np.zeros(time.size)
    difference = np.zeros(time.size)
    top = np.zeros(time.size)
    for index in range(tracks):
        start = blocks.FIRST_TRACK + index * blocks.PERIOD
        edge = start + blocks.TRACK
        sample[(time >= start) & (time < edge)] = 1.8
        window = (time >= start - 10e-9) & (time < start + blocks.PERIOD - 10e-9)
        if index < len(blocks.LEVELS):
            difference[window] = blocks.LEVELS[index]
            held = transfer.held(blocks.LEVELS[index])
        else:
            difference[time >= start - 10e-9] = blocks.RAMP_SLOPE * (time[time >= start - 10e-9] - edge)
            held = transfer.held(blocks.RAMP_SLOPE * delay)
        top[window] = np.where(time[window] < edge, difference[window], held)
    return {"time": time, "sample": sample, "vinp": 0.8 + difference / 2, "vinn": 0.8 - difference / 2,
            "topp": 0.8 + top / 2, "topn": 0.8 - top / 2}


class Transfer(unittest.TestCase):
    def test_known_transfer_delay_and_ktc(self):
        capacitance = 4.4e-12
        impedance = 2 / (2 * math.pi * blocks.IMPEDANCE_HZ * capacitance)
        transfer, ktc = blocks.read_transfer(waveforms(), impedance, 27)
        self.assertAlmostEqual(transfer.offset_v, TRANSFER.offset_v, delta=1e-8)
        self.assertAlmostEqual(transfer.gain, TRANSFER.gain, delta=1e-7)
        self.assertAlmostEqual(transfer.cube_per_v2, TRANSFER.cube_per_v2, delta=1e-8)
        self.assertAlmostEqual(transfer.aperture_s, DELAY, delta=0.03e-9)
        self.assertAlmostEqual(ktc, 43.4e-6, delta=0.1e-6)

    def test_delay_of_either_sign(self):
        for delay in (0.7e-9, -0.4e-9):
            transfer, _ = blocks.read_transfer(waveforms(delay=delay), 1e5, 27)
            self.assertAlmostEqual(transfer.aperture_s, delay, delta=0.03e-9)

    def test_missing_track_fails(self):
        with self.assertRaises(MeasurementError):
            blocks.read_transfer(waveforms(tracks=len(blocks.LEVELS)), 1e5, 27)

    def test_slope_is_read_in_track(self):
        time = np.linspace(0, 10e-9, 1001)
        signal = 3e6 * time + np.where(time > 5e-9, 1e-3, 0.0)  # a step as the switch opens
        self.assertAlmostEqual(blocks.slopes_before(time, signal, [5e-9])[0], 3e6, delta=1.0)
        self.assertAlmostEqual(blocks.slopes_before(time, -signal, [5e-9])[0], -3e6, delta=1.0)


class Decks(unittest.TestCase):
    setting = types.SimpleNamespace(corner="tt", header=Path("/kit/header.spice"), netlist=Path("/cells.spice"))

    def test_plain_deck_keeps_its_title_first(self):
        path = Path(tempfile.mkdtemp()) / "deck.sp"
        path.write_text("comparator offset\n.param a=1\n.end\n")
        lines = blocks.plain_deck(self.setting, path).split("\n")
        self.assertEqual(lines[:4], ["comparator offset", ".include /kit/header.spice", ".include /cells.spice",
                                     ".param a=1"])

    def test_nominal_header_switches_mismatch_off(self):
        folder = Path(tempfile.mkdtemp())
        header = folder / "header.spice"
        header.write_text("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=10002\n")
        setting = types.SimpleNamespace(header=header, folder=folder)
        text = blocks.nominal_header(setting).read_text()
        self.assertIn(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=10002", text)
        header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
        with self.assertRaises(SimulationError):
            blocks.nominal_header(setting)

    def test_mismatch_read_from_the_header(self):
        folder = Path(tempfile.mkdtemp())
        header = folder / "header.spice"
        setting = types.SimpleNamespace(header=header, folder=folder)
        for text, expected in (("* s\n.param MC_MM_SWITCH=1\n", True), ("* s\n.param MC_MM_SWITCH = 0\n", False)):
            header.write_text(text)
            self.assertEqual(blocks.mismatch_on(setting), expected)
        header.write_text("* s\n.param MC_PR_SWITCH=1\n")
        with self.assertRaises(SimulationError):
            blocks.mismatch_on(setting)

    def test_gamma_deck_sets_each_trim_bit(self):
        deck = blocks.gamma_deck(self.setting, (7,))
        self.assertIn("alterparam t0=1\nalterparam t1=1\nalterparam t2=1\nalterparam t3=0", deck)
        self.assertIn("meas tran error_7 find difference", deck)

    def test_transfer_deck_tracks_once_a_level_and_once_for_the_ramp(self):
        deck = blocks.transfer_deck(self.setting)
        self.assertIn(f" {len(blocks.LEVELS) + 1})\n", deck)
        self.assertIn("iprobe_n 0 topn dc 0 ac 1 180", deck)
        self.assertEqual(sorted(blocks.LEVELS), [round(-1.6 + 3.2 * step / 6, 6) for step in range(7)])


class Logs(unittest.TestCase):
    def test_gamma_from_a_log(self):
        log = "before_8 = 0.0\nsubtraction_8 = -0.1\nerror_8 = -0.199\n"
        self.assertAlmostEqual(blocks.read_gamma(log, (8,))[8], 0.99)
        with self.assertRaises(SimulationError):
            blocks.read_gamma(log.replace("error_8 = -0.199", "error_8 = failed"), (8,))

    def test_bit_weights_from_a_log(self):
        lsb = 2.9e-3
        lines = []
        for name, weight in zip(blocks.BIT_LINES, (512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 16, 8, 8, 4, 2, 1)):
            step = weight * lsb if name == "sub9" else -weight * lsb
            lines += [f"before_{name} = 0.1", f"moved_{name} = {0.1 + step}", f"after_{name} = 0.1"]
        found = blocks.read_bit_weights("\n".join(lines))
        self.assertAlmostEqual(found["lsb_v"], lsb)
        self.assertAlmostEqual(found["gamma"], 1.0)
        with self.assertRaises(SimulationError):
            blocks.read_bit_weights("\n".join(lines[:-1]))


class Report(unittest.TestCase):
    PARAMETERS = model.Parameters(
        transfer=model.Transfer(-0.03e-3, 0.9995, 3e-6, -1.3e-5, -0.9e-9), attenuation=0.93,
        subtraction_weights=(511.9, 256.1, 128, 64, 32, 16, 8, 4, 2, 1.01),
        error_weights=(15.8, 7.9, 7.95, 4, 2, 0.99), gamma={8: 0.99, 0: 1.037, 1: 1.032, 2: 1.026, 4: 1.014},
        ktc_noise_v=46e-6, comparator_offset_v=-2.1e-3, comparator_noise_estimate_v=320e-6)

    @staticmethod
    def printed(parameters):
        return {name: float(value) for name, value in
                (line.split(" = ") for line in blocks.report(parameters).splitlines())}

    def test_parameters_come_back_from_their_report(self):
        back = blocks.from_report(self.printed(self.PARAMETERS))
        self.assertEqual(back.subtraction_weights, self.PARAMETERS.subtraction_weights)
        self.assertEqual(back.error_weights, self.PARAMETERS.error_weights)
        self.assertEqual(back.gamma, self.PARAMETERS.gamma)
        self.assertAlmostEqual(back.transfer.aperture_s, -0.9e-9, delta=1e-13)
        self.assertAlmostEqual(back.comparator_offset_v, -2.1e-3, delta=1e-9)
        self.assertAlmostEqual(back.comparator_noise_estimate_v, 320e-6, delta=1e-9)
        self.assertAlmostEqual(back.attenuation, 0.93)

    def test_missing_parameter_fails(self):
        values = self.printed(self.PARAMETERS)
        del values["weight_err3"]
        with self.assertRaises(MeasurementError):
            blocks.from_report(values)


if __name__ == "__main__":
    unittest.main()
