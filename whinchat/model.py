from dataclasses import dataclass, field

from whinchat import sizing

# CODE ARITHMETIC OF THE CONTROL
MID_CODE = 512
WINDOW_OFFSET = 20
PRESET_MAX = 984
MISS_DISTANCE = 300
ERROR_TRIAL = 0b100000
ERROR_SATURATED = (0b000000, 0b111111)


def error_sum(error_code):
    """E, the sum of the error weights 16, 8, 8, 4, 2 and 1 whose bits are kept."""
    return sum(weight for bit, weight in zip(range(5, -1, -1), sizing.ERROR_WEIGHTS) if error_code >> bit & 1)


def preset_of(previous, older):
    """S = clamp(2 D(n-1) - D(n-2) - 20, 0, 984)."""
    return min(max(2 * previous - older - WINDOW_OFFSET, 0), PRESET_MAX)


@dataclass
class Conversion:
    code: int
    fallback: bool
    preset: int | None          # S, or None while fewer than two valid codes exist
    miss: bool                  # the full search landed more than 300 codes from S
    trials: list = field(default_factory=list)  # (sub, err) of each decision, in order


class Search:
    """The predictive search of whinchat_ctrl, one conversion a call.

    decide(sub, err) returns the comparator's decision for the DAC held at those codes: True when the input
    lies above the trial, so the trial bit is kept.
    """

    def __init__(self):
        self.previous = 0
        self.older = 0
        self.valid_codes = 0

    def convert(self, decide):
        trials = []
        predict = self.valid_codes == 2
        preset = preset_of(self.previous, self.older)

        # ERROR SEARCH ON THE PRESET
        error_code = 0
        if predict:
            error_code = ERROR_TRIAL
            for bit in range(5, -1, -1):
                trials.append((preset, error_code))
                if not decide(preset, error_code):
                    error_code &= ~(1 << bit)
                if bit:
                    error_code |= 1 << (bit - 1)

        # FULL SEARCH
        full = not predict or error_code in ERROR_SATURATED
        if full:
            sub_code = MID_CODE
            for bit in range(9, -1, -1):
                trials.append((sub_code, 0))
                if not decide(sub_code, 0):
                    sub_code &= ~(1 << bit)
                if bit:
                    sub_code |= 1 << (bit - 1)
            code = sub_code
        else:
            code = preset + error_sum(error_code)

        # HISTORY
        miss = full and predict and abs(code - preset) > MISS_DISTANCE
        self.older, self.previous = self.previous, code
        if miss:
            self.valid_codes = 0
        elif not predict:
            self.valid_codes += 1
        return Conversion(code, full, preset if predict else None, miss, trials)
