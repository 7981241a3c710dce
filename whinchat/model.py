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
TRIM_MID = 8
TRIM_HIGHEST = 15

# CALIBRATION ARITHMETIC OF THE CONTROL
# The estimate g is held as its distance from the target, 1 + target, in FRACTION_BITS fractional bits, so that
# it resets to zero. The control keeps ESTIMATE_BITS of it in two's complement, so it lies within +-1/8 of the
# target and wraps beyond.
FRACTION_BITS = 24
ONE = 1 << FRACTION_BITS
ESTIMATE_BITS = 22
RESIDUAL_DROP = 10  # the residual takes g in steps of 2^-14, which keeps the control's product register short
RESIDUAL_LIMIT = 4 * ONE  # |y - g E| in LSB, beyond which a calibration is an outlier
ERROR_USABLE = (1, 38)
LFSR_SEED = 0xACE1
LFSR_STEPS = 5  # shifts a calibration conversion, for five fresh bits of dither
DITHER_SPAN = 12
SPAN_ACTIVE = 2  # full-search codes of a window that mark the input as moving


def error_sum(error_code):
    """E, the sum of the error weights 16, 8, 8, 4, 2 and 1 whose bits are kept."""
    return sum(weight for bit, weight in zip(range(5, -1, -1), sizing.ERROR_WEIGHTS) if error_code >> bit & 1)


def preset_of(previous, older):
    """S = clamp(2 D(n-1) - D(n-2) - 20, 0, 984)."""
    return min(max(2 * previous - older - WINDOW_OFFSET, 0), PRESET_MAX)


def clamp_preset(value):
    return min(max(value, 0), PRESET_MAX)


def lfsr_next(state, steps=LFSR_STEPS):
    """The 16-bit Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1, shifted right steps times."""
    for _ in range(steps):
        feedback = (state ^ state >> 2 ^ state >> 3 ^ state >> 5) & 1
        state = state >> 1 | feedback << 15
    return state


def wrap_estimate(value):
    """g - 1 - target as the control's ESTIMATE_BITS-bit register holds it."""
    half = 1 << (ESTIMATE_BITS - 1)
    return (value + half) % (2 * half) - half


def dither_of(state):
    """u in -12 to +12 from the low five bits r of the LFSR: r - 12, and r - 28 for the seven r above 24.

    The seven fold onto -3 to +3, so u stays symmetric about zero.
    """
    bits = state & 0b11111
    return bits - DITHER_SPAN if bits <= 2 * DITHER_SPAN else bits - 28


@dataclass(frozen=True)
class Calibration:
    """The calibration's constants. The defaults are the product's; the logic bench runs a short setting.

    Calibration n (counted from 1 after reset or after calibrate rises) updates g with a step of 2^-shift,
    shift being acquire_shift for n up to acquire_calibrations and track_shift after, and decides on the
    trim when n is a multiple of the stage's interval. acquire_calibrations, the intervals and the window are
    powers of two from 2, none above acquire_calibrations, so one counter that wraps serves them all. The period is at
    least 3, because the control finishes a calibration's arithmetic in the conversion after it, and the tracking
    shift lies 0, 2 or 4 above the acquisition shift, which the control reaches with extra zero digits.
    """
    period: int = 16                  # predicted conversions from one calibration conversion to the next
    acquire_shift: int = 16
    track_shift: int = 20
    acquire_calibrations: int = 8192
    acquire_interval: int = 512
    track_interval: int = 2048
    window: int = 64                  # calibrations a block of the activity check
    band: int = round(0.006 * ONE)    # distance of g from its target that starts a move, the largest trim step
    step: int = round(0.0056 * ONE)   # nominal gamma step of one trim code, which g follows on a move
    # The LMS weighs each error element by how often its E occurs, so g settles 0.09 to 0.29% below the gamma
    # bench's ratio, most at 1 kHz and at ff (model bench on the extraction). The trim aims g at 1 - 0.19%, so
    # that the ratio itself comes nearest 1.
    target: int = -31 << RESIDUAL_DROP

    def __post_init__(self):
        counts = (self.acquire_calibrations, self.acquire_interval, self.track_interval, self.window)
        if any(count < 2 or count & (count - 1) or count > self.acquire_calibrations for count in counts):
            raise ValueError(f"calibration counts {counts} must be powers of two from 2 up to acquire_calibrations")
        if self.period < 3:
            raise ValueError(f"calibration period {self.period} is below 3")
        if self.acquire_shift < RESIDUAL_DROP or self.track_shift - self.acquire_shift not in (0, 2, 4):
            raise ValueError(f"shifts {self.acquire_shift} and {self.track_shift}: the acquisition shift must be at "
                             f"least {RESIDUAL_DROP} and the tracking shift 0, 2 or 4 above it")
        if not (0 < self.step < 1 << (ESTIMATE_BITS - 1) and 0 < self.band < 1 << (ESTIMATE_BITS - 1)):
            raise ValueError(f"step {self.step} and band {self.band} must be positive and within the estimate's range")
        if self.target % (1 << RESIDUAL_DROP) or abs(self.target) >= 1 << (ESTIMATE_BITS - 2):
            raise ValueError(f"target {self.target} must be a multiple of 2^{RESIDUAL_DROP} within the estimate's range")

    def gain(self, estimate):
        """g from the estimate register."""
        return 1 + (estimate + self.target) / ONE


# STAGES OF THE TRIM DECISION
ACQUIRE, SEEK, TRY, HOLD = "acquire", "seek", "try", "hold"


@dataclass
class Conversion:
    code: int
    fallback: bool
    preset: int | None          # S, or None while fewer than two valid codes exist
    miss: bool                  # the full search landed more than 300 codes from S
    trials: list = field(default_factory=list)  # (sub, err) of each decision, in order
    trim: int = TRIM_MID        # trim code in use
    calibration: bool = False   # a calibration conversion: dithered preset, then the full search
    error_code: int = 0         # error bits kept by the error search
    updated: bool = False       # the calibration stepped the estimate
    estimate: int = 0           # g - 1 - target after this conversion, in units of 2^-FRACTION_BITS


class Search:
    """The predictive search and the calibration of whinchat_ctrl, one conversion a call.

    decide(sub, err) returns the comparator's decision for the DAC held at those codes: True when the input
    lies above the trial, so the trial bit is kept. calibrate and trim are the pins, taken at the start of
    track; trim_in_use is the code that the core sees in this conversion.
    """

    def __init__(self, calibration=Calibration()):
        self.calibration = calibration
        self.previous = 0
        self.older = 0
        self.valid_codes = 0
        self.predicted = 0      # predicted conversions since the history became valid, modulo the period
        self.lfsr = LFSR_SEED
        self.calibrate = False
        self.trim_in_use = 0
        self.restart(0)

    def restart(self, trim):
        """Calibration from the start: g at its target, the trim at the pins, every count and the activity window."""
        self.estimate = 0
        self.trim_decided = trim
        self.pending = None     # trim decided, and the track starts still to pass before it is applied
        self.calibrations = 0
        self.stage = ACQUIRE
        self.saved = 0          # |g - 1| before the neighbouring code was tried
        self.direction = 0
        self.block_count = 0
        self.block_low = 0
        self.block_high = 0
        self.active_before = False

    def track_start(self, calibrate, trim):
        """The pins are taken, and a decided trim applied, at the rising edge that starts track."""
        if not calibrate:
            self.trim_in_use = trim
            self.pending = None
        elif not self.calibrate:
            self.restart(trim)
            self.trim_in_use = trim
        elif self.pending is not None:
            code, waits = self.pending
            self.pending = (code, waits - 1) if waits > 1 else None
            if waits == 1:
                self.trim_in_use = code
        self.calibrate = calibrate

    def convert(self, decide, calibrate=False, trim=TRIM_MID):
        self.track_start(calibrate, trim)
        trials = []
        predict = self.valid_codes == 2
        calibration = predict and self.calibrate and self.predicted == 0
        if predict:
            self.predicted = (self.predicted + 1) % self.calibration.period

        # PRESET, DITHERED IN A CALIBRATION CONVERSION
        extrapolation = 2 * self.previous - self.older - WINDOW_OFFSET
        if calibration:
            self.lfsr = lfsr_next(self.lfsr)
            extrapolation += dither_of(self.lfsr)
        preset = clamp_preset(extrapolation)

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
        full = not predict or calibration or error_code in ERROR_SATURATED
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
            self.predicted = 0
        elif not predict:
            self.valid_codes += 1

        conversion = Conversion(code, full, preset if predict else None, miss, trials, self.trim_in_use, calibration,
                                error_code)
        if calibration:
            conversion.updated = self.learn(error_sum(error_code), code - preset, code, miss)
        conversion.estimate = self.estimate
        return conversion

    def learn(self, error, residue, code, miss):
        """One calibration: the activity window, the LMS step on y = D_f - S against E, and the trim decision.

        g <- g + 2^-K (y - g E) E, with g = 1 + (target + estimate) / 2^FRACTION_BITS and the product floored.
        The residual y - g E takes g floored to a multiple of 2^(RESIDUAL_DROP - FRACTION_BITS).
        """
        setting = self.calibration
        self.calibrations += 1
        acquiring = self.calibrations <= setting.acquire_calibrations

        # ACTIVITY
        if self.block_count == 0:
            self.block_low = self.block_high = code
        else:
            self.block_low = min(self.block_low, code)
            self.block_high = max(self.block_high, code)
        moving = self.block_high - self.block_low >= SPAN_ACTIVE
        active = self.active_before or moving
        self.block_count = (self.block_count + 1) % setting.window
        if self.block_count == 0:
            self.active_before = moving

        # LMS STEP
        residual = residue * ONE - (ONE + setting.target + (self.estimate >> RESIDUAL_DROP << RESIDUAL_DROP)) * error
        updated = (ERROR_USABLE[0] <= error <= ERROR_USABLE[1] and not miss and abs(residual) <= RESIDUAL_LIMIT
                   and active)
        if updated:
            shift = setting.acquire_shift if acquiring else setting.track_shift
            self.estimate = wrap_estimate(self.estimate + ((residual * error) >> shift))

        # TRIM DECISION
        interval = setting.acquire_interval if acquiring else setting.track_interval
        if self.calibrations % interval == 0:
            self.decide_trim(acquiring)
        return updated

    def decide_trim(self, acquiring):
        """Acquisition moves g towards its target while their distance exceeds the band. Tracking does too, then
        within the band tries the neighbouring code once, keeps the better of the two and holds until the band is
        left. The estimate register holds that distance with its sign."""
        distance = abs(self.estimate)
        towards = 1 if self.estimate > 0 else -1  # a higher code lowers gamma
        outside = distance > self.calibration.band
        if acquiring:
            if outside:
                self.move(towards)
            return
        if self.stage == ACQUIRE:
            self.stage = SEEK
        if self.stage == TRY:
            if distance >= self.saved:
                self.move(-self.direction)
            self.stage = HOLD
        elif outside:
            self.move(towards)
            self.stage = SEEK
        elif self.stage == SEEK:
            if self.estimate != 0 and self.can_move(towards):
                self.saved = distance
                self.direction = towards
                self.move(towards)
                self.stage = TRY
            else:
                self.stage = HOLD

    def can_move(self, direction):
        return 0 <= self.trim_decided + direction <= TRIM_HIGHEST

    def move(self, direction):
        """One trim code, applied at the second track start from now, with g moved by the nominal step."""
        if not self.can_move(direction):
            return
        self.trim_decided += direction
        self.estimate = wrap_estimate(self.estimate - direction * self.calibration.step)
        self.pending = (self.trim_decided, 2)


# PARAMETERS OF ONE CORNER AND MISMATCH SAMPLE
TRIM_BITS = 4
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
    """The converter as the comparator sees it, for one corner, mismatch sample and trim pins.

    For the DAC held at (sub, err) the comparator sees

        d = T(v) + n_ktc - M(sub, err) - offset + n_comparator
        M(sub, err) = lsb (sum_b (sub_b - mid_b) w_b + gamma(trim) / gamma(8) sum_e err_e w_e)

    where T is the switch's transfer, mid code is sub = 512 and err = 0, at which the DAC rests in track,
    and the weights w are those of the bit-weight run at trim code 8. trim is the code in use in each
    conversion, the pins' or, with calibrate high, the control's own. Raising a bit moves topp down and
    topn up, so M grows with the code, and the decision is 1 (the bit is kept) when d > 0. n_ktc is drawn
    once a sample and n_comparator once a decision; with seed None both are zero.
    """

    def __init__(self, parameters, trim=TRIM_MID, seed=None, calibration=Calibration()):
        self.parameters = parameters
        self.trim = trim
        self.calibration = calibration
        self.noisy = seed is not None
        self.random = np.random.default_rng(seed) if self.noisy else None
        lsb = parameters.lsb_v
        subtraction = np.asarray(parameters.subtraction_weights, dtype=float)
        error = np.asarray(parameters.error_weights, dtype=float)
        if subtraction.size != SUBTRACTION_BITS or error.size != ERROR_BITS:
            raise MeasurementError(f"{subtraction.size} subtraction and {error.size} error weights, "
                                   f"not {SUBTRACTION_BITS} and {ERROR_BITS}")
        self.subtraction_move = lsb * (_bits(SUBTRACTION_BITS) - _bits(SUBTRACTION_BITS)[MID_CODE]) @ subtraction
        self.error_unscaled = lsb * _bits(ERROR_BITS) @ error
        self.error_moves = {}
        self.error_move = self.error_move_at(trim)

    def error_move_at(self, trim):
        """Error-array move of every error code at this trim code, gamma scaled from the bit-weight run's code 8."""
        if trim not in self.error_moves:
            scale = self.parameters.gamma_at(trim) / self.parameters.gamma_at(TRIM_MID)
            self.error_moves[trim] = (self.error_unscaled * scale).tolist()
        return self.error_moves[trim]

    def move_v(self, sub, err, trim=None):
        moves = self.error_move if trim is None else self.error_move_at(trim)
        return self.subtraction_move[sub] + moves[err]

    def decides(self, held, sub, err, noise=0.0, trim=None):
        return held - self.move_v(sub, err, trim) - self.parameters.comparator_offset_v + noise > 0

    def convert(self, inputs, slopes=None, calibrate=False, search=None):
        """Run the predictive search over a record of sampled inputs (V) and their slopes (V/s).

        A search passed in goes on from its state, so that one part can be run through several records.
        """
        inputs = measure._series(inputs, "inputs", 1)
        slopes = np.zeros(inputs.size) if slopes is None else measure._series(slopes, "slopes", 1)
        if slopes.size != inputs.size:
            raise MeasurementError(f"{inputs.size} inputs against {slopes.size} slopes")
        held = self.parameters.transfer.held(inputs, slopes) - self.parameters.comparator_offset_v
        comparator = np.zeros((inputs.size, DECISIONS_MOST))
        if self.noisy:
            held = held + self.random.normal(0.0, self.parameters.ktc_noise_v, inputs.size)
            comparator = self.random.normal(0.0, self.parameters.comparator_noise_estimate_v, comparator.shape)

        search = Search(self.calibration) if search is None else search
        subtraction = self.subtraction_move.tolist()
        conversions = []
        for value, draws in zip(held.tolist(), comparator.tolist()):
            noise = iter(draws)
            moves = []

            def decide(sub, err):
                if not moves:
                    moves.append(self.error_move_at(search.trim_in_use))
                return value - subtraction[sub] - moves[0][err] + next(noise) > 0

            conversions.append(search.convert(decide, calibrate, self.trim))
        return conversions


def _bits(width):
    """Row c holds the bits of code c, top bit first."""
    codes = np.arange(2 ** width)
    return (codes[:, None] >> np.arange(width - 1, -1, -1)) & 1
