import resource
import time

import numpy as np

from whinchat import blocks, calibration, model, sizing, spectrum, spice

SAMPLES = 8192
CYCLES = 389  # prime, so the record is coherent and visits SAMPLES distinct phases
RATE = 2e6
FREQUENCY = CYCLES / SAMPLES * RATE  # 94.97 kHz
AMPLITUDE = sizing.FULL_SCALE / 2 * 10 ** (-1 / 20)  # differential peak, -1 dBFS
PHASE = 0.3  # rad
GAMMA_CODES = (8, 0, 1, 2, 4)


def tone():
    """Sampled inputs of the record and their slopes."""
    phase = 2 * np.pi * FREQUENCY * np.arange(SAMPLES) / RATE + PHASE
    return AMPLITUDE * np.sin(phase), 2 * np.pi * FREQUENCY * AMPLITUDE * np.cos(phase)


def calibrated(parameters, seed):
    """The six calibration runs from reset: their worst figures, each run's settle count and code, and the speed."""
    runs, figures, conversions = [], {}, 0
    started = time.process_time()
    for trim in calibration.TRIM_PINS:
        for frequency in calibration.TONE_CYCLES:
            result, trace = calibration.run(parameters, seed, trim, frequency, tone())
            runs.append(result)
            conversions += len(trace.trims) + calibration.static_conversions() + SAMPLES
            label = f"trim{trim}_{frequency / 1e3:.0f}khz"
            figures[f"calibration_settle_{label}"] = result["settle_conversions"]
            figures[f"calibration_code_{label}"] = result["settled_code"]
    spent = time.process_time() - started
    figures["calibration_cpu_s"] = f"{spent:.1f}"
    return calibration.worst(runs), figures, conversions / spent


def main():
    setting = spice.Setting()
    parameters = blocks.parameters(setting, GAMMA_CODES)
    trim = model.trim_choice(parameters.gamma)
    seed = model.noise_seed(setting.seed)
    conversions = model.Model(parameters, trim, seed).convert(*tone())

    codes = [conversion.code for conversion in conversions]
    figures = spectrum.figures(codes)
    fallbacks = sum(conversion.fallback for conversion in conversions[2:])
    worst, runs, speed = calibrated(parameters, seed)
    cpu = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"trim_code = {trim}")
    print(f"code_lowest = {min(codes)}")
    print(f"code_highest = {max(codes)}")
    print(f"fallback_share = {fallbacks / (SAMPLES - 2):.4f}")
    print(f"attenuation = {parameters.attenuation:.6f}")
    print(f"gamma_trim = {parameters.gamma_at(trim):.6f}")
    print(blocks.report(parameters))
    print(f"noise_seed = {seed}")
    print(f"calibration_settle_conversions = {worst['settle_conversions']}")
    print(f"calibration_gamma_error_pct = {worst['gamma_error_pct']:.4f}")
    print(f"calibration_estimate_error_pct = {worst['estimate_error_pct']:.4f}")
    print(f"calibration_estimate_spread_pct = {worst['estimate_spread_pct']:.4f}")
    print(f"calibration_static_trim_moves = {worst['static_trim_moves']}")
    print(f"calibration_sndr_db = {worst['sndr_db']:.3f}")
    print(f"calibration_sfdr_db = {worst['sfdr_db']:.3f}")
    for name, value in runs.items():
        print(f"{name} = {value}")
    print(f"model_samples_per_s = {speed:.0f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.command(main, "model bench")
