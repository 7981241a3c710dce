import resource

import numpy as np

from whinchat import blocks, model, sizing, spectrum, spice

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


def main():
    setting = spice.Setting()
    parameters = blocks.parameters(setting, GAMMA_CODES)
    trim = model.trim_choice(parameters.gamma)
    seed = model.noise_seed(setting.seed)
    conversions = model.Model(parameters, trim, seed).convert(*tone())

    codes = [conversion.code for conversion in conversions]
    figures = spectrum.figures(codes)
    fallbacks = sum(conversion.fallback for conversion in conversions[2:])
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
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.command(main, "model bench")
