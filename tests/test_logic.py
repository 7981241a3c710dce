import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from whinchat import logic, model
from whinchat.logic import BenchError

WIDTHS = {"sample": 1, "comp_en": 1, "sub": 10, "err": 6, "trim_code": 4, "dout": 10, "dvalid": 1, "fallback": 1,
          "calibrate": 1, "trim": 4, "estimate": logic.ESTIMATE_BITS}


def edges(levels, calibrate=False, trim=model.TRIM_MID, gamma=logic.untrimmed, calibration=model.Calibration()):
    """Outputs of a correct control at each falling edge, built from the model: two edges in reset, then conversions.

    Each state also holds the pins and the estimate, which the control holds from the conversion after a
    calibration on.
    """
    search = model.Search(calibration)
    state = {"sample": 0, "comp_en": 0, "sub": 0, "err": 0, "trim_code": 0, "dout": 0, "dvalid": 0, "fallback": 0,
             "calibrate": int(calibrate), "trim": trim, "estimate": 0}
    result = [dict(state), dict(state)]
    for level in levels:
        estimate = search.estimate
        conversion = search.convert(lambda sub, err: logic.decide(level, sub, err, gamma(search.trim_in_use)),
                                    calibrate, trim)
        state.update(trim_code=conversion.trim, estimate=estimate)
        predicted = conversion.preset is not None
        error_trials = conversion.trials[:6] if predicted else []
        full_trials = conversion.trials[len(error_trials):]
        trials = {6 + index: trial for index, trial in enumerate(error_trials)}
        trials.update({12 + index: trial for index, trial in enumerate(full_trials)})
        for cycle in range(logic.CYCLES):
            state.update(sample=int(cycle <= 4), comp_en=int(cycle in trials), dvalid=int(cycle == 22))
            if cycle <= 4:
                state.update(sub=512, err=0)
            elif cycle == 5 and predicted:
                state.update(sub=conversion.preset, err=model.ERROR_TRIAL)
            if cycle in trials:
                state["sub"], state["err"] = trials[cycle]
            if cycle == 22:
                state.update(dout=conversion.code, fallback=int(conversion.fallback))
            result.append(dict(state))
    return result


def text(values):
    return {name: format(values[name] % (1 << WIDTHS[name]), f"0{WIDTHS[name]}b") for name in values}


def check(levels, trace, gamma=logic.untrimmed, calibration=model.Calibration()):
    """The checker fed each state after the rising edge and again after the falling edge."""
    checker = logic.Checker(levels, gamma, calibration)
    decisions = []
    for outputs in trace:
        checker.rising(outputs)
        decisions.append(checker.falling(outputs))
    return checker, decisions


LEVELS = [300.4, 302.7, 305.1, 330.6, 700.2, 701.9, 703.3, 705.8]


class Comparator(unittest.TestCase):
    def test_trial_is_kept_when_the_input_reaches_it(self):
        self.assertTrue(logic.decide(700.4, 700, 0))
        self.assertFalse(logic.decide(700.4, 701, 0))
        self.assertTrue(logic.decide(692.0, 680, 0b010100))  # 680 + 8 + 4
        self.assertFalse(logic.decide(691.9, 680, 0b010100))

    def test_error_array_weighed_by_gamma(self):
        self.assertFalse(logic.decide(692.0, 680, 0b010100, 1.02))  # 680 + 12.24
        self.assertTrue(logic.decide(692.0, 680, 0b010100, 0.98))
        gamma = logic.bridge(1.0125)
        self.assertEqual(gamma(model.TRIM_MID), 1.0125)
        self.assertAlmostEqual(gamma(9), 1.0125 * 0.9944)
        self.assertGreater(gamma(0), gamma(15))


class Levels(unittest.TestCase):
    def test_sine_amplitude_and_frequency(self):
        levels = logic.sine(40, 50e3)  # 40 samples a period
        self.assertAlmostEqual(levels[10], 512 + 456.33, places=1)
        self.assertAlmostEqual(levels[30], 512 - 456.33, places=1)
        self.assertAlmostEqual(levels[20], 512, places=6)

    def test_band_limited_input(self):
        levels = logic.band_limited(400, 100e3, seed=3)
        self.assertAlmostEqual(np.max(np.abs(levels - 512)), 511.0)
        self.assertLess(np.max(np.abs(np.diff(levels))), 2 * np.pi * 100e3 / logic.RATE * 511)
        self.assertTrue(np.array_equal(levels, logic.band_limited(400, 100e3, seed=3)))
        self.assertFalse(np.array_equal(levels, logic.band_limited(400, 100e3, seed=4)))

    def test_steps(self):
        self.assertEqual(list(logic.steps([1.5, 9.5], 2)), [1.5, 1.5, 9.5, 9.5])


class Bits(unittest.TestCase):
    def test_values_and_unknowns(self):
        self.assertEqual(logic.bits("0101"), 5)
        self.assertIsNone(logic.bits("01x1"))
        self.assertIsNone(logic.bits("Z"))
        self.assertIsNone(logic.bits(""))

    def test_signed_values(self):
        self.assertEqual(logic.signed("0101", 4), 5)
        self.assertEqual(logic.signed("1011", 4), -5)
        self.assertEqual(logic.signed("1" + "0" * 21), -(1 << 21))
        self.assertIsNone(logic.signed("101", 4))
        self.assertIsNone(logic.signed("1x11", 4))


class Checker(unittest.TestCase):
    def setUp(self):
        self.trace = edges(LEVELS)

    def test_correct_control_passes_and_gets_the_model_decisions(self):
        checker, decisions = check(LEVELS, [text(values) for values in self.trace])
        self.assertEqual((checker.failures, checker.unknown, checker.conversions), (0, 0, len(LEVELS)), checker.notes)
        expected = [logic.decide(level, *trial) for level, conversion in checker.history for trial in conversion.trials]
        self.assertEqual([decision for decision in decisions if decision is not None], expected)
        self.assertEqual([conversion.fallback for _, conversion in checker.history],
                         [True, True, False, True, True, True, True, False])

    def altered(self, conversion, cycle, **values):
        trace = [dict(state) for state in self.trace]
        trace[2 + conversion * logic.CYCLES + cycle].update(values)
        return [text(state) for state in trace]

    def test_wrong_code_is_one_failure(self):
        checker, _ = check(LEVELS, self.altered(5, 22, dout=self.trace[2 + 5 * 24 + 22]["dout"] + 1))
        self.assertEqual(checker.failures, 1)

    def test_wrong_fallback_is_one_failure(self):
        checker, _ = check(LEVELS, self.altered(2, 22, fallback=1))
        self.assertEqual(checker.failures, 1)

    def test_missing_and_extra_results_fail(self):
        checker, _ = check(LEVELS, self.altered(6, 22, dvalid=0))
        self.assertEqual(checker.failures, 1)
        checker, _ = check(LEVELS, self.altered(6, 23, dvalid=1))
        self.assertEqual(checker.failures, 2)  # out of place, and two pulses in one conversion

    def test_changed_trial_fails(self):
        state = self.trace[2 + 2 * 24 + 8]
        checker, _ = check(LEVELS, self.altered(2, 8, err=state["err"] ^ 1))
        self.assertGreaterEqual(checker.failures, 1)

    def test_comparator_enabled_without_history_fails(self):
        checker, _ = check(LEVELS, self.altered(0, 6, comp_en=1))
        self.assertGreaterEqual(checker.failures, 1)
        checker, _ = check(LEVELS, self.altered(1, 7, sub=600))
        self.assertGreaterEqual(checker.failures, 1)

    def test_unknown_output_fails(self):
        trace = [text(values) for values in self.trace]
        trace[40]["sub"] = "01x0000000"
        checker, _ = check(LEVELS, trace)
        self.assertEqual(checker.unknown, 2)  # read after the rising and the falling edge
        self.assertGreaterEqual(checker.failures, 1)

    def test_short_conversion_fails(self):
        trace = [text(values) for values in self.trace]
        del trace[2 + 3 * 24 + 15]
        checker, _ = check(LEVELS, trace)
        self.assertGreaterEqual(checker.failures, 1)

    def test_trim_code_must_follow_the_pins(self):
        trace = [text(values) for values in edges(LEVELS, trim=5)]
        checker, _ = check(LEVELS, trace)
        self.assertEqual((checker.failures, checker.calibrating), (0, 0), checker.notes)
        trace[2 + 3 * 24 + 10]["trim_code"] = "0100"
        checker, _ = check(LEVELS, trace)
        self.assertEqual(checker.failures, 1)

    def test_pins_must_be_read(self):
        checker = logic.Checker(LEVELS)
        with self.assertRaises(BenchError):
            checker.falling(text(self.trace[2]))

    def test_outputs_held_in_reset(self):
        checker = logic.Checker(LEVELS)
        checker.held_in_reset(text(self.trace[0]))
        self.assertEqual(checker.failures, 0)
        checker.held_in_reset(text(self.trace[5]))
        self.assertEqual(checker.failures, 1)

    def test_running_out_of_levels_raises(self):
        with self.assertRaises(BenchError):
            check(LEVELS[:3], [text(values) for values in self.trace])


class Calibrating(unittest.TestCase):
    def setUp(self):
        self.levels = logic.sine(400, 59.97e3, phase=0.4)
        self.gamma = logic.bridge(1.0125)
        self.trace = edges(self.levels, True, 8, self.gamma, logic.SHORT)

    def test_correct_control_passes(self):
        checker, _ = check(self.levels, [text(values) for values in self.trace], self.gamma, logic.SHORT)
        self.assertEqual((checker.failures, checker.unknown, checker.conversions), (0, 0, 400), checker.notes)
        self.assertEqual(checker.calibrating, 400)
        calibrations = [conversion for _, conversion in checker.history if conversion.calibration]
        self.assertEqual(len(calibrations), 100)
        self.assertGreaterEqual(checker.moves, 2)

    def test_wrong_estimate_fails(self):
        trace = [text(values) for values in self.trace]
        index = next(number for number, (_, conversion) in enumerate(check(self.levels, trace, self.gamma,
                                                                            logic.SHORT)[0].history)
                     if conversion.calibration and conversion.estimate)
        state = trace[2 + (index + 1) * logic.CYCLES + logic.CYCLES - 1]
        state["estimate"] = text({"estimate": logic.signed(state["estimate"]) + 1})["estimate"]
        checker, _ = check(self.levels, trace, self.gamma, logic.SHORT)
        self.assertEqual(checker.failures, 1)

    def test_unknown_estimate_fails(self):
        trace = [text(values) for values in self.trace]
        for state in trace:
            state["estimate"] = "x" * logic.ESTIMATE_BITS
        checker, _ = check(self.levels, trace, self.gamma, logic.SHORT)
        self.assertGreaterEqual(checker.unknown, 1)
        self.assertEqual(checker.failures, checker.unknown)

    def test_short_setting_matches_the_build(self):
        self.assertEqual(logic.PARAMETERS["PERIOD"], logic.SHORT.period)
        self.assertEqual(logic.PARAMETERS["ACQUIRE_CALIBRATIONS"], logic.SHORT.acquire_calibrations)
        self.assertEqual(logic.PARAMETERS["BAND"], model.Calibration().band)
        self.assertEqual(logic.PARAMETERS["STEP"], model.Calibration().step)


class Summary(unittest.TestCase):
    def write(self, entries, extra=""):
        path = Path(tempfile.mkdtemp()) / "summary.jsonl"
        path.write_text("".join(json.dumps(entry) + "\n" for entry in entries) + extra)
        return path

    def entries(self):
        return [{"case": case, "conversions": 100 + index, "failures": index, "unknown": 0, "calibrating": 10,
                 "moves": 1, "returns": 0, "holds": index % 2, "notes": []}
                for index, case in enumerate(logic.CASES)]

    def test_totals_over_the_cases(self):
        totals, _ = logic.read_summary(self.write(self.entries()))
        self.assertEqual(totals, {"conversions": 1045, "failures": 45, "unknown": 0, "calibrating": 100, "moves": 10,
                                  "returns": 0, "holds": 5})

    def test_missing_duplicate_and_garbled_cases_fail(self):
        entries = self.entries()
        for path in (self.write(entries[:-1]), self.write(entries + entries[:1]), self.write(entries, "{oops\n"),
                     self.write(entries[:-1] + [dict(entries[-1], failures=-1)]),
                     self.write(entries[:-1] + [dict(entries[-1], conversions="many")]),
                     self.write(entries[:-1] + [{key: value for key, value in entries[-1].items() if key != "holds"}]),
                     Path(tempfile.mkdtemp()) / "absent.jsonl"):
            with self.assertRaises(BenchError):
                logic.read_summary(path)


class Figures(unittest.TestCase):
    def test_known_log(self):
        log = "checks = 1514\nunknown_outputs = 0\nreset_failures = 3\nrest_test.sv:118: $finish called\n"
        self.assertEqual(logic.read_figures(log, ("checks", "reset_failures")), {"checks": 1514, "reset_failures": 3})

    def test_missing_garbled_and_repeated_lines_fail(self):
        for log in ("checks = 10\n", "checks = 10\nunknown_outputs = x\n", "checks = 10\nunknown_outputs = -1\n",
                    "checks = 10\nunknown_outputs = 0\nunknown_outputs = 0\n"):
            with self.assertRaises(BenchError):
                logic.read_figures(log, ("checks", "unknown_outputs"))


if __name__ == "__main__":
    unittest.main()
