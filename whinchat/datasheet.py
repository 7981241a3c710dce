import argparse
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from whinchat import blocks, calibration, figures, measure, model, sizing, spectrum, sweeps

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("whinchat", "cdac", "crossings", "frontend")
DRAWN = ("sampling_switch", "cdac_array", "dac_drivers", "comparator")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TRIM_REACH_LABEL = re.compile(r"trim_reach_(\d+)")  # make trim-reach, one label a bridge size
TRIM_REACH_CORNERS = ("tt", "ss_cold", "ff_hot")

# The model bench's record, and the sweeps of the plots
SAMPLES = 8192
RATE = 2e6
TONE_CYCLES = 389
FREQUENCIES_KHZ = (10, 20, 30, 40, 50, 60, 70, 80, 90, 100)
AMPLITUDES_DBFS = (-60, -50, -40, -30, -20, -10, -6, -3, -1, -0.5, 0)
RAMP_STEPS_PER_LSB = 64

SOURCES = {"model": "model", "logic": "RTL", "flow": "routed layout", "driver_settling": "extracted drivers"}
# The load of a row whose bench drives a stand-in for the drawn array, written after its corners
LOADS = {"msb_settling": "extracted drivers into 512 ideal units against AC ground"}
HEADER = ("<!-- Written by whinchat/datasheet.py (make datasheet) from doc/figures.csv and the error model; "
          "do not edit. -->\n")


class DatasheetError(ValueError):
    pass


# ROWS OF THE CONFIGURATIONS
def configuration_rows(path):
    """The [[spec]] rows of one configuration, its included limits first."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    if "include" in data:
        rows += configuration_rows(ROOT / data["include"])
    return rows + data.get("spec", [])


def drawn_benches(path, drawn=DRAWN):
    """Benches of a configuration that simulate a drawn cell: by their cell list, or a deck that names one."""
    data = tomllib.loads(Path(path).read_text())
    names = set()
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        text = (ROOT / bench["deck"]).read_text() if "deck" in bench else ""
        if any(cell in cells or f" {cell}\n" in text for cell in drawn):
            names.add(bench["name"])
    return names


def locked_names(root=ROOT):
    return {row["name"] for row in tomllib.loads((root / "signoff" / "whinchat.limits.toml").read_text())["spec"]}


def pending_keys(root=ROOT):
    lines = (root / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0]: line.split(None, 1)[1] for line in lines if line.strip()}


def worst(row, values):
    """The (where, value) that lies nearest its limit, or past it furthest."""
    def badness(item):
        value = item[1]
        distances = []
        if "max" in row:
            distances.append(value - row["max"])
        if "min" in row:
            distances.append(row["min"] - value)
        return max(distances)
    return max(values.items(), key=badness)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def met(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def source_of(row, bench, drawn):
    if row["name"] == "model_agreement":
        return "model against extraction"
    if bench in SOURCES:
        return SOURCES[bench]
    return "extraction" if bench in drawn else "schematic"


def at_corner(where, corner):
    """Whether a figure's place is the corner itself or one of its mismatch samples."""
    return where == corner or where.startswith(corner + "_sample")


def corners_run(values):
    """The corners that a row's values come from, and those of CORNERS that it never ran."""
    run = [corner for corner in CORNERS if any(at_corner(where, corner) for where in values)]
    missing = [corner for corner in CORNERS if corner not in run]
    text = f"of {words(run)}"
    return f"{text}, not run at {words(missing)}" if missing else text


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def row_line(found, configuration, row, pending, drawn):
    bench = row["figure"].split(".")[0]
    try:
        values = found.values(configuration, "spec", row["name"])
    except figures.FiguresError:
        status = "pending, not run" if f"{configuration}:spec:{row['name']}" in pending else "not run"
        return f"| {row['name']} | {limit_text(row)} | | | | {bench} | {status} |"
    where, value = worst(row, values)
    if row["name"] in LOADS:
        where = f"{where}, {corners_run(values)}; {LOADS[row['name']]}"
    source = source_of(row, bench, drawn)
    if all(met(row, entry) for entry in values.values()):
        status = "stretch, met" if row.get("stretch") else "met"
    else:
        status = "stretch, missed" if row.get("stretch") else "missed"
        if f"{configuration}:spec:{row['name']}" in pending:
            status += ", pending"
    shown = f"{value:.4g} {row.get('unit', '')}".strip()
    return f"| {row['name']} | {limit_text(row)} | {shown} | {where} | {source} | {bench} | {status} |"


def rows_table(found, configuration, rows, pending, root=ROOT):
    drawn = drawn_benches(root / "signoff" / f"{configuration}.toml")
    lines = ["| Row | Limit | Worst value | Where | From | Bench | Status |", "|---|---|---|---|---|---|---|"]
    return "\n".join(lines + [row_line(found, configuration, row, pending, drawn) for row in rows])


# THE MODEL AT ITS WORST CORNER
def model_at(found, where):
    """The parameters, trim code and seed that the model bench printed at one corner and sample."""
    names = [row["name"] for row in found.rows if (row["configuration"], row["bench"], row["where"])
             == ("whinchat", "model", where)]
    values = {name: found.value("whinchat", "model", name, where) for name in names}
    return blocks.from_report(values), int(values["trim_code"]), int(values["noise_seed"]), values


def tone(cycles, amplitude):
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.3
    frequency = cycles / SAMPLES * RATE
    return amplitude * np.sin(phase), 2 * np.pi * frequency * amplitude * np.cos(phase)


def codes_of(parameters, trim, seed, inputs, slopes):
    return np.array([conversion.code for conversion in model.Model(parameters, trim, seed).convert(inputs, slopes)])


def prime_near(value):
    def prime(number):
        return number > 1 and all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))
    return min((number for number in range(max(2, int(value) - 40), int(value) + 40) if prime(number)),
               key=lambda number: (abs(number - value), number))


def model_curves(found):
    """Everything the plots show, from the model rebuilt at the sample with the lowest model SNDR."""
    sndr = found.values("whinchat", "model", "sndr_db")
    where = min(sndr, key=sndr.get)
    parameters, trim, seed, printed = model_at(found, where)
    amplitude = sizing.FULL_SCALE / 2 * 10 ** (-1 / 20)

    codes = codes_of(parameters, trim, seed, *tone(TONE_CYCLES, amplitude))
    again = spectrum.figures(codes)
    if abs(again["sndr_db"] - printed["sndr_db"]) > 0.05:
        raise DatasheetError(f"the rebuilt model gives {again['sndr_db']:.3f} dB at {where}, "
                             f"the run printed {printed['sndr_db']:.3f} dB")

    clip = parameters.attenuation * sizing.FULL_SCALE / 2 * 1.03
    step = parameters.lsb_v / parameters.transfer.gain / RAMP_STEPS_PER_LSB
    ramp = np.arange(-clip, clip, step)
    dnl, inl = measure.ramp_linearity(codes_of(parameters, trim, None, ramp, np.zeros(ramp.size)), sizing.CODES)

    by_frequency = []
    for frequency in FREQUENCIES_KHZ:
        cycles = prime_near(frequency * 1e3 * SAMPLES / RATE)
        result = spectrum.figures(codes_of(parameters, trim, seed, *tone(cycles, amplitude)))
        by_frequency.append((cycles / SAMPLES * RATE / 1e3, result["sndr_db"]))
    by_amplitude = []
    for level in AMPLITUDES_DBFS:
        result = spectrum.figures(codes_of(parameters, trim, seed,
                                           *tone(TONE_CYCLES, sizing.FULL_SCALE / 2 * 10 ** (level / 20))))
        by_amplitude.append((level, result["sndr_db"]))
    return dict(where=where, trim=trim, sndr_db=again["sndr_db"], sfdr_db=again["sfdr_db"],
                spectrum_dbfs=spectrum_dbfs(codes), dnl=dnl, inl=inl, by_frequency=by_frequency,
                by_amplitude=by_amplitude)


def plots(curves, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    metadata = {"Software": None}
    frequency_khz = np.arange(curves["spectrum_dbfs"].size) * RATE / SAMPLES / 1e3

    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency_khz, curves["spectrum_dbfs"], linewidth=0.6)
    axis.set(xlabel="Frequency (kHz)", ylabel="Power (dBFS)", ylim=(-140, 5), xlim=(0, RATE / 2e3),
             title=f"Model, 94.97 kHz at -1 dBFS, {curves['where']}, trim {curves['trim']}: "
                   f"SNDR {curves['sndr_db']:.1f} dB, SFDR {curves['sfdr_db']:.1f} dB")
    axis.title.set_fontsize(8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_spectrum.png", dpi=100, metadata=metadata)
    pyplot.close(figure)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    codes = np.arange(1, sizing.CODES - 1)
    upper.plot(codes, curves["dnl"], linewidth=0.5)
    upper.set(ylabel="DNL (LSB)", title=f"Model with mismatch, {curves['where']}, trim {curves['trim']}, "
                                        f"noise off, ramp of {RAMP_STEPS_PER_LSB} steps an LSB")
    upper.title.set_fontsize(8)
    lower.plot(codes, curves["inl"], linewidth=0.5)
    lower.set(xlabel="Code", ylabel="INL (LSB)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_linearity.png", dpi=100, metadata=metadata)
    pyplot.close(figure)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.0))
    left.plot(*zip(*curves["by_frequency"]), marker="o", markersize=3)
    left.set(xlabel="Input frequency (kHz), -1 dBFS", ylabel="SNDR (dB)")
    right.plot(*zip(*curves["by_amplitude"]), marker="o", markersize=3)
    right.set(xlabel="Input level (dBFS), 94.97 kHz")
    for axis in (left, right):
        axis.axhline(57, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model, {curves['where']}, trim {curves['trim']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_sndr.png", dpi=100, metadata=metadata)
    pyplot.close(figure)


# CALIBRATION FROM RESET
CALIBRATION_FIGURES = (
    ("Conversions to a settled trim", "calibration_settle_conversions", lambda value: f"{value:,.0f}"),
    ("\\|gamma - 1\\| at the settled code, %", "calibration_gamma_error_pct", lambda value: f"{value:.2f}"),
    ("Mean estimate against gamma_ls, %", "calibration_estimate_error_pct", lambda value: f"{value:.3f}"),
    ("Spread of the estimate, %", "calibration_estimate_spread_pct", lambda value: f"{value:.3f}"),
    ("Trim moves at a static input", "calibration_static_trim_moves", lambda value: f"{value:.0f}"),
    ("SNDR with calibrate high, dB", "calibration_sndr_db", lambda value: f"{value:.1f}"),
    ("SFDR with calibrate high, dB", "calibration_sfdr_db", lambda value: f"{value:.1f}"),
)


def calibration_runs():
    """Label, trim pins and nominal frequency of each of the model bench's calibration runs."""
    return [(f"trim{trim}_{frequency / 1e3:.0f}khz", trim, frequency)
            for trim in calibration.TRIM_PINS for frequency in calibration.TONE_CYCLES]


def slowest_calibration(found):
    """The sample with the longest settle, and its slowest run; None when the run printed no calibration figures."""
    try:
        settle = found.values("whinchat", "model", "calibration_settle_conversions")
    except figures.FiguresError:
        return None
    where = max(sorted(settle), key=settle.get)
    label, trim, frequency = max(calibration_runs(), key=lambda run: found.value(
        "whinchat", "model", f"calibration_settle_{run[0]}", where))
    return where, label, trim, frequency


def calibration_curves(found):
    """The estimate g and the trim code from reset in the slowest run, with the model rebuilt at its sample."""
    slowest = slowest_calibration(found)
    if slowest is None:
        return None
    where, label, trim, frequency = slowest
    parameters, _, seed, printed = model_at(found, where)
    _, trace, settled = calibration.settle(model.Model(parameters, trim, seed), calibration.settle_frequency(frequency))
    again = len(trace.trims) + 1 if settled is None else settled[0]
    if again != printed[f"calibration_settle_{label}"]:
        raise DatasheetError(f"the rebuilt model settles after {again} conversions at {where}, "
                             f"the run printed {printed[f'calibration_settle_{label}']:.0f}")
    return dict(where=where, trim=trim, frequency=frequency, settle=again,
                estimate=model.Calibration().gain(np.array(trace.estimates)), trims=np.array(trace.trims))


def calibration_plot(curves, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    conversions = np.arange(curves["trims"].size) / 1e3
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    upper.plot(conversions, curves["estimate"], linewidth=0.8)
    upper.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    upper.set(ylabel="Estimate g", title=f"Model, {curves['where']}, trim pins {curves['trim']}, "
                                         f"{curves['frequency'] / 1e3:.0f} kHz at -1 dBFS, calibrate high from reset")
    upper.title.set_fontsize(8)
    lower.step(conversions, curves["trims"], where="post", linewidth=0.8)
    lower.axvline(curves["settle"] / 1e3, color="grey", linestyle=":", linewidth=0.8)
    lower.set(xlabel="Conversions from reset (thousands)", ylabel="Trim code", ylim=(-0.5, 15.5))
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / "calibration.png", dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def trim_steps(found):
    """Rows of the trim's step from each code to the next, in % of gamma at the lower code, at every corner.

        step(c) = (gamma(c) - gamma(c + 1)) / gamma(c) x 100, gamma from the measured codes by gamma_of_trim
    """
    measured = {where: {trim: found.value("whinchat", "model", f"gamma_code{trim}", where)
                        for trim in model.MEASURED_TRIMS}
                for where in found.values("whinchat", "model", "gamma_code8")}
    rows = []
    for code in range(model.TRIM_HIGHEST):
        steps = {where: (model.gamma_of_trim(gamma, code) - model.gamma_of_trim(gamma, code + 1))
                 / model.gamma_of_trim(gamma, code) * 100 for where, gamma in measured.items()}
        rows.append((f"{code} to {code + 1}", by_corner(steps, lambda value: f"{value:.2f}")))
    return rows


def calibration_section(found, commit):
    lines = [
        "## Calibration",
        "",
        "With calibrate high, the control estimates gamma in the background and sets the trim itself. Every 16th "
        "predicted conversion is a calibration conversion, whose dithered preset spreads the error E across the "
        "window and whose full search gives D_f, and an LMS fit of y = D_f - S against E gives the estimate g. "
        "The trim follows g towards its target of 1 - 0.19%, where the bridge ratio of the gamma bench comes "
        "nearest 1, first in an acquisition stage and then in a tracking stage that tries the neighbouring code "
        "once and holds the better.",
        "",
    ]
    slowest = slowest_calibration(found)
    if slowest is None:
        return lines + [
            f"The run of commit {commit} predates the model bench's calibration runs and printed none of their "
            "figures, so this section gives the trim's steps alone.",
            "",
            *trim_step_lines(found),
        ]
    where, label, trim, frequency = slowest
    lines += [
        "The model bench runs the calibration from reset at every corner and mismatch sample after its own record: "
        "trim pins at 0 and at 15, each with a -1 dBFS tone at 1, 60 and 95 kHz until the trim has held through "
        f"two tracking intervals, then {calibration.static_conversions():,} conversions of a static input, then the "
        "95 kHz record with calibrate high. Each figure is the worst of the six runs (model).",
        "",
        corner_table("Corner", [(name, by_corner(found.values("whinchat", "model", figure), text))
                                for name, figure, text in CALIBRATION_FIGURES]),
        "",
        "The settle count runs from reset to the last trim change. The estimate is judged against gamma_ls, the "
        "least-squares ratio of the bit-weight run's error elements to their nominal weights over the E that "
        "updated g, because the LMS weighs each element by how often it is kept and so settles below the gamma "
        "runs' ratio (design review F2).",
        "",
        f"The plot rebuilds the model from the figures that the model bench printed at the sample with the longest "
        f"settle ({where}) and repeats its slowest run, from trim pins {trim} with the "
        f"{frequency / 1e3:.0f} kHz tone. The dotted line marks the last trim change.",
        "",
        "![Estimate and trim code from reset](calibration.png)",
        "",
        *trim_step_lines(found),
    ]
    return lines


def trim_step_lines(found):
    return [
        "The trim's step from each code to the next, in % of gamma at the lower code, comes from gamma at codes "
        "0, 1, 2, 4 and 8 of the model bench's gamma runs (extraction), because 1/gamma is linear in the trim "
        "capacitance. Mismatch samples show a range.",
        "",
        corner_table("Codes", trim_steps(found)),
        "",
    ]


# KEY PARAMETERS
def typical(values):
    """The value at tt without mismatch, or the mean over tt's mismatch samples."""
    if "tt" in values:
        return values["tt"]
    samples = [value for where, value in values.items() if where.startswith("tt_sample")]
    return float(np.mean(samples)) if samples else math.nan


def span(values, digits, scale=1.0):
    """Min, typ and max cells of one figure over every corner and sample; typ alone for a single run."""
    if len(values) == 1:
        return ["", f"{next(iter(values.values())) * scale:.{digits}f}", ""]
    cells = [min(values.values()), typical(values), max(values.values())]
    return [f"{value * scale:.{digits}f}" if math.isfinite(value) else "" for value in cells]


def runs_text(values):
    """Where a figure ran: its one corner, or how many corners."""
    if len(values) == 1:
        return next(iter(values))
    return f"{len(values)} corners"


def offset_statistics(found):
    """Mean, sample standard deviation and the mean +/- 3 sigma band of the comparator offset, in mV.

        mean = sum(x_i) / n,   sigma = sqrt( sum (x_i - mean)^2 / (n - 1) ),   band = mean -/+ 3 sigma
    """
    offsets = np.array(list(found.values("whinchat", "spec", "comparator_offset").values()))
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    return offsets, mean, sigma


def key_parameters(found, root=ROOT):
    corners = tomllib.loads((root / "signoff" / "whinchat.limits.toml").read_text())["corner"]
    supplies, temperatures = [corner["vdd"] for corner in corners], [corner["temp"] for corner in corners]
    nominal_corner = next(corner for corner in corners if corner["name"] == "tt")
    attenuation = nominal(found.values("whinchat", "record", "attenuation"))
    clip = {where: value * sizing.FULL_SCALE for where, value in attenuation.items()}
    upper = nominal(found.values("whinchat", "record", "analog_power_uw"))
    lower = nominal(found.values("whinchat", "record_mirror", "analog_power_uw"))
    level, code, worst_power = max(sweeps.power_curve(found), key=lambda point: point[2])
    on_transistors = sweeps.spectrum_result(found)
    sndr = found.values("whinchat", "model", "sndr_db")
    sfdr = found.values("whinchat", "model", "sfdr_db")
    offsets, mean, sigma = offset_statistics(found)
    area = found.value("floorplan", "floorplan", "core_area_um2", "")
    count = len(corners)
    rows = [
        ("Resolution", ["", "10", ""], "bit", "", "design"),
        ("Conversion rate", ["", f"{RATE / 1e6:g}", ""], "MS/s", "48 MHz clock, 24 cycles a conversion", "design"),
        ("Analog supply vdd", [f"{min(supplies):g}", f"{nominal_corner['vdd']:g}", f"{max(supplies):g}"], "V",
         f"the specification's {count} corners", "specification"),
        ("Temperature", [f"{min(temperatures):g}", f"{nominal_corner['temp']:g}", f"{max(temperatures):g}"], "°C",
         "", "specification"),
        ("Full scale, differential", ["", f"{sizing.FULL_SCALE:g}", ""], "Vpp", "2 x vrefp, nominal", "design"),
        ("Clip level, differential", span(clip, 2), "Vpp", f"a x 3.2 Vpp from the record's gain, {runs_text(clip)}",
         "extraction"),
        ("Analog power, upper half", span(upper, 1), "uW", f"record, 60 kHz at -1 dBFS, {runs_text(upper)}",
         "extraction"),
        ("Analog power, lower half", span(lower, 1), "uW", f"mirrored record, {runs_text(lower)}", "extraction"),
        ("Analog power, worst static level", ["", f"{worst_power:.1f}", ""], "uW",
         f"tt, {level:+.2f} V (code {code:.0f}) of {len(sweeps.LEVELS_V)} levels", "extraction"),
        ("SNDR, model", span(sndr, 1), "dB",
         f"-1 dBFS at 94.97 kHz after trim, {len(sndr)} runs over {count} corners and their seeds", "model"),
        ("SNDR, transistors", ["", f"{on_transistors['sndr_db']:.1f}", ""], "dB",
         f"tt, {sweeps.SAMPLES} samples at -1 dBFS, {sweeps.FREQUENCY / 1e3:.2f} kHz", "extraction"),
        ("SFDR, model", span(sfdr, 1), "dB", "as SNDR, model", "model"),
        ("SFDR, transistors", ["", f"{on_transistors['sfdr_db']:.1f}", ""], "dB", "as SNDR, transistors",
         "extraction"),
        ("Comparator offset", [f"{offsets.min():.1f}", f"{mean:.1f}", f"{offsets.max():.1f}"], "mV",
         f"tt, {offsets.size} seeds, sigma {sigma:.1f} mV", "extraction"),
        ("Core area", ["", f"{area / 1e6:.4f}", ""], "mm²", "the four analog leaves as placed in the floorplan",
         "layout"),
    ]
    lines = ["| Parameter | Min | Typ | Max | Unit | Conditions | From |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {name} | {' | '.join(cells)} | {unit} | {conditions} | {source} |"
              for name, cells, unit, conditions, source in rows]
    return "\n".join(lines)


# THE CONVERTER ON TRANSISTORS
def spectrum_dbfs(codes):
    """Power of each bin against a full-scale sine, 10 log10(P_k / ((CODES/2)^2 (N/2)^2 2))."""
    power, _ = spectrum.power_spectrum(codes)
    full_scale_power = (sizing.CODES / 2) ** 2 * (len(codes) / 2) ** 2 * 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale_power)


def sweep_plots(found, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    metadata = {"Software": None}
    result = sweeps.spectrum_result(found)
    frequency_khz = np.arange(sweeps.SAMPLES // 2 + 1) * sweeps.RATE / sweeps.SAMPLES / 1e3
    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for axis, codes, label, sndr, sfdr in (
            (axes[0], result["codes"], "Transistors (extraction)", result["sndr_db"], result["sfdr_db"]),
            (axes[1], result["model_codes"], "Model, same samples", result["model_sndr_db"], result["model_sfdr_db"])):
        axis.plot(frequency_khz, spectrum_dbfs(codes), linewidth=0.8, marker=".", markersize=3)
        axis.set(xlabel="Frequency (kHz)", xlim=(0, sweeps.RATE / 2e3), ylim=(-100, 5),
                 title=f"{label}\nSNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
        axis.title.set_fontsize(8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Power (dBFS)")
    figure.tight_layout()
    figure.savefig(folder / "transistor_spectrum.png", dpi=100, metadata=metadata)
    pyplot.close(figure)

    curve = sweeps.power_curve(found)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.0))
    axis.plot([point[0] for point in curve], [point[2] for point in curve], marker="o", markersize=3)
    axis.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Static differential input (V)", ylabel="Analog power (uW)", ylim=(0, 65),
             title="Analog supply and reference power at tt, 1.8 V, static input (extraction)")
    axis.title.set_fontsize(8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "power_curve.png", dpi=100, metadata=metadata)
    pyplot.close(figure)


def spectrum_section(found):
    result = sweeps.spectrum_result(found)
    commit = found.value("spectrum", "run", "commit", "")
    return [
        "## Spectrum on transistors",
        "",
        f"`make spectrum` ran on commit {commit}: {sweeps.SAMPLES} samples of a coherent -1 dBFS tone of "
        f"{sweeps.TONE_CYCLES} cycles ({sweeps.FREQUENCY / 1e3:.3f} kHz) at tt on the core with all four leaves "
        f"extracted, as {sweeps.CHUNKS} chunks of {sweeps.CHUNK} consecutive samples, each converted from its own "
        "reset with the control in Verilator. The first two conversions of each chunk are full searches, as after "
        "any reset. The model converts the same samples, each chunk from a reset, with its parameters from block "
        "runs at tt made by the first chunk, and noise off. A 128-sample record resolves SNDR only to its few bins, "
        "so these figures show agreement with the model rather than the converter's noise floor, which the "
        "model's 8192-sample records give.",
        "",
        "| Figure | Transistors | Model |",
        "|---|---|---|",
        f"| SNDR | {result['sndr_db']:.2f} dB | {result['model_sndr_db']:.2f} dB |",
        f"| SFDR | {result['sfdr_db']:.2f} dB | {result['model_sfdr_db']:.2f} dB |",
        f"| Codes within 1 LSB of the other | {result['agreeing']} of {sweeps.SAMPLES} | |",
        f"| Largest code difference | {result['largest_difference']} LSB | |",
        "",
        "![Spectrum on transistors and in the model](transistor_spectrum.png)",
        "",
    ]


def power_section(found):
    curve = sweeps.power_curve(found)
    commit = found.value("power_sweep", "run", "commit", "")
    level, code, worst_power = max(curve, key=lambda point: point[2])
    lines = [
        f"`make power-sweep` ran the record with static inputs at {len(curve)} levels across the range at tt on "
        f"commit {commit} (extraction). Each figure is the analog supply and reference power over the record's four "
        "conversions, the first two of which are full searches.",
        "",
        "| Differential input | Mean code | Power |",
        "|---|---|---|",
    ]
    lines += [f"| {point[0]:+.2f} V | {point[1]:.1f} | {point[2]:.1f} uW |" for point in curve]
    lines += [
        "",
        f"The worst level is {level:+.2f} V (code {code:.0f}), at {worst_power:.1f} uW.",
        "",
        "![Power across the range](power_curve.png)",
        "",
    ]
    return lines


def layout_section(found):
    leaves = [("sampling_switch", "frontend"), ("comparator", "frontend"), ("cdac_array", "cdac"),
              ("dac_drivers", "cdac")]
    lines = [
        "## Layout",
        "",
        "All four analog leaves are drawn, and each passes DRC (KLayout's deck and Magic's full rules) and LVS in "
        "its configuration. The core picture places them as in the floorplan (whinchat/floorplan.py), from which "
        "the core's own wires are estimated.",
        "",
        "| Leaf | Configuration | Area |",
        "|---|---|---|",
    ]
    lines += [f"| {cell} | {configuration} | {found.value(configuration, 'report', f'{cell}.area_um2', ''):,.0f} um² |"
              for cell, configuration in leaves]
    width = found.value("floorplan", "floorplan", "core_width_um", "")
    height = found.value("floorplan", "floorplan", "core_height_um", "")
    area = found.value("floorplan", "floorplan", "core_area_um2", "")
    lines += [
        f"| core, with route channels | floorplan | {area:,.0f} um² ({width:.1f} x {height:.1f} um) |",
        "",
        "| Core wire | Length | Capacitance to vss |",
        "|---|---|---|",
    ]
    for net in ("topp", "topn", "comp_clk", "dec", "sample"):
        lines.append(f"| {net} | {found.value('floorplan', 'floorplan', f'wire_{net}_um', ''):.1f} um | "
                     f"{found.value('floorplan', 'floorplan', f'wire_{net}_ff', ''):.2f} fF |")
    lines += ["", "![The four leaves placed as in the floorplan](core_layout.png)", ""]
    return lines


# THE DOCUMENT
def nominal(values):
    return {where: value for where, value in values.items() if where in CORNERS}


def corner_table(header, columns):
    """A table with a column a corner; columns holds (label, {corner: text})."""
    lines = ["| " + " | ".join([header, *CORNERS]) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, cells in columns:
        lines.append("| " + " | ".join([label, *(cells.get(corner, "") for corner in CORNERS)]) + " |")
    return "\n".join(lines)


def by_corner(values, text):
    """Per corner, the text of its nominal value, or of the range over its mismatch samples."""
    cells = {}
    for corner in CORNERS:
        found = [value for where, value in values.items() if at_corner(where, corner)]
        if found:
            low, high = text(min(found)), text(max(found))
            cells[corner] = low if low == high else f"{low} to {high}"
    return cells


def render(commit, found, curves, root=ROOT):
    pending = pending_keys(root)
    locked = locked_names(root)
    whinchat_rows = configuration_rows(root / "signoff" / "whinchat.toml")
    verdicts = {name: found.value(name, "run", "verdict", "") for name in CONFIGURATIONS}
    attenuation = nominal(found.values("whinchat", "record", "attenuation"))
    power_upper = found.value("whinchat", "record", "analog_power_uw", "tt")
    power_lower = found.value("whinchat", "record_mirror", "analog_power_uw", "tt")

    text = [HEADER, "# whinchat datasheet", ""]
    text += [
        "whinchat is a 10-bit, 2 MS/s differential predictive SAR ADC on SKY130. Each conversion presets a 10-bit "
        "subtraction array to 2D(n-1) - D(n-2), resolves the prediction error with six decisions on an error array "
        "behind a bridge capacitor, and falls back to a full ten-step search when the error leaves the window of "
        "±20 codes. A 4-bit trim on each bridge node sets the bridge ratio gamma, and the error model chooses the "
        "trim code from gamma measured on the extracted array.",
        "",
        f"Every figure below comes from one sign-off run of commit {commit}: `signoff run` on "
        + ", ".join(f"signoff/{name}.toml ({verdicts[name]})" for name in CONFIGURATIONS)
        + ", whose figures are kept in doc/figures.csv, or from the make target that the section names. The "
        "column From says whether a figure comes from the model, a schematic or the extraction. Extraction means "
        "the C-only extraction of all four drawn analog leaves (sampling switches, DAC array, DAC drivers and "
        "comparator), with the core's own wires estimated from its floorplan and the kit's interface cells as "
        "schematics. The model figures come from the error model with its parameters from block runs on that "
        "extraction at the same corner and mismatch sample.",
        "",
        "## Key parameters",
        "",
        "Min and max are over every corner and mismatch sample that the figure names; typ is tt without "
        "mismatch, or the mean over tt's mismatch samples where the figure is a mismatch figure.",
        "",
        key_parameters(found, root),
        "",
        "## Specification",
        "",
        "Rows of the specification, worst over every corner and mismatch sample that the row names.",
        "",
        rows_table(found, "whinchat", [row for row in whinchat_rows if row["name"] in locked], pending),
        "",
        "## Project rows",
        "",
        "Rows that the project holds beside the specification's, on the blocks, the mirrored record, the "
        "array and drivers alone (cdac), the crossed corners (crossings) and the drawn switch pair and "
        "comparator alone (frontend).",
        "",
        rows_table(found, "whinchat", [row for row in whinchat_rows if row["name"] not in locked], pending),
        "",
        "The drawn cells alone, in signoff/cdac.toml:",
        "",
        rows_table(found, "cdac", configuration_rows(root / "signoff" / "cdac.toml"), pending),
        "",
        "The block benches at the crossed corners, in signoff/crossings.toml:",
        "",
        rows_table(found, "crossings", configuration_rows(root / "signoff" / "crossings.toml"), pending),
        "",
        "The drawn switch pair and comparator alone, in signoff/frontend.toml:",
        "",
        rows_table(found, "frontend", configuration_rows(root / "signoff" / "frontend.toml"), pending),
        "",
        "## Input range",
        "",
        "The converter's own full scale is a x 3.2 Vpp differential, where a is the subtraction array's share of "
        "the top plate. The record reads a from its gain at every corner (extraction), and the model's block "
        "runs read it from the bit weights.",
        "",
        corner_table("Corner", [
            ("a, record", {corner: f"{value:.3f}" for corner, value in attenuation.items()}),
            ("a, model block runs", by_corner(found.values("whinchat", "model", "attenuation_blocks"),
                                              lambda value: f"{value:.3f}")),
            ("Clip level, Vpp", {corner: f"{value * sizing.FULL_SCALE:.2f}" for corner, value in attenuation.items()}),
            ("Lowest model code", by_corner(found.values("whinchat", "model", "code_lowest"),
                                            lambda value: f"{value:.0f}")),
            ("Highest model code", by_corner(found.values("whinchat", "model", "code_highest"),
                                             lambda value: f"{value:.0f}")),
        ]),
        "",
        "The model's codes are the lowest and the highest of the 95 kHz record. An input beyond the clip level "
        "gives code 0 or 1023.",
        "",
        "An input step that leaves the input more than about 550 codes from its preset gives one wrong code. The "
        "preset then drives a top plate beyond the rails, where the off sampling switch conducts, and the "
        "comparator's input pair and the switch see more than 1.95 V until the full search starts. Tones below "
        "100 kHz within full scale stay far from this.",
        "",
        "## Power",
        "",
        "Analog supply and reference power at tt and 1.8 V over 96 cycles of the 60 kHz record, control logic "
        "excluded (extraction). A code below mid clears the MSB that track set, so the lower half of the range "
        "draws more reference charge, and the power of the converter is the larger figure.",
        "",
        "| Half of the range | Bench | Codes | Power |",
        "|---|---|---|---|",
        f"| Upper | record | {codes_text(found, 'record')} | {power_upper:.1f} uW |",
        f"| Lower | record_mirror | {codes_text(found, 'record_mirror')} | {power_lower:.1f} uW |",
        "",
        f"The converter draws {max(power_upper, power_lower):.1f} uW on the records, against the specification's "
        "60 uW and its 30 uW stretch.",
        "",
        *power_section(found),
        "## Bridge ratio and trim",
        "",
        "gamma is measured on the extracted array at code 8, the model chooses the trim code whose gamma lies "
        "nearest 1, and gamma is measured again at that code (gamma bench).",
        "",
        corner_table("Corner", [
            ("gamma at code 8", by_corner(found.values("whinchat", "gamma", "gamma_code8"), lambda v: f"{v:.4f}")),
            ("Trim code, gamma bench", by_corner(found.values("whinchat", "gamma", "trim_code"), lambda v: f"{v:.0f}")),
            ("gamma after trim", by_corner(found.values("whinchat", "gamma", "gamma_trimmed"), lambda v: f"{v:.4f}")),
            ("Trim code, model bench", by_corner(found.values("whinchat", "model", "trim_code"), lambda v: f"{v:.0f}")),
            ("Reach of code 0", reach(found, 0)),
            ("Reach of code 15", reach(found, 15)),
        ]),
        "",
        "Mismatch samples show a range. The reach is gamma at code 0 or 15 against gamma at code 8, from the "
        "measured codes 0, 1, 2, 4 and 8, because 1/gamma is linear in the trim capacitance. A trim step lowers "
        "gamma by about "
        f"{found.value('whinchat', 'gamma', 'trim_step_pct_b0', 'tt'):.2f}% at tt.",
        "",
        trim_reach(found),
        *calibration_section(found, commit),
        "## Error model",
        "",
        "The model runs the control's search over the sampled input, with the switch's transfer and aperture, "
        "kT/C, each bit's and error element's weight, gamma at the trim code, and the comparator's offset and "
        "noise. The model leaves the DAC's settling out. The comparator noise is an estimate from .noise, "
        "because ngspice has no periodic noise analysis. The model is compared with the transistors on the record's own samples at the nominal "
        "corners (model_agreement). At a mismatch sample the block runs, being decks of their own, draw other "
        "mismatch than the record, so no comparison is made there. The plots below rebuild the model from "
        f"the figures that the model bench printed at the sample of the lowest SNDR ({curves['where']}).",
        "",
        corner_table("Corner", [
            ("SNDR, dB", by_corner(found.values("whinchat", "model", "sndr_db"), lambda v: f"{v:.1f}")),
            ("SFDR, dB", by_corner(found.values("whinchat", "model", "sfdr_db"), lambda v: f"{v:.1f}")),
            ("Comparator noise estimate, uV", by_corner(
                found.values("whinchat", "model", "comparator_noise_estimate_uv"), lambda v: f"{v:.0f}")),
            ("kT/C, uV", by_corner(found.values("whinchat", "model", "ktc_noise_uv"), lambda v: f"{v:.0f}")),
        ]),
        "",
        "![Spectrum](model_spectrum.png)",
        "",
        "![DNL and INL](model_linearity.png)",
        "",
        "![SNDR against frequency and level](model_sndr.png)",
        "",
        f"DNL lies within ±{np.max(np.abs(curves['dnl'])):.2f} LSB and INL within "
        f"±{np.max(np.abs(curves['inl'])):.2f} LSB at that sample. Above the clip level SNDR falls, because "
        "the codes saturate.",
        "",
        *spectrum_section(found),
        "## Stability and start-up",
        "",
        "The design has no feedback amplifier and no self-biased block, so no stability or start-up row "
        "applies. The bootstrapped switches start in the record's first conversion after the supply ramp.",
        "",
        *layout_section(found),
    ]
    return "\n".join(text)


def reach(found, code):
    cells = {}
    for corner in CORNERS:
        measured = {trim: found.value("whinchat", "gamma", f"gamma_code{trim}", corner) for trim in model.MEASURED_TRIMS}
        cells[corner] = f"{(model.gamma_of_trim(measured, code) / measured[model.TRIM_MID] - 1) * 100:+.1f}%"
    return cells


def codes_text(found, bench):
    return ", ".join(f"{found.value('whinchat', bench, f'code{index}', 'tt'):.0f}" for index in range(1, 5))


def trim_reach(found):
    """The bridge redrawn for gamma of about 0.96 and 1.04 at code 8, and trimmed (design review R8)."""
    runs = {}
    for row in found.rows:
        if match := TRIM_REACH_LABEL.fullmatch(row["configuration"]):
            runs[row["configuration"]] = int(match[1])
    if not runs:
        raise figures.FiguresError("the figures hold no run of make trim-reach")
    runs = dict(sorted(runs.items(), key=lambda item: item[1]))
    commits = sorted({found.value(label, "run", "commit", "") for label in runs})
    lines = ["Design review R8 asks whether the trim reaches far enough. `make trim-reach` redraws the bridge "
             f"with {' and '.join(str(units) for units in runs.values())} units in a copy and runs the gamma bench "
             "on each extraction (run on commit " + " and ".join(commits) + "):", "",
             "| Bridge units | Corner | gamma at code 8 | Trim code | gamma after trim | Error after trim |",
             "|---|---|---|---|---|---|"]
    misses = []
    for label, units in runs.items():
        for corner in TRIM_REACH_CORNERS:
            gamma8 = found.value(label, "gamma", "gamma_code8", corner)
            trim = found.value(label, "gamma", "trim_code", corner)
            trimmed = found.value(label, "gamma", "gamma_trimmed", corner)
            error = found.value(label, "gamma", "trimmed_error_pct", corner)
            lines.append(f"| {units} | {corner} | {gamma8:.4f} | {trim:.0f} | {trimmed:.4f} | {error:.2f}% |")
            if error > 0.5:
                misses.append(f"{units} units at {corner} (gamma {gamma8:.3f} at code 8, {error:.2f}% left at code "
                              f"{trim:.0f})")
    lines.append("")
    if misses:
        lines += ["The trim misses 0.5% only where gamma at code 8 lies beyond its reach, with "
                  + " and ".join(misses) + ".", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", default="doc/figures.csv")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone")
    arguments = parser.parse_args()
    commit, rows = figures.read(arguments.figures)
    found = figures.Figures(rows)
    curves = model_curves(found)
    Path(arguments.output).write_text(render(commit, found, curves))
    if not arguments.no_plots:
        plots(curves, Path(arguments.output).parent)
        sweep_plots(found, Path(arguments.output).parent)
        settling = calibration_curves(found)
        if settling is not None:
            calibration_plot(settling, Path(arguments.output).parent)


if __name__ == "__main__":
    main()
