import math
import re
from pathlib import Path

import numpy as np

from whinchat import fixture, measure, model, sizing, spice
from whinchat.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def header(setting, title):
    return [f"* {title} at {setting.corner}", f".include {setting.header}", f".include {setting.netlist}"]


# BIT WEIGHTS
BIT_FIRST = 150e-9
BIT_WINDOW = 40e-9
BIT_TRIM = 8
BIT_LINES = fixture.SUBTRACTION_BITS + fixture.ERROR_BITS
BIT_LABELS = ("before", "moved", "after")


def bit_weight_inputs():
    """Sources that leave the DAC at mid code and move one bit line in each window, then back."""
    text, nets = [], {}
    for index, name in enumerate(BIT_LINES):
        start = BIT_FIRST + index * BIT_WINDOW
        rest, moved = ("{vdd}", "0") if name == "sub9" else ("0", "{vdd}")
        text.append(fixture.source(name, f"pwl(0 {rest} {start:.4g} {rest} {start + 0.2e-9:.4g} {moved} "
                                         f"{start + BIT_WINDOW / 2:.4g} {moved} {start + BIT_WINDOW / 2 + 0.2e-9:.4g} {rest})"))
        nets[name] = name
    for bit, name in zip(range(3, -1, -1), fixture.TRIM_BITS):
        text.append(fixture.source(name, "{vdd}" if BIT_TRIM >> bit & 1 else "0"))
        nets[name] = name
    return "\n".join(text), nets


def bit_weight_deck(setting):
    sources, nets = bit_weight_inputs()
    end = BIT_FIRST + len(BIT_LINES) * BIT_WINDOW
    lines = [*header(setting, "bit weights of cdac_array"), fixture.circuit(nets), "* CODE AND TRIM INPUTS", sources,
             ".option reltol=1e-5", ".control", f"tran 0.5n {end:.4g}", "let difference = v(topp) - v(topn)"]
    # Each step is read 1 ns before the move, at its end, and at the end of the return, so that slow
    # leakage of the held top plates cancels between the two edges.
    for index, name in enumerate(BIT_LINES):
        start = BIT_FIRST + index * BIT_WINDOW
        for label, time in zip(BIT_LABELS, (start - 1e-9, start + BIT_WINDOW / 2 - 1e-9, start + BIT_WINDOW - 1e-9)):
            lines.append(f"meas tran {label}_{name} find difference at={time:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bit_weight_steps(found):
    """Top-plate step of each line for raising its bit; sub9, high at mid code, is lowered instead."""
    result = {}
    for name in BIT_LINES:
        before, moved, after = (found[f"{label}_{name}"] for label in BIT_LABELS)
        step = (moved - before + moved - after) / 2
        result[name] = step if name == "sub9" else -step
    return result


def read_bit_weights(output):
    """measure.bit_weights of a bit-weight run's log."""
    names = [f"{label}_{name}" for name in BIT_LINES for label in BIT_LABELS]
    step = bit_weight_steps(spice.values(output, names))
    return measure.bit_weights([step[name] for name in fixture.SUBTRACTION_BITS],
                               [step[name] for name in fixture.ERROR_BITS])


def bit_weights(setting):
    return read_bit_weights(spice.run(setting.folder, "bit_weight", bit_weight_deck(setting)))


# GAMMA
GAMMA_WEIGHT = 39  # subtraction bits 5, 2, 1, 0 against every error element
GAMMA_TIMES = {"before": 140e-9, "subtraction": 240e-9, "error": 340e-9}
GAMMA_STEPPED = ("sub5", "sub2", "sub1", "sub0")


def gamma_inputs():
    """Mid code, then bits 5, 2, 1 and 0 at 150 ns and every error element at 250 ns; trim from parameters."""
    text = [".param t0=0 t1=0 t2=0 t3=1",
            fixture.source("step_sub", "pulse(0 {vdd} 150n 0.2n 0.2n 1 2)"),
            fixture.source("step_err", "pulse(0 {vdd} 250n 0.2n 0.2n 1 2)"),
            fixture.source("high", "{vdd}"), fixture.source("low", "0")]
    nets = {name: "step_sub" if name in GAMMA_STEPPED else "low" for name in fixture.SUBTRACTION_BITS}
    nets["sub9"] = "high"
    nets.update({name: "step_err" for name in fixture.ERROR_BITS})
    for bit, name in zip(range(3, -1, -1), fixture.TRIM_BITS):
        text.append(fixture.source(name, f"{{vdd*t{bit}}}"))
        nets[name] = name
    return "\n".join(text), nets


def gamma_deck(setting, codes):
    sources, nets = gamma_inputs()
    lines = [*header(setting, "gamma of cdac_array"), fixture.circuit(nets), "* CODE AND TRIM INPUTS", sources,
             ".option reltol=1e-5", ".control"]
    for code in codes:
        lines += [f"alterparam t{bit}={code >> bit & 1}" for bit in range(4)]
        lines += ["reset", "tran 0.5n 350n", "let difference = v(topp) - v(topn)"]
        lines += [f"meas tran {name}_{code} find difference at={time}" for name, time in GAMMA_TIMES.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_gamma(output, codes):
    """gamma at each trim code of a gamma run's log."""
    gamma = {}
    for code in codes:
        found = spice.values(output, [f"{name}_{code}" for name in GAMMA_TIMES])
        gamma[code] = measure.gamma_from_steps(*(found[f"{name}_{code}"] for name in GAMMA_TIMES),
                                               GAMMA_WEIGHT, GAMMA_WEIGHT)
    return gamma


def gamma(setting, codes, name="gamma"):
    return read_gamma(spice.run(setting.folder, name, gamma_deck(setting, codes)), codes)


# SWITCH TRANSFER
TRACK = 100e-9
HOLD = 40e-9
PERIOD = TRACK + HOLD
FIRST_TRACK = 2e-9
LEVELS = tuple(round(-1.6 + 3.2 * (3 * index % 7) / 6, 6) for index in range(7))  # far apart in turn
RAMP_SLOPE = 4e6  # V/s, about five times the steepest slope of a -1 dBFS 95 kHz tone
READ_AFTER = 20e-9  # held value, from the sampling edge
SLOPE_SPAN = 2e-9
SLOPE_GAP = 0.5e-9
IMPEDANCE_HZ = 1e6
TRANSFER_VECTORS = ["sample", "vinp", "vinn", "topp", "topn"]


def transfer_stimulus():
    """DC levels behind 50 ohm, one a track, then a ramp through 0 V at the last sampling edge.

    Each level changes 10 ns before its track begins. A unit AC current into topp and out of topn reads
    the impedance of the held top plates for kT/C; it carries no current in the transient.
    """
    points = [(0.0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:], 1):
        change = FIRST_TRACK + index * PERIOD - 10e-9
        points += [(change, points[-1][1]), (change + 0.2e-9, level)]
    ramp_start = FIRST_TRACK + len(LEVELS) * PERIOD - 10e-9
    edge = ramp_start + 10e-9 + TRACK
    end = edge + HOLD
    points += [(ramp_start, LEVELS[-1]), (ramp_start + 0.2e-9, RAMP_SLOPE * (ramp_start + 0.2e-9 - edge)),
               (end, RAMP_SLOPE * (end - edge))]

    def source(side, sign):
        pairs = " ".join(f"{time:.6g} {0.8 + sign * level / 2:.6f}" for time, level in points)
        return f"vinput_{side} input_{side} 0 pwl({pairs})\nrinput_{side} input_{side} vin{side} 50"

    tracks = len(LEVELS) + 1
    return "\n".join([
        "", "* DC LEVELS, THEN A RAMP", source("p", 1), source("n", -1), "",
        f"* {tracks} TRACKS OF {TRACK * 1e9:.0f} NS",
        f"vsample sample_s 0 pulse(0 {{vdd}} {FIRST_TRACK:.4g} 0.2n 0.2n {TRACK - 0.2e-9:.6g} {PERIOD:.6g} {tracks})",
        "rsample sample_s sample 50",
        "vclock clock_s 0 0",
        "rclock clock_s clock 50",
        "", "* IMPEDANCE PROBE", "iprobe_p 0 topp dc 0 ac 1", "iprobe_n 0 topn dc 0 ac 1 180", ""])


def slopes_before(time, signal, instants):
    """Slope of the input over the 2 ns that end 0.5 ns before each sampling edge.

    The input pin steps as the switch opens and its charging current through the source impedance stops,
    so the slope is read in track, where it equals the source's own.
    """
    late = np.interp(np.asarray(instants) - SLOPE_GAP, time, signal)
    early = np.interp(np.asarray(instants) - SLOPE_GAP - SLOPE_SPAN, time, signal)
    return (late - early) / SLOPE_SPAN


def transfer_deck(setting):
    nets = {name: "low" for name in fixture.SUBTRACTION_BITS + fixture.ERROR_BITS + fixture.TRIM_BITS}
    nets.update(sub9="high", trim3="high")
    end = FIRST_TRACK + (len(LEVELS) + 1) * PERIOD
    lines = [*header(setting, "switch transfer and top-plate impedance"),
             fixture.circuit(nets, transfer_stimulus()), "* CODE AND TRIM INPUTS AT MID CODE",
             fixture.source("high", "{vdd}"), fixture.source("low", "0"),
             ".option reltol=1e-5", ".control",
             "save " + " ".join(TRANSFER_VECTORS),
             f"ac lin 1 {IMPEDANCE_HZ:g} {IMPEDANCE_HZ:g}",
             "let impedance = mag(v(topp) - v(topn))",
             'echo "impedance_ohm = $&impedance"',
             f"tran 0.5n {end:.6g}", "set wr_singlescale",
             "wrdata transfer.dat " + " ".join(TRANSFER_VECTORS), ".endc", ".end", ""]
    return "\n".join(lines)


def read_transfer(data, impedance_ohm, temperature_c):
    """Transfer, aperture delay and kT/C from the transfer run's waveforms and its probe impedance."""
    time = data["time"]
    sample = data["sample"]
    half = (sample.max() + sample.min()) / 2
    edges = measure.crossings(time, sample, half, False)
    tracks = len(LEVELS) + 1
    if len(edges) != tracks:
        raise MeasurementError(f"{len(edges)} sampling edges, not {tracks}")
    if edges[-1] + READ_AFTER > time[-1]:
        raise MeasurementError("the run ends before the last held value is read")
    difference = data["vinp"] - data["vinn"]
    held = np.interp(edges + READ_AFTER, time, data["topp"] - data["topn"])
    inputs = np.interp(edges, time, difference)

    transfer = model.fit_transfer(inputs[:-1], held[:-1])
    slope = slopes_before(time, difference, edges[-1:])[0]
    transfer.aperture_s = model.aperture_delay(transfer, inputs[-1], slope, held[-1])
    return transfer, model.ktc_noise(impedance_ohm, IMPEDANCE_HZ, temperature_c)


def switch_transfer(setting):
    """The switch's transfer with its aperture delay, and kT/C of the loaded top plates, in volts rms."""
    if setting.temperature_c is None:
        raise spice.SimulationError("SIGNOFF_TEMP is not set, and kT/C needs the temperature")
    output = spice.run(setting.folder, "transfer", transfer_deck(setting))
    impedance = spice.values(output, ["impedance_ohm"])["impedance_ohm"]
    data = spice.table(setting.folder / "transfer.dat", TRANSFER_VECTORS)
    return read_transfer(data, impedance, setting.temperature_c)


# COMPARATOR
COMPARATOR_OFFSET = ROOT / "benches" / "comparator_offset.sp"
COMPARATOR_NOISE = ROOT / "benches" / "comparator_noise.sp"


def plain_deck(setting, path, header_path=None):
    """A plain deck of the project with the corner's header and netlist included after its title line."""
    title, _, body = Path(path).read_text().partition("\n")
    return "\n".join([title, f".include {header_path or setting.header}", f".include {setting.netlist}", body])


def mismatch_on(setting):
    """Whether the corner's header draws device mismatch (a sample of a row with samples)."""
    found = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$", setting.header.read_text())
    if not found:
        raise spice.SimulationError(f"{setting.header} sets no MC_MM_SWITCH")
    return found[1] == "1"


def nominal_header(setting):
    """The corner's header with device mismatch switched off, written beside the runs."""
    text = setting.header.read_text()
    if not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", text):
        raise spice.SimulationError(f"{setting.header} sets no MC_MM_SWITCH, so mismatch cannot be switched off")
    path = setting.folder / "header_nominal.spice"
    path.write_text(re.sub(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)[01]\s*$", r"\g<1>0", text))
    return path


def comparator_offset(setting):
    """Differential input at which the comparator's decision turns, in volts."""
    output = spice.run(setting.folder, "comparator_offset", plain_deck(setting, COMPARATOR_OFFSET))
    return spice.values(output, ["offset_mv"])["offset_mv"] * 1e-3


def comparator_noise_estimate(setting):
    """Input-referred rms noise of the comparator, differential, an estimate from .noise.

    The estimate runs without mismatch. Its integration window ends at the drains' largest difference
    for a +0.3 mV input, and an offset of a few mV reverses that difference, so with mismatch the window
    can end within tens of ps and the estimate grows fourfold.
    """
    deck = plain_deck(setting, COMPARATOR_NOISE, nominal_header(setting))
    output = spice.run(setting.folder, "comparator_noise", deck)
    noise = spice.values(output, ["noise_uv"])["noise_uv"] * 1e-6
    if not (math.isfinite(noise) and noise > 0):
        raise MeasurementError(f"the comparator's noise estimate reads {noise:g} V")
    return noise


# PARAMETERS OF THE MODEL
def parameters(setting, gamma_codes=None):
    """The model's parameters from block runs of the loaded top plate at this corner and sample.

    gamma comes from the gamma deck at gamma_codes, or, with none, from the bit weights at trim code 8 alone.
    """
    weights = bit_weights(setting)
    measured = gamma(setting, gamma_codes) if gamma_codes else {model.TRIM_MID: weights["gamma"]}
    transfer, ktc = switch_transfer(setting)
    return model.Parameters(
        transfer=transfer,
        attenuation=weights["lsb_v"] * sizing.CODES / sizing.FULL_SCALE,
        subtraction_weights=tuple(float(weight) for weight in weights["subtraction_lsb"]),
        error_weights=tuple(float(weight) for weight in weights["error_lsb"]),
        gamma=measured,
        ktc_noise_v=ktc,
        comparator_offset_v=comparator_offset(setting),
        comparator_noise_estimate_v=comparator_noise_estimate(setting),
    )


def report(parameters):
    """Every parameter as name = number, so that the model can be rebuilt from a run's figures."""
    transfer = parameters.transfer
    lines = {"attenuation_blocks": f"{parameters.attenuation:.6f}", "lsb_mv": f"{parameters.lsb_v * 1e3:.6f}"}
    lines.update({f"gamma_code{code}": f"{value:.6f}" for code, value in sorted(parameters.gamma.items())})
    weights = parameters.subtraction_weights + parameters.error_weights
    lines.update({f"weight_{name}": f"{weight:.5f}" for name, weight in zip(BIT_LINES, weights)})
    lines.update({
        "transfer_offset_mv": f"{transfer.offset_v * 1e3:.5f}",
        "transfer_gain": f"{transfer.gain:.7f}",
        "transfer_square_per_v": f"{transfer.square_per_v:.4e}",
        "transfer_cube_per_v2": f"{transfer.cube_per_v2:.4e}",
        "aperture_delay_ns": f"{transfer.aperture_s * 1e9:.4f}",
        "ktc_noise_uv": f"{parameters.ktc_noise_v * 1e6:.2f}",
        "comparator_offset_mv": f"{parameters.comparator_offset_v * 1e3:.4f}",
        "comparator_noise_estimate_uv": f"{parameters.comparator_noise_estimate_v * 1e6:.2f}",
    })
    return "\n".join(f"{name} = {value}" for name, value in lines.items())


def from_report(values):
    """The parameters that report() printed, from a run's figures {name: number}."""
    try:
        transfer = model.Transfer(
            offset_v=values["transfer_offset_mv"] * 1e-3,
            gain=values["transfer_gain"],
            square_per_v=values["transfer_square_per_v"],
            cube_per_v2=values["transfer_cube_per_v2"],
            aperture_s=values["aperture_delay_ns"] * 1e-9,
        )
        gamma_codes = {int(name[len("gamma_code"):]): value for name, value in values.items()
                       if re.fullmatch(r"gamma_code\d+", name)}
        return model.Parameters(
            transfer=transfer,
            attenuation=values["attenuation_blocks"],
            subtraction_weights=tuple(values[f"weight_{name}"] for name in fixture.SUBTRACTION_BITS),
            error_weights=tuple(values[f"weight_{name}"] for name in fixture.ERROR_BITS),
            gamma=gamma_codes,
            ktc_noise_v=values["ktc_noise_uv"] * 1e-6,
            comparator_offset_v=values["comparator_offset_mv"] * 1e-3,
            comparator_noise_estimate_v=values["comparator_noise_estimate_uv"] * 1e-6,
        )
    except KeyError as missing:
        raise MeasurementError(f"the run printed no {missing.args[0]}") from None
