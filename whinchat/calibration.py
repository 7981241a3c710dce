from dataclasses import dataclass, field

import numpy as np

from whinchat import measure, model, sizing, spectrum
from whinchat.measure import MeasurementError

# RUNS FROM RESET
RATE = 2e6
SETTLE_LIMIT = 400_000          # conversions from reset to a settled trim that the budget allows
SETTLE_PHASE = 0.3              # rad, as the record
TONE_SPAN = 1 << 19             # each settle tone has a prime number of cycles over this many samples
TONE_CYCLES = {1e3: 263, 60e3: 15727, 95e3: 24907}  # 1.003, 59.99 and 95.01 kHz
AMPLITUDE = sizing.FULL_SCALE / 2 * 10 ** (-1 / 20)
TRIM_PINS = (0, model.TRIM_HIGHEST)
CHUNK = 4096
STATIC_AFTER = 64               # conversions beyond two tracking intervals, so that a decided move lands


def margin(setting=model.Calibration()):
    """Conversions that the stage must hold, with one trim code, before the trim counts as settled."""
    return 2 * setting.track_interval * setting.period


def static_conversions(setting=model.Calibration()):
    """Conversions of the static input: two tracking decisions, then the track starts that apply a move."""
    return margin(setting) + STATIC_AFTER


def tone(frequency, first, count, amplitude=AMPLITUDE, phase=SETTLE_PHASE):
    """Sampled inputs first to first + count - 1 of a sine and their slopes."""
    angle = 2 * np.pi * frequency * np.arange(first, first + count) / RATE + phase
    return amplitude * np.sin(angle), 2 * np.pi * frequency * amplitude * np.cos(angle)


def settle_frequency(nominal):
    return TONE_CYCLES[nominal] / TONE_SPAN * RATE


# MEASUREMENTS
def _codes(values, name, highest):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"the {name} do not read as numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"the {name} need one row of one or more values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)) or array.min() < 0 or array.max() > highest:
        raise MeasurementError(f"the {name} are not whole numbers from 0 to {highest}")
    return array.astype(int)


def settling(trims, holding, least):
    """Conversions from reset to the settled trim, and conversions run when that was known; None if not yet.

    With t_i the trim code in use in conversion i (from 0) and h_i true when the stage is hold after it,
    the trim is settled at the first conversion e that ends a stretch of least conversions with h true and
    one code in use:

        e = min { i : h_j for i - least < j <= i, and t_j = t_i for i - least < j <= i }

    and the settle count is the first conversion of the run of t_e that contains e, so that the conversions
    before it are those from reset to the last trim change:

        settle = min { k <= e : t_j = t_e for k <= j <= e },   decided = e + 1
    """
    codes = _codes(trims, "trim codes", model.TRIM_HIGHEST)
    hold = np.asarray(holding)
    if hold.shape != codes.shape or hold.dtype != bool:
        raise MeasurementError(f"{codes.size} trim codes against hold flags of shape {hold.shape} and type {hold.dtype}")
    if not (isinstance(least, (int, np.integer)) and least > 0):
        raise MeasurementError(f"the hold stretch must be a positive number of conversions, got {least!r}")

    index = np.arange(codes.size)
    change = np.concatenate(([True], codes[1:] != codes[:-1]))
    run_start = np.maximum.accumulate(np.where(change, index, 0))
    after_break = np.maximum.accumulate(np.where(hold, 0, index + 1))
    length = np.where(hold, index - np.maximum(run_start, after_break) + 1, 0)
    reached = np.nonzero(length >= least)[0]
    if reached.size == 0:
        return None
    end = int(reached[0])
    return int(run_start[end]), end + 1


def gamma_ls(error_codes, element_weights, scale=1.0):
    """Least-squares ratio of the error elements' weights to their nominal weights over the E that occur.

    With c_ib the kept bits of error code i, w_b the elements' weights in LSB (bit 5 first), n_b the
    nominal weights 16, 8, 8, 4, 2 and 1, and s the scale from the weights' trim code to the one in use:

        A_i = s sum_b c_ib w_b,   E_i = sum_b c_ib n_b,   gamma_ls = sum_i A_i E_i / sum_i E_i^2
    """
    codes = _codes(error_codes, "error codes", 2 ** model.ERROR_BITS - 1)
    weights = measure._series(element_weights, "element weights", model.ERROR_BITS)
    if weights.size != model.ERROR_BITS:
        raise MeasurementError(f"{weights.size} element weights, not {model.ERROR_BITS}")
    if not (np.isfinite(scale) and scale > 0):
        raise MeasurementError(f"the scale must be positive, got {scale!r}")
    bits = (codes[:, None] >> np.arange(model.ERROR_BITS - 1, -1, -1)) & 1
    actual = scale * bits @ weights
    nominal = bits @ np.asarray(sizing.ERROR_WEIGHTS, dtype=float)
    energy = float(nominal @ nominal)
    if energy == 0:
        raise MeasurementError("no error code keeps a bit, so the ratio is undefined")
    return float(actual @ nominal / energy)


def estimate_statistics(estimates, setting=model.Calibration()):
    """Mean and standard deviation of g over a stretch of conversions, from the estimate register e.

        g_i = 1 + (target + e_i) / 2^24,   mean = sum_i g_i / n,   spread = sqrt(sum_i (g_i - mean)^2 / n)
    """
    try:
        values = measure._series(estimates, "estimates", 1)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the estimates do not read as numbers: {error}") from None
    gains = setting.gain(values)
    return float(np.mean(gains)), float(np.std(gains))


def trim_moves(trims, before):
    """Trim changes over a stretch whose conversion before it used code before.

        moves = sum_i [t_i != t_(i-1)],   t_(-1) = before
    """
    codes = _codes(trims, "trim codes", model.TRIM_HIGHEST)
    start = _codes([before], "trim code before the stretch", model.TRIM_HIGHEST)
    return int(np.count_nonzero(np.diff(np.concatenate((start, codes)))))


WORST = {"settle_conversions": max, "gamma_error_pct": max, "estimate_error_pct": max, "estimate_spread_pct": max,
         "static_trim_moves": max, "sndr_db": min, "sfdr_db": min}


def worst(runs):
    """The worst of each figure over the runs: the largest settle count, errors and moves, the lowest SNDR and SFDR.

        worst_f = max_r f_r for a figure bounded above,  min_r f_r for one bounded below
    """
    if not runs:
        raise MeasurementError("no calibration run to judge")
    result = {}
    for name, pick in WORST.items():
        values = [run.get(name) for run in runs]
        if any(value is None or not np.isfinite(value) for value in values):
            raise MeasurementError(f"a run has no finite {name}")
        result[name] = pick(values)
    return result


# THE CALIBRATION OF ONE PART
class RecordedSearch(model.Search):
    """The control's search, keeping the stage after each conversion."""

    def __init__(self, calibration=model.Calibration()):
        super().__init__(calibration)
        self.stages = []

    def convert(self, decide, calibrate=False, trim=model.TRIM_MID):
        conversion = super().convert(decide, calibrate, trim)
        self.stages.append(self.stage)
        return conversion


@dataclass
class Trace:
    """Per conversion from reset: the trim in use, hold after it, g - 1 in units of 2^-24, and updated error codes."""
    trims: list = field(default_factory=list)
    holding: list = field(default_factory=list)
    estimates: list = field(default_factory=list)
    updated: list = field(default_factory=list)
    error_codes: list = field(default_factory=list)

    def add(self, conversions, stages):
        self.trims += [conversion.trim for conversion in conversions]
        self.holding += [stage == model.HOLD for stage in stages]
        self.estimates += [conversion.estimate for conversion in conversions]
        self.updated += [conversion.updated for conversion in conversions]
        self.error_codes += [conversion.error_code for conversion in conversions]


def settle(converter, frequency, limit=SETTLE_LIMIT):
    """Run a settle tone with calibrate high from reset until the trim is settled or limit + margin have run.

    Returns the search, its trace and settling()'s answer, None when the trim did not settle.
    """
    least = margin(converter.calibration)
    search = RecordedSearch(converter.calibration)
    trace = Trace()
    trims, holding = np.zeros(0, dtype=int), np.zeros(0, dtype=bool)
    found = None
    while found is None and trims.size < limit + least:
        start = trims.size
        conversions = converter.convert(*tone(frequency, start, CHUNK), calibrate=True, search=search)
        trace.add(conversions, search.stages[start:])
        trims = np.concatenate((trims, trace.trims[start:]))
        holding = np.concatenate((holding, trace.holding[start:]))

        # Every stretch that ended before this chunk was already too short, so only the last chunk and the
        # stretch before it are searched. A settled code reaching back to that window's start is traced further.
        low = max(0, start - least)
        found = settling(trims[low:], holding[low:], least)
        if found is not None:
            first = low + found[0]
            if found[0] == 0:
                changes = np.nonzero(trims[1:first + 1] != trims[:first])[0]
                first = int(changes[-1]) + 1 if changes.size else 0
            found = first, low + found[1]
    return search, trace, found


def run(parameters, seed, trim_pins, nominal_frequency, record, setting=model.Calibration(), limit=SETTLE_LIMIT):
    """One part from reset with calibrate high: a settle tone, a static input, then a record (inputs, slopes).

    The static input stands at the record's first input, so that the record starts without a step.

    A part that does not settle is judged where its settle tone stopped, and its settle count is the length of
    that tone plus one, beyond the budget.
    """
    converter = model.Model(parameters, trim_pins, seed, setting)
    search, trace, found = settle(converter, settle_frequency(nominal_frequency), limit)
    if found is None:
        end = len(trace.trims)
        first = max((index for index in range(1, end) if trace.trims[index] != trace.trims[index - 1]), default=0)
        figures = {"settle_conversions": end + 1}
    else:
        first, end = found
        figures = {"settle_conversions": first}

    # ESTIMATE OVER THE LAST TRACKING INTERVAL OF THE SETTLED STRETCH
    # Its mean is judged against gamma_ls and its spread on its own, as the calibration budget splits them.
    code = trace.trims[end - 1]
    error_codes = [error for error, updated in zip(trace.error_codes[first:end], trace.updated[first:end]) if updated]
    if found is None and not error_codes:
        # A part stopped just after a move has no update at its last code, so the whole run's E stand in.
        error_codes = [error for error, updated in zip(trace.error_codes, trace.updated) if updated]
    ratio = gamma_ls(error_codes, parameters.error_weights,
                     parameters.gamma_at(code) / parameters.gamma_at(model.TRIM_MID))
    interval = setting.track_interval * setting.period
    mean, spread = estimate_statistics(trace.estimates[max(first, end - interval):end], converter.calibration)
    figures.update(settled_code=code, gamma_error_pct=abs(parameters.gamma_at(code) - 1) * 100,
                   estimate_error_pct=abs(mean - ratio) / ratio * 100, estimate_spread_pct=spread / ratio * 100,
                   estimate=mean, gamma_ls=ratio)

    # STATIC INPUT, THEN THE RECORD
    before = trace.trims[-1]
    static = converter.convert(np.full(static_conversions(setting), record[0][0]), calibrate=True, search=search)
    figures["static_trim_moves"] = trim_moves([conversion.trim for conversion in static], before)
    codes = [conversion.code for conversion in converter.convert(*record, calibrate=True, search=search)]
    figures.update({name: value for name, value in spectrum.figures(codes).items() if name != "tone_bin"})
    return figures, trace
