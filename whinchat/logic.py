import json
import re
from pathlib import Path

import numpy as np

from whinchat import model

# CONVERSION TIMING
CLOCK_HZ = 48e6
RATE = 2e6
CYCLES = 24
TRACK_LAST = 4
PRESET = 5
ERROR_LAST = 11
RESULT = 22
MID_CODE = model.MID_CODE
CODES = 1024

OUTPUTS = ("sample", "comp_en", "sub", "err", "trim_code", "dout", "dvalid", "fallback")
PINS = ("calibrate", "trim")
ESTIMATE_BITS = model.ESTIMATE_BITS
CASES = ("sine_60k", "sine_95k", "dc", "step", "reset", "random", "calibrate_tone", "calibrate_static",
         "calibrate_pins", "reset_calibrating")
COUNTS = ("conversions", "failures", "unknown", "calibrating", "moves", "returns", "holds")

# SHORT CALIBRATION
# The bench builds the control with these parameters, so that the trim moves, returns and holds within a few
# thousand conversions.
SHORT = model.Calibration(period=4, acquire_shift=11, track_shift=13, acquire_calibrations=64, acquire_interval=16,
                          track_interval=32, window=8)
PARAMETERS = {"PERIOD": SHORT.period, "ACQUIRE_SHIFT": SHORT.acquire_shift, "TRACK_SHIFT": SHORT.track_shift,
              "ACQUIRE_CALIBRATIONS": SHORT.acquire_calibrations, "ACQUIRE_INTERVAL": SHORT.acquire_interval,
              "TRACK_INTERVAL": SHORT.track_interval, "WINDOW": SHORT.window, "BAND": SHORT.band, "STEP": SHORT.step,
              "TARGET": SHORT.target}


class BenchError(RuntimeError):
    pass


# COMPARATOR
def decide(level, sub, err, gamma=1.0):
    """Decision of an ideal comparator for an input of level codes, with the error array weighed by gamma: True
    keeps the trial bit."""
    return level >= sub + gamma * model.error_sum(err)


def bridge(at_mid, step=0.0056):
    """gamma against the trim code in use, at_mid at code 8, each code above it one step lower."""
    return lambda trim: at_mid * (1 - step) ** (trim - model.TRIM_MID)


def untrimmed(trim):
    return 1.0


# INPUT LEVELS
# Levels are in codes of the 3.2 Vpp full scale, one a conversion, and an ideal comparator converts each to its floor.
def sine(count, frequency, dbfs=-1.0, phase=0.0):
    amplitude = CODES / 2 * 10 ** (dbfs / 20)
    time = np.arange(count) / RATE
    return CODES / 2 + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def band_limited(count, bandwidth, seed, peak=511.0):
    """Seeded white noise with every component above bandwidth removed, scaled to the peak about mid scale."""
    noise = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(noise)
    spectrum[np.fft.rfftfreq(count, 1 / RATE) > bandwidth] = 0
    wave = np.fft.irfft(spectrum, count)
    return CODES / 2 + peak * wave / np.max(np.abs(wave))


def steps(levels, length):
    """Each level held for length conversions."""
    return np.repeat(np.asarray(levels, dtype=float), length)


# CHECKER
def bits(text):
    """The integer value of a bit string, or None when it holds X or Z."""
    text = str(text).strip()
    if not re.fullmatch(r"[01]+", text):
        return None
    return int(text, 2)


def signed(text, width=ESTIMATE_BITS):
    """The two's complement value of a bit string of width bits, or None when it holds X or Z."""
    value = bits(text)
    if value is None or len(str(text).strip()) != width:
        return None
    return value - (value >> (width - 1) << width)


class Checker:
    """Checks whinchat_ctrl's outputs, read at each falling edge of clk, against model.Search.

    The checker gives the comparator's decision for the trial that the outputs hold while comp_en is high, with
    the error array weighed by gamma(trim_code). Each conversion takes its level and the pins that the control
    took at the rising edge that started its track. The estimate of a calibration conversion is read in the last
    cycle of the next conversion, by when the control's serial arithmetic has finished.
    """

    def __init__(self, levels, gamma=untrimmed, calibration=model.Calibration()):
        self.levels = [float(level) for level in levels]
        self.gamma = gamma
        self.calibration = calibration
        self.taken = 0               # levels used, reset sequences included
        self.conversions = 0         # conversions that reached their last cycle
        self.calibrating = 0         # of them, conversions with calibrate high
        self.failures = 0
        self.unknown = 0
        self.moves = 0               # trim changes between conversions that both calibrate
        self.returns = 0             # of them, changes against the direction of the last
        self.holds = 0               # tracking decisions that held the trim
        self.notes = []
        self.history = []            # level and expected conversion of every hold
        self.pins = None
        self.restart()

    def restart(self):
        """The control was reset: its history is empty and the next conversion starts at the next track."""
        self.search = model.Search(self.calibration)
        self.cycle = None
        self.sample = 0
        self.expected = None
        self.level = None
        self.trials = []
        self.dvalids = 0
        self.since_reset = 0
        self.estimate_due = None     # estimate of the last calibration conversion, still to be read
        self.last_trim = None        # trim code and calibrate of the last conversion
        self.direction = 0

    def fail(self, text, count=1):
        self.failures += count
        if len(self.notes) < 20:
            self.notes.append(text)

    def read(self, outputs):
        values = {name: bits(outputs[name]) for name in OUTPUTS}
        unknown = [name for name, value in values.items() if value is None]
        if unknown:
            self.unknown += len(unknown)
            self.fail(f"X or Z on {', '.join(unknown)} in cycle {self.cycle}", len(unknown))
            return None
        return values

    def rising(self, outputs):
        """Outputs and pins after a rising edge: X and Z are looked for, and the pins that the edge took kept."""
        self.read(outputs)
        pins = {name: bits(outputs[name]) for name in PINS if name in outputs}
        self.pins = (bool(pins["calibrate"]), pins["trim"]) if len(pins) == len(PINS) else None

    def held_in_reset(self, outputs):
        """Outputs while rst_n is low must hold their reset values, all zero."""
        values = self.read(outputs)
        if values is not None and any(values.values()):
            self.fail(f"outputs in reset: {values}")

    def falling(self, outputs):
        """Outputs after a falling edge, held while clk is low; returns the decision to drive, or None."""
        values = self.read(outputs)
        if values is None:
            return None

        # CYCLE COUNT
        if values["sample"] and not self.sample:
            if self.cycle is not None and self.cycle != CYCLES - 1:
                self.fail(f"track started after cycle {self.cycle}")
            if self.expected is not None:
                self.finish()
            self.cycle = 0
            self.trials = []
            self.dvalids = 0
            self.hold()
        elif self.cycle is not None:
            self.cycle += 1
        self.sample = values["sample"]

        if self.cycle is None:
            if values["comp_en"] or values["dvalid"] or values["trim_code"]:
                self.fail(f"comp_en, dvalid or trim_code before the first track: {values}")
            return None

        # TRACK AND HOLD
        cycle = self.cycle
        if values["sample"] != (cycle <= TRACK_LAST):
            self.fail(f"sample is {values['sample']} in cycle {cycle}")
        dac = (values["sub"], values["err"])
        if cycle <= TRACK_LAST and (dac != (MID_CODE, 0) or values["comp_en"]):
            self.fail(f"DAC at {dac} or comp_en high in track cycle {cycle}")
        if self.expected is not None and values["trim_code"] != self.expected.trim:
            self.fail(f"trim_code {values['trim_code']} for {self.expected.trim} in cycle {cycle}")

        # FULL SEARCH WITHOUT A PRESET
        if (self.expected is not None and self.expected.preset is None and PRESET <= cycle <= ERROR_LAST
                and (dac != (MID_CODE, 0) or values["comp_en"])):
            self.fail(f"conversion without history has DAC at {dac}, comp_en {values['comp_en']} in cycle {cycle}")

        # RESULT
        if values["dvalid"]:
            self.dvalids += 1
            self.result(values)
        if cycle == CYCLES - 1 and self.expected is not None:
            self.check_estimate(outputs)
            self.finish()

        # DECISION
        if not values["comp_en"]:
            return None
        if self.level is None:
            self.fail(f"comp_en high in cycle {cycle} before the sample was held")
            return None
        self.trials.append(dac)
        return bool(decide(self.level, *dac, self.gamma(values["trim_code"])))

    def hold(self):
        if self.taken >= len(self.levels):
            raise BenchError(f"no input level left for conversion {self.taken + 1}")
        if self.pins is None:
            raise BenchError("the pins at the track start were not read")
        level = self.levels[self.taken]
        self.taken += 1
        self.level = level
        search = self.search
        calibrate, trim = self.pins
        self.expected = search.convert(lambda sub, err: decide(level, sub, err, self.gamma(search.trim_in_use)),
                                       calibrate, trim)
        self.history.append((level, self.expected))
        if self.since_reset < 2 and self.expected.preset is not None:
            self.fail(f"conversion {self.since_reset + 1} after reset was predicted")

        # TRIM MOVES AND HOLDS
        code = self.expected.trim
        if calibrate and self.last_trim is not None and self.last_trim[1] and code != self.last_trim[0]:
            direction = 1 if code > self.last_trim[0] else -1
            self.moves += 1
            self.returns += direction == -self.direction
            self.direction = direction
        self.last_trim = (code, calibrate)
        setting = self.calibration
        if (self.expected.calibration and search.calibrations > setting.acquire_calibrations
                and search.calibrations % setting.track_interval == 0 and search.stage == model.HOLD
                and search.pending is None):
            self.holds += 1

    def result(self, values):
        expected = self.expected
        if expected is None or self.cycle != RESULT:
            self.fail(f"dvalid in cycle {self.cycle}")
            return
        if values["dout"] != expected.code:
            self.fail(f"dout {values['dout']} for code {expected.code} at level {self.level:.2f}")
        if bool(values["fallback"]) != expected.fallback:
            self.fail(f"fallback {values['fallback']} for {int(expected.fallback)} at level {self.level:.2f}")
        if self.trials != expected.trials:
            self.fail(f"trials {self.trials} for {expected.trials} at level {self.level:.2f}")

    def check_estimate(self, outputs):
        """The estimate of the last calibration, read in the last cycle of the conversion after it."""
        if self.estimate_due is not None:
            estimate = signed(outputs["estimate"]) if "estimate" in outputs else None
            if estimate is None:
                self.unknown += 1
                self.fail(f"the estimate reads {outputs.get('estimate')!r}")
            elif estimate != self.estimate_due:
                self.fail(f"estimate {estimate} for {self.estimate_due} after the calibration")
            self.estimate_due = None
        if self.expected.calibration:
            self.estimate_due = self.expected.estimate

    def finish(self):
        if self.dvalids != 1:
            self.fail(f"{self.dvalids} dvalid pulses in one conversion", max(1, self.dvalids - 1))
        self.conversions += 1
        self.calibrating += self.search.calibrate
        self.since_reset += 1
        self.expected = None
        self.level = None

    def summary(self, case):
        counts = {name: getattr(self, name) for name in COUNTS}
        return {"case": case, **counts, "notes": self.notes}


# RESULTS
def read_summary(path, cases=CASES):
    """Totals over the cases of a summary file, one JSON object a line; every case must be there once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            name = entry["case"]
            counts = [entry[key] for key in COUNTS]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path} line {number} is garbled: {error}") from None
        if not all(isinstance(count, int) and count >= 0 for count in counts):
            raise BenchError(f"{path} line {number} holds a count that is not a whole number")
        if name in found:
            raise BenchError(f"{path} holds case {name} twice")
        found[name] = entry
    missing = [case for case in cases if case not in found]
    if missing:
        raise BenchError(f"{path} has no result for {', '.join(missing)}")
    return {key: sum(found[case][key] for case in cases) for key in COUNTS}, found


def read_figures(text, names):
    """The one 'name = whole number' line of each name in a log."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", text)
        if len(matches) != 1:
            raise BenchError(f"the log has {len(matches)} lines for {name}, not one")
        if not re.fullmatch(r"\d+", matches[0]):
            raise BenchError(f"{name} reads {matches[0]!r}")
        found[name] = int(matches[0])
    return found
