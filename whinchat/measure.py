import numpy as np


class MeasurementError(ValueError):
    pass


def _series(values, name, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name} needs {least} or more values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def endpoint_nonlinearity(inputs, outputs):
    """Largest distance of outputs from the straight line through the first and last points, in output units."""
    x = _series(inputs, "inputs", 3)
    y = _series(outputs, "outputs", 3)
    if x.size != y.size:
        raise MeasurementError(f"{x.size} inputs against {y.size} outputs")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[-1] == x[0]:
        raise MeasurementError("the inputs span no range")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def code_error(inputs, codes):
    """Largest distance of the codes from their least-squares line against the inputs: offset and gain removed."""
    x = _series(inputs, "inputs", 3)
    y = _series(codes, "codes", 3)
    if x.size != y.size:
        raise MeasurementError(f"{x.size} inputs against {y.size} codes")
    if np.ptp(x) == 0:
        raise MeasurementError("the inputs span no range")
    gain, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (gain * x + offset))))


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], the ends interpolated. Current flows into the pin."""
    t = _series(time, "time")
    v = _series(voltage, "voltage")
    i = _series(current, "current")
    if not t.size == v.size == i.size:
        raise MeasurementError("time, voltage and current differ in length")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    power = v * i
    energy = np.concatenate(([0.0], np.cumsum(np.diff(t) * (power[1:] + power[:-1]) / 2)))
    return float((_energy_at(t, power, energy, stop) - _energy_at(t, power, energy, start)) / (stop - start))


def _energy_at(t, power, energy, x):
    """Energy from t[0] to x, with the power linear within each step."""
    k = min(max(int(np.searchsorted(t, x, side="right")) - 1, 0), t.size - 2)
    width = t[k + 1] - t[k]
    if width == 0:
        return energy[k]
    at_x = power[k] + (power[k + 1] - power[k]) * (x - t[k]) / width
    return energy[k] + (x - t[k]) * (power[k] + at_x) / 2


def gamma_from_steps(before, after_subtraction, after_error, subtraction_weight, error_weight):
    """Bridge ratio: the top-plate step per unit weight of the error array over that of the subtraction array."""
    for name, value in (("subtraction_weight", subtraction_weight), ("error_weight", error_weight)):
        if not value > 0:
            raise MeasurementError(f"{name} must be positive")
    levels = _series([before, after_subtraction, after_error], "levels", 3)
    subtraction = (levels[1] - levels[0]) / subtraction_weight
    if subtraction == 0:
        raise MeasurementError("the subtraction step is zero")
    return float((levels[2] - levels[1]) / error_weight / subtraction)


def crossings(time, signal, level, rising):
    """Times at which the signal passes the level, rising or falling, interpolated between samples."""
    t = _series(time, "time")
    y = _series(signal, "signal")
    if t.size != y.size:
        raise MeasurementError("time and signal differ in length")
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


SUBTRACTION_WEIGHTS = (512, 256, 128, 64, 32, 16, 8, 4, 2, 1)
ERROR_WEIGHTS = (16, 8, 8, 4, 2, 1)


def bit_weights(subtraction_steps, error_steps):
    """Each bit's top-plate step in LSB, gamma, and each step's distance from its nominal weight in LSB.

    LSB = sum(subtraction steps) / 1023, the mean unit of the subtraction array.
    gamma = sum(error steps) / (39 LSB); an error element's nominal weight is gamma w, because the bridge
    ratio is set apart by the trim.
    """
    subtraction = _series(subtraction_steps, "subtraction steps", len(SUBTRACTION_WEIGHTS))
    error = _series(error_steps, "error steps", len(ERROR_WEIGHTS))
    if subtraction.size != len(SUBTRACTION_WEIGHTS) or error.size != len(ERROR_WEIGHTS):
        raise MeasurementError(f"{subtraction.size} subtraction and {error.size} error steps, "
                               f"not {len(SUBTRACTION_WEIGHTS)} and {len(ERROR_WEIGHTS)}")
    lsb = subtraction.sum() / sum(SUBTRACTION_WEIGHTS)
    if not lsb > 0:
        raise MeasurementError("the subtraction steps do not add up to a positive LSB")
    subtraction_lsb = subtraction / lsb
    error_lsb = error / lsb
    gamma = error_lsb.sum() / sum(ERROR_WEIGHTS)
    deviation = np.concatenate((subtraction_lsb - np.array(SUBTRACTION_WEIGHTS),
                                error_lsb - gamma * np.array(ERROR_WEIGHTS)))
    return {
        "lsb_v": float(lsb),
        "subtraction_lsb": subtraction_lsb,
        "error_lsb": error_lsb,
        "gamma": float(gamma),
        "deviation_lsb": deviation,
        "largest_deviation_lsb": float(np.max(np.abs(deviation))),
    }


def ramp_linearity(codes, levels):
    """DNL and INL in LSB of codes 1 to levels - 2 from a slow ramp that runs past both ends of the range.

    A uniform ramp hits code k in proportion to its width, so with h_k hits and the mean h over the inner codes,
    DNL_k = h_k / h - 1, and INL_k = sum of DNL_j for 1 <= j < k, the distance of transition k from the straight
    line through the first and last transitions.
    """
    record = _series(codes, "codes", 3)
    if np.any(record != np.round(record)) or record.min() < 0 or record.max() >= levels:
        raise MeasurementError(f"the codes are not whole numbers from 0 to {levels - 1}")
    hits = np.bincount(record.astype(int), minlength=levels)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not reach both ends of the range")
    inner = hits[1:-1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl
