import argparse
import re
from pathlib import Path

import numpy as np

from whinchat import blocks, figures, model, spectrum
from whinchat.measure import MeasurementError

# SPECTRUM ON TRANSISTORS
# A coherent record of 128 samples holding 5 cycles of a -1 dBFS tone (78.125 kHz), converted as 8 chunks of 16
# consecutive samples, each from its own reset. 5 is prime to 128, so the record visits 128 distinct phases.
SAMPLES = 128
CHUNKS = 8
CHUNK = SAMPLES // CHUNKS
TONE_CYCLES = 5
RATE = 2e6
FREQUENCY = TONE_CYCLES / SAMPLES * RATE
PHASE_DEG = 27.5  # at the record's first sample

# POWER ACROSS THE RANGE
# 17 static differential levels, 0.18 V apart, which stay inside the clip level at every corner.
LEVELS_V = tuple(round(-1.44 + 0.18 * index, 2) for index in range(17))

WHERE = re.compile(r"^tt_(chunk|level)_(-?[\d.]+)$")


def chunk_phase_deg(chunk):
    """Input phase at the first sample of a chunk, in degrees."""
    return (PHASE_DEG + 360 * TONE_CYCLES * chunk * CHUNK / SAMPLES) % 360


def runs(found, configuration, bench, kind):
    """{index: {name: value}} of a swept bench's runs at tt, by the swept value in each run's folder name."""
    result = {}
    for row in found.rows:
        if (row["configuration"], row["bench"]) != (configuration, bench):
            continue
        match = WHERE.match(row["where"])
        if not match or match[1] != kind:
            raise figures.FiguresError(f"{bench} ran at {row['where']}, not at tt with {kind} swept")
        result.setdefault(float(match[2]), {})[row["name"]] = float(row["value"])
    if not result:
        raise figures.FiguresError(f"the sweep {configuration} holds no {bench} run")
    return result


def spectrum_record(found, configuration="spectrum"):
    """Inputs, slopes and codes of the 128 samples in order, with the model's parameters from chunk 0."""
    chunks = runs(found, configuration, "spectrum", "chunk")
    if sorted(chunks) != list(range(CHUNKS)):
        raise figures.FiguresError(f"the spectrum holds chunks {sorted(chunks)}, not 0 to {CHUNKS - 1}")
    inputs, slopes, codes = [], [], []
    for chunk in range(CHUNKS):
        printed = chunks[chunk]
        try:
            for index in range(1, CHUNK + 1):
                inputs.append(printed[f"input{index}_v"])
                slopes.append(printed[f"slope{index}_v_per_s"])
                codes.append(int(printed[f"code{index}"]))
        except KeyError as missing:
            raise figures.FiguresError(f"chunk {chunk} printed no {missing.args[0]}") from None
    parameters = blocks.from_report(chunks[0])
    return np.array(inputs), np.array(slopes), np.array(codes), parameters


def spectrum_result(found, configuration="spectrum"):
    """SNDR and SFDR on transistors, and the model on the same samples, each chunk from its own reset."""
    inputs, slopes, codes, parameters = spectrum_record(found, configuration)
    modelled = []
    for start in range(0, SAMPLES, CHUNK):
        conversions = model.Model(parameters).convert(inputs[start:start + CHUNK], slopes[start:start + CHUNK])
        modelled += [conversion.code for conversion in conversions]
    modelled = np.array(modelled)
    transistors, by_model = spectrum.figures(codes), spectrum.figures(modelled)
    return {
        "codes": codes,
        "model_codes": modelled,
        "sndr_db": transistors["sndr_db"],
        "sfdr_db": transistors["sfdr_db"],
        "model_sndr_db": by_model["sndr_db"],
        "model_sfdr_db": by_model["sfdr_db"],
        "agreeing": int(np.sum(np.abs(codes - modelled) <= 1)),
        "largest_difference": int(np.max(np.abs(codes - modelled))),
    }


def power_curve(found, configuration="power_sweep"):
    """(level in V, mean code, analog power in uW) of every static level, in order of level."""
    levels = runs(found, configuration, "power_sweep", "level")
    curve = []
    for level in sorted(levels):
        printed = levels[level]
        try:
            codes = [printed[f"code{index}"] for index in range(1, 5)]
            curve.append((level, float(np.mean(codes)), printed["analog_power_uw"]))
        except KeyError as missing:
            raise figures.FiguresError(f"the level {level} V printed no {missing.args[0]}") from None
    if len(curve) != len(LEVELS_V):
        raise figures.FiguresError(f"{len(curve)} levels, not {len(LEVELS_V)}")
    return curve


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("spectrum", "power_sweep"))
    parser.add_argument("folder", help="the folder that signoff sim wrote with --out")
    arguments = parser.parse_args()
    found = figures.Figures(figures.collect([(arguments.kind, Path(arguments.folder))]))
    try:
        if arguments.kind == "spectrum":
            result = spectrum_result(found)
            print(f"sndr_db = {result['sndr_db']:.2f}")
            print(f"sfdr_db = {result['sfdr_db']:.2f}")
            print(f"model_sndr_db = {result['model_sndr_db']:.2f}")
            print(f"model_sfdr_db = {result['model_sfdr_db']:.2f}")
            print(f"codes_within_1_lsb = {result['agreeing']} of {SAMPLES}")
            print(f"largest_difference_lsb = {result['largest_difference']}")
            print("codes = " + " ".join(str(code) for code in result["codes"]))
            print("model_codes = " + " ".join(str(code) for code in result["model_codes"]))
        else:
            curve = power_curve(found)
            for level, code, power in curve:
                print(f"level {level:+.2f} V  code {code:6.1f}  {power:.2f} uW")
            level, code, power = max(curve, key=lambda point: point[2])
            print(f"worst_power_uw = {power:.2f} at {level:+.2f} V, code {code:.0f}")
    except (figures.FiguresError, MeasurementError) as error:
        parser.exit(1, f"sweeps: {error}\n")


if __name__ == "__main__":
    main()
