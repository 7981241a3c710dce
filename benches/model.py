import resource

import numpy as np

from whinchat import blocks, fixture, model, sizing, spectrum, spice

SAMPLES = 8192
CYCLES = 389  # prime, so the record is coherent and every code of the tone is visited once
RATE = 2e6
FREQUENCY = CYCLES / SAMPLES * RATE  # 94.97 kHz
AMPLITUDE = sizing.FULL_SCALE / 2 * 10 ** (-1 / 20)  # differential peak, -1 dBFS
PHASE = 0.3  # rad
GAMMA_CODES = (8, 0, 1, 2, 4)


def parameters(setting):
    """The model's parameters from block runs of the loaded top plate at this corner and sample."""
    gamma = blocks.gamma(setting, GAMMA_CODES)
    weights = blocks.bit_weights(setting)
    transfer, ktc = blocks.switch_transfer(setting)
    return model.Parameters(
        transfer=transfer,
        attenuation=weights["lsb_v"] * sizing.CODES / sizing.FULL_SCALE,
        subtraction_weights=tuple(weights["subtraction_lsb"]),
        error_weights=tuple(weights["error_lsb"]),
        gamma=gamma,
        ktc_noise_v=ktc,
        comparator_offset_v=blocks.comparator_offset(setting),
        comparator_noise_estimate_v=blocks.comparator_noise_estimate(setting),
    )


def tone():
    """Sampled inputs of the record and their slopes."""
    phase = 2 * np.pi * FREQUENCY * np.arange(SAMPLES) / RATE + PHASE
    return AMPLITUDE * np.sin(phase), 2 * np.pi * FREQUENCY * AMPLITUDE * np.cos(phase)


def report(found, trim, seed, conversions):
    codes = [conversion.code for conversion in conversions]
    figures = spectrum.figures(codes)
    fallbacks = sum(conversion.fallback for conversion in conversions[2:])
    transfer = found.transfer
    cpu = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    lines = {
        "sndr_db": f"{figures['sndr_db']:.3f}",
        "sfdr_db": f"{figures['sfdr_db']:.3f}",
        "trim_code": trim,
        "code_lowest": min(codes),
        "code_highest": max(codes),
        "fallback_share": f"{fallbacks / (len(conversions) - 2):.4f}",
        "attenuation": f"{found.attenuation:.6f}",
        "lsb_mv": f"{found.lsb_v * 1e3:.6f}",
        "gamma_trim": f"{found.gamma_at(trim):.6f}",
    }
    lines.update({f"gamma_code{code}": f"{found.gamma[code]:.6f}" for code in GAMMA_CODES})
    names = fixture.SUBTRACTION_BITS + fixture.ERROR_BITS
    lines.update({f"weight_{name}": f"{weight:.5f}"
                  for name, weight in zip(names, found.subtraction_weights + found.error_weights)})
    lines.update({
        "transfer_offset_mv": f"{transfer.offset_v * 1e3:.5f}",
        "transfer_gain": f"{transfer.gain:.7f}",
        "transfer_square_per_v": f"{transfer.square_per_v:.4e}",
        "transfer_cube_per_v2": f"{transfer.cube_per_v2:.4e}",
        "aperture_delay_ns": f"{transfer.aperture_s * 1e9:.4f}",
        "ktc_noise_uv": f"{found.ktc_noise_v * 1e6:.2f}",
        "comparator_offset_mv": f"{found.comparator_offset_v * 1e3:.4f}",
        "comparator_noise_estimate_uv": f"{found.comparator_noise_estimate_v * 1e6:.2f}",
        "noise_seed": seed,
        "cpu_s": f"{cpu:.1f}",
    })
    return "\n".join(f"{name} = {value}" for name, value in lines.items())


def main():
    setting = spice.Setting()
    found = parameters(setting)
    trim = model.trim_choice(found.gamma)
    seed = model.noise_seed(setting.seed)
    conversions = model.Model(found, trim, seed).convert(*tone())
    print(report(found, trim, seed, conversions))


if __name__ == "__main__":
    spice.command(main, "model bench")
