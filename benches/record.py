import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from whinchat import blocks, measure, model, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "whinchat_cosim.so"
CORE = ROOT / "cells" / "whinchat_core.spice"

PERIOD = 1 / 48e6
CYCLES = 24
CONVERSIONS = 4
AMPLITUDE = sizing.FULL_SCALE / 2 * 10 ** (-1 / 20)  # differential peak, -1 dBFS
RAMP = 200e-9
SETTLE = 1e-6
CLOCK_START = 1.1e-6  # the clock starts shortly before reset ends, so the settling microsecond costs no steps
TRIM = 8
CALIBRATION_CONVERSION = 3  # the first predicted conversion after reset
RESULT_CYCLE = 22
FULL_FIRST_CYCLE = 12
PRESET_CYCLE = 6
ERROR_LAST_CYCLE = 11

# CONTROL OUTPUT TIMING
# From the routed control at its slow Liberty corner (flow bench, ss, 1.6 V, 100 C). The latest DAC output,
# sub after the falling edge, is at its midpoint 2.51 ns after clk, and no DAC output's 20-80% edge exceeds
# 0.21 ns. d_cosim's delay runs to the start of the bridge's ramp, so it is half a ramp short of 2.51 ns.
CONTROL_EDGE = 0.35e-9
CONTROL_DELAY = 2.51e-9 - CONTROL_EDGE / 2

# STEP CONTROL
# With any XSPICE 'A' device in the circuit, ngspice lowers trtol from its default of 7 to 1 (its log says
# "Reducing trtol to 1"), which nearly doubled the points of the record. xtrtol keeps 7. KLU, ngspice's
# sparse solver for large circuits, came with it; the record's codes did not move (Design failures, Record bench).
TRTOL = 7

# CO-SIMULATED CONTROL
# d_cosim passes 32 output bits at most, so dvalid and fallback stay inside: the code is read in its fixed
# result cycle, and a conversion fell back when comp_en is high in the first cycle of the full search.
SUB = [f"sub{bit}" for bit in range(9, -1, -1)]
ERR = [f"err{bit}" for bit in range(5, -1, -1)]
TRIM_CODE = [f"trim_code{bit}" for bit in range(3, -1, -1)]
INPUTS = ["clk", "rst_n", "decision", "calibrate", *[f"trim{bit}" for bit in range(3, -1, -1)]]
OUTPUTS = ["sample", "comp_en", *SUB, *ERR, *TRIM_CODE, *[f"dout{bit}" for bit in range(9, -1, -1)]]
TO_CORE = ["sample", *SUB, *ERR, *TRIM_CODE]
EXTREMES = ["topp", "topn", "xarray.bridgep", "xarray.bridgen"]
SAVED = ["clk", "core_sample", "comp_en", *[f"dout{bit}" for bit in range(10)], "vinp", "vinn",
         "vdd", "vrefp", "vrefn", "i(vsupply)", "i(vreference_p)", "i(vreference_n)"]
SEARCH_SAVED = [*SUB, *ERR, "decision"]


def timing(conversions=CONVERSIONS):
    """Reset, the first conversion's track edge and the end of the run."""
    reset = CLOCK_START + math.ceil((RAMP + SETTLE - CLOCK_START) / PERIOD) * PERIOD + PERIOD / 2
    first_edge = reset + PERIOD / 2
    end = first_edge + conversions * CYCLES * PERIOD + 10e-9
    return reset, first_edge, end


def input_sources(frequency, first_phase, sampling, level):
    """A -1 dBFS sine whose phase at the first sample is first_phase, or a static differential level."""
    if level is not None:
        return ["* STATIC INPUT", f"vsine_p sine_p 0 {0.8 + level / 2:.6f}", f"vsine_n sine_n 0 {0.8 - level / 2:.6f}"]
    phase = first_phase - 360 * frequency * sampling
    return ["* INPUT AT -1 DBFS",
            f"vsine_p sine_p 0 sin(0.8 {AMPLITUDE / 2:.6g} {frequency:g} 0 0 {phase:.6f})",
            f"vsine_n sine_n 0 sin(0.8 {-AMPLITUDE / 2:.6g} {frequency:g} 0 0 {phase:.6f})"]


def deck(setting, vdd, frequency, first_phase, conversions=CONVERSIONS, level=None, calibrate=False):
    reset, first_edge, end = timing(conversions)
    saved = SAVED + (SEARCH_SAVED if calibrate else [])
    sampling = first_edge + 5 * PERIOD
    lines = [
        f"* whinchat record at {setting.corner}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {CORE}",
        "",
        "* SUPPLIES, RAMPED WITH RESET LOW",
        f"vsupply supply 0 pwl(0 0 10n 0 {10e-9 + RAMP:.4g} {{vdd}})",
        "rsupply supply supply_l 10",
        "lsupply supply_l vdd 1n",
        f"vdigital digital 0 pwl(0 0 10n 0 {10e-9 + RAMP:.4g} {{vdd}})",
        "rdigital digital digital_l 10",
        "ldigital digital_l vdd_dig 1n",
        f"vreference_p reference_p 0 pwl(0 0 10n 0 {10e-9 + RAMP:.4g} {{vref}})",
        "rreference_p reference_p reference_p_l 10",
        "lreference_p reference_p_l vrefp 1n",
        "vreference_n reference_n 0 0",
        "rreference_n reference_n reference_n_l 10",
        "lreference_n reference_n_l vrefn 1n",
        "",
        *input_sources(frequency, first_phase, sampling, level),
        "rsine_p sine_p vinp 50",
        "rsine_n sine_n vinn 50",
        "",
        "* CLOCK AND RESET",
        f"vclock clock_s 0 pulse(0 {{vdd}} {CLOCK_START - 0.1e-9:.6g} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.6g} {PERIOD:.6g})",
        "rclock clock_s clock_in 50",
        "xclock_buffer clock_in 0 0 vdd_dig vdd_dig clk sky130_fd_sc_hd__clkbuf_4",
        "xclock_inverter clk 0 0 vdd_dig vdd_dig clk_b sky130_fd_sc_hd__clkinv_2",
        f"vreset reset_s 0 pwl(0 0 {reset:.6g} 0 {reset + 0.2e-9:.6g} {{vdd}})",
        "rreset reset_s rst_n 50",
        "",
        "* HOST PINS",
        "vpin_high pin_high_s 0 {vdd}",
        "rpin_high pin_high_s pin_high 50",
        "vpin_low pin_low_s 0 0",
        "rpin_low pin_low_s pin_low 50",
        "",
        "* CONTROL IN VERILATOR",
        f".model to_logic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 "
        f"t_rise={CONTROL_EDGE:.3g} t_fall={CONTROL_EDGE:.3g})",
        f".model control d_cosim(simulation=\"./whinchat_cosim.so\" delay={CONTROL_DELAY:.3g})",
        "abridge_clk [clk] [d_clk] to_logic",
        "abridge_reset [rst_n] [d_rst_n] to_logic",
        "abridge_decision [decision] [d_decision] to_logic",
        "abridge_calibrate [" + ("pin_high" if calibrate else "pin_low") + "] [d_calibrate] to_logic",
        *[f"abridge_trim{bit} [{'pin_high' if TRIM >> bit & 1 else 'pin_low'}] [d_trim{bit}] to_logic"
          for bit in range(3, -1, -1)],
        "acontrol [" + " ".join(f"d_{name}" for name in INPUTS) + "] [" + " ".join(f"d_{name}" for name in OUTPUTS)
        + "] null control",
    ]
    lines += [f"abridge_{name} [d_{name}] [{name}] from_logic" for name in OUTPUTS]
    lines += ["", "* INTERFACE CELLS ON VDD_DIG"]
    lines += [f"xbuffer_{name} {name} 0 0 vdd_dig vdd_dig core_{name} sky130_fd_sc_hd__buf_2" for name in TO_CORE]
    lines += [
        "xbuffer_comp_en comp_en 0 0 vdd_dig vdd_dig core_comp_en sky130_fd_sc_hd__buf_2",
        "xclock_gate clk_b core_comp_en 0 0 vdd_dig vdd_dig comp_clk sky130_fd_sc_hd__dlclkp_1",
        "xbuffer_decision core_dec 0 0 vdd_dig vdd_dig decision sky130_fd_sc_hd__buf_1",
        "",
        "* CORE",
        "xcore vinp vinn vrefp vrefn vdd 0 core_sample comp_clk " + " ".join(f"core_{name}" for name in TO_CORE[1:])
        + " core_dec whinchat_core",
        "",
        ".option klu",
        ".control",
        f"set xtrtol={TRTOL}",
        "save " + " ".join(saved) + " " + " ".join(f"xcore.{node}" for node in EXTREMES),
        f"tran 0.5n {end:.6g}",
        *[f"meas tran {kind}_{node.replace('.', '_')} {kind} v(xcore.{node}) from={sampling:.6g} to={end:.6g}"
          for node in EXTREMES for kind in ("min", "max")],
        "set wr_singlescale",
        "wrdata record.dat " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def conversion_starts(data, vdd, conversions):
    """The clk edge that starts each conversion's track, from the first track after reset."""
    time, half = data["time"], vdd / 2
    track_starts = measure.crossings(time, data["core_sample"], half, True)
    edges = measure.crossings(time, data["clk"], half, True)
    if not len(track_starts) or not np.any(edges < track_starts[0]):
        raise spice.SimulationError("no clock edge starts a track")
    start = edges[edges < track_starts[0]][-1]
    starts = start + np.arange(conversions) * CYCLES * PERIOD
    if starts[-1] + CYCLES * PERIOD > time[-1]:
        raise spice.SimulationError(f"the run ends before conversion {conversions} does")
    return starts


def level_at(data, name, instants, half):
    return (np.interp(instants, data["time"], data[name]) > half).astype(int)


def code_at(data, names, instants, half):
    """The code on the lines names, most significant first, at each instant."""
    return sum(level_at(data, name, instants, half) << bit for bit, name in zip(range(len(names) - 1, -1, -1), names))


def results(data, vdd, conversions=CONVERSIONS):
    time, half = data["time"], vdd / 2
    starts = conversion_starts(data, vdd, conversions)
    track_ends = measure.crossings(time, data["core_sample"], half, False)
    track_ends = track_ends[track_ends > starts[0]]
    if len(track_ends) < conversions:
        raise spice.SimulationError(f"{len(track_ends)} samples, not {conversions}")
    stop = starts[0] + conversions * CYCLES * PERIOD

    instants = track_ends[:conversions]
    difference = data["vinp"] - data["vinn"]
    inputs = np.interp(instants, time, difference)
    reads = starts + (RESULT_CYCLE + 0.5) * PERIOD
    codes = code_at(data, [f"dout{bit}" for bit in range(9, -1, -1)], reads, half).tolist()
    fallback = level_at(data, "comp_en", starts + (FULL_FIRST_CYCLE + 0.5) * PERIOD, half).tolist()

    power = 0.0
    for pin, source in (("vdd", "i(vsupply)"), ("vrefp", "i(vreference_p)"), ("vrefn", "i(vreference_n)")):
        power += measure.average_power(time, data[pin], -data[source], starts[0], stop)
    window = (time >= starts[0]) & (time <= stop)
    return {
        "codes": codes,
        "fallback": fallback,
        "inputs": inputs,
        "slopes": blocks.slopes_before(time, difference, instants),
        "analog_power_uw": power * 1e6,
        "vdd_lowest_v": float(np.min(data["vdd"][window])),
    }


def calibration_search(data, vdd, conversion):
    """S, E and D_f of one conversion, from the DAC lines and the decision.

    S is the preset held in the first error trial and D_f the code that the full search gives. The error
    search keeps the last trial's bits, less its lowest bit when the last decision rejects it, so
    E = sum of the weights of err at the last error trial, less 1 when that decision is 0.
    """
    half = vdd / 2
    start = conversion_starts(data, vdd, conversion)[conversion - 1]
    preset = int(code_at(data, SUB, [start + (PRESET_CYCLE + 0.5) * PERIOD], half)[0])
    last_trial = int(code_at(data, ERR, [start + (ERROR_LAST_CYCLE + 0.5) * PERIOD], half)[0])
    # The latch holds the decision from the end of evaluation to the next rising edge.
    kept = int(level_at(data, "decision", [start + (ERROR_LAST_CYCLE + 1) * PERIOD - 1e-9], half)[0])
    error = model.error_sum(last_trial) - (0 if kept else 1)
    code = int(code_at(data, [f"dout{bit}" for bit in range(9, -1, -1)],
                       [start + (RESULT_CYCLE + 0.5) * PERIOD], half)[0])
    return {"preset": preset, "error": error, "full_code": code}


def fit(found):
    """Code error after offset and gain removed, and the top-plate attenuation a from the gain."""
    gain = np.polyfit(found["inputs"], found["codes"], 1)[0]
    return measure.code_error(found["inputs"], found["codes"]), sizing.CODES / sizing.FULL_SCALE / gain


def simulate(setting, vdd, frequency=60e3, phase=27.5, conversions=CONVERSIONS, level=None, minutes=30,
             calibrate=False):
    """One run of the core; the results, with the top-plate and bridge-node extremes after the first sample."""
    if not LIBRARY.is_file():
        raise spice.SimulationError(f"{LIBRARY} is missing; run make cosim")
    link = setting.folder / LIBRARY.name
    link.unlink(missing_ok=True)
    link.symlink_to(LIBRARY)
    output = spice.run(setting.folder, "record", deck(setting, vdd, frequency, phase, conversions, level, calibrate),
                       minutes)
    names = [f"{kind}_{node.replace('.', '_')}" for node in EXTREMES for kind in ("min", "max")]
    data = spice.table(setting.folder / "record.dat", SAVED + (SEARCH_SAVED if calibrate else []))
    found = results(data, vdd, conversions)
    found["extremes"] = spice.values(output, names)
    if calibrate:
        found["calibration"] = calibration_search(data, vdd, CALIBRATION_CONVERSION)
    return found


def supply_of_corner():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise spice.SimulationError("SIGNOFF_VDD is not set")
    return vdd


def print_run(found):
    """Codes, power and node extremes, as every use of the record prints them."""
    for index, (code, fallback) in enumerate(zip(found["codes"], found["fallback"]), 1):
        print(f"code{index} = {code}")
        print(f"fallback{index} = {fallback}")
    extremes = found["extremes"]
    print(f"analog_power_uw = {found['analog_power_uw']:.3f}")
    print(f"vdd_lowest_v = {found['vdd_lowest_v']:.4f}")
    print(f"top_lowest_v = {min(extremes['min_topp'], extremes['min_topn']):.4f}")
    print(f"top_highest_v = {max(extremes['max_topp'], extremes['max_topn']):.4f}")
    print(f"bridge_lowest_v = {min(extremes['min_xarray_bridgep'], extremes['min_xarray_bridgen']):.4f}")
    print(f"bridge_highest_v = {max(extremes['max_xarray_bridgep'], extremes['max_xarray_bridgen']):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frequency", type=float, default=60e3)
    parser.add_argument("--phase", type=float, default=27.5, help="input phase at the first sample, degrees")
    parser.add_argument("--model", action="store_true", help="run the block runs and the model on the record's samples")
    parser.add_argument("--calibrate", action="store_true", help="calibrate high; the third conversion calibrates")
    arguments = parser.parse_args()
    setting = spice.Setting()
    found = simulate(setting, supply_of_corner(), arguments.frequency, arguments.phase, calibrate=arguments.calibrate)
    code_error, attenuation = fit(found)

    print_run(found)
    print(f"fallbacks_after_prediction = {sum(found['fallback'][2:])}")
    print(f"code_error_lsb = {code_error:.4f}")
    print(f"attenuation = {attenuation:.4f}")
    print(f"clip_vpp = {attenuation * sizing.FULL_SCALE:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    if arguments.calibrate:
        calibration(setting, found)

    # Each deck draws its own mismatch, so at a mismatch sample the block runs would not measure the
    # record's own comparator offset, and the model is compared at the nominal corners alone.
    if arguments.model and blocks.mismatch_on(setting):
        print("record bench: no model agreement at a mismatch sample", file=sys.stderr)
    elif arguments.model:
        agreement(setting, found)


def calibration(setting, found):
    """The calibration conversion's S, E and D_f, and y - gamma E with gamma of the trim pins from the gamma run.

    y = D_f - S holds gamma E plus the quantisation of both searches, so |y - gamma E| stays within a few LSB.
    """
    search = found["calibration"]
    if not found["fallback"][CALIBRATION_CONVERSION - 1]:
        raise spice.SimulationError(f"conversion {CALIBRATION_CONVERSION} ran no full search, so it did not calibrate")
    gamma = blocks.gamma(setting, (TRIM,))[TRIM]
    residue = search["full_code"] - search["preset"]
    print(f"calibration_preset = {search['preset']}")
    print(f"calibration_error = {search['error']}")
    print(f"calibration_full_code = {search['full_code']}")
    print(f"calibration_gamma = {gamma:.6f}")
    print(f"calibration_residual_lsb = {abs(residue - gamma * search['error']):.4f}")


def agreement(setting, found):
    """The model on the record's own samples, noise off, with parameters from block runs at this corner."""
    parameters = blocks.parameters(setting)
    conversions = model.Model(parameters).convert(found["inputs"], found["slopes"])
    codes = [conversion.code for conversion in conversions]
    for index, code in enumerate(codes, 1):
        print(f"model_code{index} = {code}")
    print(f"model_error_lsb = {max(abs(mine - theirs) for mine, theirs in zip(codes, found['codes']))}")
    print(blocks.report(parameters))
    print(f"cpu_s_with_model = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    spice.command(main, "record bench")
