import math
from dataclasses import dataclass, field

import numpy as np

from whinchat import measure, sizing
from whinchat.measure import MeasurementError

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


# PARAMETERS OF ONE CORNER AND MISMATCH SAMPLE
TRIM_BITS = 4
TRIM_MID = 8
MEASURED_TRIMS = (0, 1, 2, 4, 8)


@dataclass
class Transfer:
    """Held top-plate difference at mid code against the sampled differential input v, in volts.

    held = offset + gain u + square u^2 + cube u^3, with u = v + aperture slope, the input taken the
    aperture delay after the sampling edge.
    """
    offset_v: float
    gain: float
    square_per_v: float
    cube_per_v2: float
    aperture_s: float = 0.0

    def held(self, inputs, slopes=0.0):
        u = np.asarray(inputs, dtype=float) + self.aperture_s * np.asarray(slopes, dtype=float)
        return self.offset_v + u * (self.gain + u * (self.square_per_v + u * self.cube_per_v2))

    def input_of(self, held):
        """The input u that holds this value, by Newton's method from the linear guess."""
        u = (held - self.offset_v) / self.gain
        for _ in range(8):
            slope = self.gain + u * (2 * self.square_per_v + 3 * u * self.cube_per_v2)
            u -= (self.held(u) - held) / slope
        return u


def fit_transfer(inputs, held):
    """Least-squares cubic through the held values of several DC levels; no aperture, as DC has none."""
    x = measure._series(inputs, "inputs", 5)
    y = measure._series(held, "held values", 5)
    if x.size != y.size:
        raise MeasurementError(f"{x.size} inputs against {y.size} held values")
    if np.ptp(x) == 0:
        raise MeasurementError("the inputs span no range")
    cube, square, gain, offset = np.polyfit(x, y, 3)
    if not gain > 0:
        raise MeasurementError(f"the held values fall as the input rises (gain {gain:g})")
    return Transfer(float(offset), float(gain), float(square), float(cube))


def aperture_delay(transfer, input_at_edge, slope, held):
    """Delay from the sampling edge to the instant whose input was held, from one sample of a ramp.

    held = T(v(edge) + delay slope), so delay = (T^-1(held) - v(edge)) / slope.
    """
    if not (math.isfinite(slope) and abs(slope) > 0):
        raise MeasurementError(f"the ramp has no slope ({slope:g} V/s)")
    for name, value in (("input", input_at_edge), ("held value", held)):
        if not math.isfinite(value):
            raise MeasurementError(f"the ramp's {name} is not finite")
    return float((transfer.input_of(held) - input_at_edge) / slope)


def ktc_noise(impedance_ohm, frequency_hz, temperature_c):
    """Differential kT/C of the two held top plates from their impedance to a unit current into each.

    With a current of 1 A into topp and 1 A out of topn, |v(topp) - v(topn)| = 1 / (w Cp) + 1 / (w Cn),
    and the sampled variance is k T (1 / Cp + 1 / Cn) = k T w |v(topp) - v(topn)|.
    """
    kelvin = temperature_c + 273.15
    for name, value in (("impedance", impedance_ohm), ("frequency", frequency_hz), ("temperature", kelvin)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} must be positive, got {value:g}")
    return math.sqrt(sizing.BOLTZMANN * kelvin * 2 * math.pi * frequency_hz * impedance_ohm)


def gamma_of_trim(measured, code):
    """gamma at any trim code from its measured codes 0, 1, 2, 4 and 8.

    1/gamma is linear in the capacitance on the bridge node, and each trim bit adds its own capacitance,
    on less off, so 1/gamma(code) = 1/gamma(0) + sum over set bits b of (1/gamma(2^b) - 1/gamma(0)).
    A measured code is returned as it was measured.
    """
    if not 0 <= code < 2 ** TRIM_BITS:
        raise MeasurementError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    if code in measured:
        return float(measured[code])
    missing = [trim for trim in MEASURED_TRIMS if trim not in measured]
    if missing:
        raise MeasurementError(f"gamma at trim codes {missing} is needed for code {code}")
    inverse = 1 / measured[0]
    for bit in range(TRIM_BITS):
        if code >> bit & 1:
            inverse += 1 / measured[1 << bit] - 1 / measured[0]
    return float(1 / inverse)


def every_trim(measured):
    """gamma at each trim code of 0 to 15; a measured gamma that is not a positive number fails."""
    for code, value in measured.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"gamma at trim code {code} reads {value}")
    return [gamma_of_trim(measured, code) for code in range(2 ** TRIM_BITS)]


def trim_steps(measured):
    """Fall of gamma from each trim code to the next, (gamma(c) - gamma(c + 1)) / gamma(c), for c of 0 to 14."""
    gamma = every_trim(measured)
    return [(gamma[code] - gamma[code + 1]) / gamma[code] for code in range(2 ** TRIM_BITS - 1)]


def trim_reach(measured):
    """How far codes 0 and 15 move gamma from code 8: gamma(0) / gamma(8) - 1 and 1 - gamma(15) / gamma(8)."""
    gamma = every_trim(measured)
    return gamma[0] / gamma[8] - 1, 1 - gamma[-1] / gamma[8]


def trim_choice(measured):
    """The trim code whose gamma lies nearest 1; the lower code on a tie."""
    return min(range(2 ** TRIM_BITS), key=lambda code: (abs(gamma_of_trim(measured, code) - 1), code))


@dataclass
class Parameters:
    transfer: Transfer
    attenuation: float                  # a, the subtraction array's share of the top plate
    subtraction_weights: tuple          # bit 9 first, in LSB of the top plate
    error_weights: tuple                # bit 5 first, in LSB, at trim code 8
    gamma: dict                         # measured trim code to gamma
    ktc_noise_v: float                  # differential rms at the sample
    comparator_offset_v: float          # differential input at which the decision turns
    comparator_noise_estimate_v: float  # differential rms, an estimate from .noise

    @property
    def lsb_v(self):
        return self.attenuation * sizing.FULL_SCALE / sizing.CODES

    def gamma_at(self, code):
        return gamma_of_trim(self.gamma, code)


# DECISIONS AND CONVERSIONS
SUBTRACTION_BITS = 10
ERROR_BITS = 6
DECISIONS_MOST = ERROR_BITS + SUBTRACTION_BITS
NOISE_SEED = 20260


def noise_seed(sample_seed=None):
    """The model's noise seed, folded with the mismatch sample's seed so that each sample draws its own."""
    if sample_seed is None:
        return NOISE_SEED
    return int(np.random.SeedSequence([NOISE_SEED, int(sample_seed)]).generate_state(1)[0])


class Model:
    """The converter as the comparator sees it, for one corner, mismatch sample and trim code.

    For the DAC held at (sub, err) the comparator sees

        d = T(v) + n_ktc - M(sub, err) - offset + n_comparator
        M(sub, err) = lsb (sum_b (sub_b - mid_b) w_b + gamma(trim) / gamma(8) sum_e err_e w_e)

    where T is the switch's transfer, mid code is sub = 512 and err = 0, at which the DAC rests in track,
    and the weights w are those of the bit-weight run at trim code 8. Raising a bit moves topp down and
    topn up, so M grows with the code, and the decision is 1 (the bit is kept) when d > 0. n_ktc is drawn
    once a sample and n_comparator once a decision; with seed None both are zero.
    """

    def __init__(self, parameters, trim=TRIM_MID, seed=None):
        self.parameters = parameters
        self.trim = trim
        self.noisy = seed is not None
        self.random = np.random.default_rng(seed) if self.noisy else None
        lsb = parameters.lsb_v
        subtraction = np.asarray(parameters.subtraction_weights, dtype=float)
        error = np.asarray(parameters.error_weights, dtype=float)
        if subtraction.size != SUBTRACTION_BITS or error.size != ERROR_BITS:
            raise MeasurementError(f"{subtraction.size} subtraction and {error.size} error weights, "
                                   f"not {SUBTRACTION_BITS} and {ERROR_BITS}")
        scale = parameters.gamma_at(trim) / parameters.gamma_at(TRIM_MID)
        self.subtraction_move = lsb * (_bits(SUBTRACTION_BITS) - _bits(SUBTRACTION_BITS)[MID_CODE]) @ subtraction
        self.error_move = lsb * scale * _bits(ERROR_BITS) @ error

    def move_v(self, sub, err):
        return self.subtraction_move[sub] + self.error_move[err]

    def decides(self, held, sub, err, noise=0.0):
        return held - self.move_v(sub, err) - self.parameters.comparator_offset_v + noise > 0

    def convert(self, inputs, slopes=None):
        """Run the predictive search over a record of sampled inputs (V) and their slopes (V/s)."""
        inputs = measure._series(inputs, "inputs", 1)
        slopes = np.zeros(inputs.size) if slopes is None else measure._series(slopes, "slopes", 1)
        if slopes.size != inputs.size:
            raise MeasurementError(f"{inputs.size} inputs against {slopes.size} slopes")
        held = self.parameters.transfer.held(inputs, slopes)
        comparator = np.zeros((inputs.size, DECISIONS_MOST))
        if self.noisy:
            held = held + self.random.normal(0.0, self.parameters.ktc_noise_v, inputs.size)
            comparator = self.random.normal(0.0, self.parameters.comparator_noise_estimate_v, comparator.shape)

        search = Search()
        conversions = []
        for value, draws in zip(held, comparator):
            noise = iter(draws)
            conversions.append(search.convert(lambda sub, err: self.decides(value, sub, err, next(noise))))
        return conversions


def _bits(width):
    """Row c holds the bits of code c, top bit first."""
    codes = np.arange(2 ** width)
    return (codes[:, None] >> np.arange(width - 1, -1, -1)) & 1
