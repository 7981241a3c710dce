import numpy as np

from whinchat.measure import MeasurementError

LEAST_SAMPLES = 64
LOBE_BINS = {"rectangular": 0, "blackman-harris": 5}  # bins each side of a line that belong to it


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic form, sidelobes below -92 dB."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def _record(codes):
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record does not read as numbers: {error}") from None
    if record.ndim != 1 or record.size < LEAST_SAMPLES:
        raise MeasurementError(f"the record needs {LEAST_SAMPLES} or more samples in one row, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")
    if np.ptp(record) == 0:
        raise MeasurementError("the record is constant, so it holds no tone")
    return record


def power_spectrum(codes, coherent=True):
    """One-sided power of each bin, 0 to N/2, and the number of bins each side of a line that belong to it."""
    record = _record(codes)
    window = np.ones(record.size) if coherent else blackman_harris(record.size)
    lobe = LOBE_BINS["rectangular" if coherent else "blackman-harris"]
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    power[1:(record.size + 1) // 2] *= 2
    return power, lobe


def figures(codes, coherent=True):
    """SNDR and SFDR in dB of a record that holds one tone.

    With X_k the DFT of the record, less its mean and times a window w (rectangular for a coherent record,
    four-term Blackman-Harris for a tone between bins), P_k = |X_k|^2 on one side, 0 <= k <= N/2.
    The tone is the largest bin k0 above the DC lobe, and S = {k : |k - k0| <= h} with h = 0 for the
    rectangular window and 5 for Blackman-Harris. Bins k <= h are DC and belong to neither side.

        SNDR = 10 log10( sum_S P_k / sum_{k > h, k not in S} P_k )
        SFDR = 10 log10( sum_S P_k / max_j sum_{|k - j| <= h, k > h, k not in S} P_k )

    Both sums run over bins with the same window, so its noise bandwidth cancels, and a spur is summed
    over its own lobe as the tone is.
    """
    power, lobe = power_spectrum(codes, coherent)
    outside_dc = np.arange(power.size) > lobe
    tone = int(np.argmax(np.where(outside_dc, power, -1)))
    near_tone = np.abs(np.arange(power.size) - tone) <= lobe
    signal = power[near_tone].sum()
    rest = np.where(outside_dc & ~near_tone, power, 0.0)
    noise = rest.sum()
    if tone <= lobe or not signal > 0:
        raise MeasurementError("the record holds no tone above DC")
    if not noise > 0:
        raise MeasurementError("the record holds no noise or distortion, so its SNDR is unbounded")
    spur = np.convolve(rest, np.ones(2 * lobe + 1), mode="same").max()
    return {
        "sndr_db": float(10 * np.log10(signal / noise)),
        "sfdr_db": float(10 * np.log10(signal / spur)),
        "tone_bin": tone,
    }
