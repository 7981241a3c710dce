import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from whinchat import logic
from whinchat.logic import BenchError

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "whinchat_ctrl.sv"
TOP = "whinchat_ctrl"
SEED = 20240
MINUTES = 10
RESET_CHECKS = 1000  # fewer checks mean the reset sequence was cut short
EXERCISE = {"moves": 2, "returns": 1, "holds": 1}  # least trim activity with calibrate high


def simulators():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")


def cocotb_bench(folder):
    """The control against model.Search in cocotb on Icarus; returns the totals over every case."""
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError:
        raise BenchError("cocotb is not installed; pip install -r requirements.txt") from None

    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)
    build = folder / "cocotb"
    path = os.pathsep.join([str(BENCH), str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True, clean=True,
                     parameters=logic.PARAMETERS, timescale=("1ns", "1ps"), log_file=folder / "cocotb_build.log")
        results = runner.test(test_module="control_bench", hdl_toplevel=TOP, build_dir=build, test_dir=build,
                              seed=SEED, extra_env={"WHINCHAT_LOGIC_SUMMARY": str(summary), "PYTHONPATH": path},
                              log_file=folder / "cocotb.log")
    except RuntimeError as error:
        raise BenchError(f"cocotb on Icarus: {error}; see {folder}") from None

    # A test that raised is a broken bench, not a count of failures.
    try:
        tests, crashed = get_results(Path(results))
    except RuntimeError as error:
        raise BenchError(f"cocotb left no readable results: {error}") from None
    if tests != len(logic.CASES) or crashed:
        raise BenchError(f"{crashed} of {tests} cocotb tests raised; see {folder / 'cocotb.log'}")
    totals, _ = logic.read_summary(summary)
    return totals


def reset_test(folder):
    """The plain Icarus testbench that resets the control in mid-conversion."""
    binary = folder / "reset_test.vvp"
    log = folder / "reset_test.log"
    binary.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_test",
                                  str(BENCH / "reset_test.sv"), str(RTL)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog exited with {compile_run.returncode}: {compile_run.stderr.strip()}")
    try:
        done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the reset test ran out of its {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {log}")
    figures = logic.read_figures(done.stdout, ("checks", "unknown_outputs", "reset_failures"))
    if figures["checks"] < RESET_CHECKS:
        raise BenchError(f"the reset test made {figures['checks']} checks, fewer than {RESET_CHECKS}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulators()

    bench = cocotb_bench(folder)
    reset = reset_test(folder)

    # A bench whose short calibration never moved, returned or held the trim has not compared the trim decision.
    shortfall = sum(max(0, least - bench[name]) for name, least in EXERCISE.items())

    print(f"bench_failures = {bench['failures']}")
    print(f"bench_unknown_outputs = {bench['unknown']}")
    print(f"reset_failures = {reset['reset_failures']}")
    print(f"exercise_shortfall = {shortfall}")
    print(f"failures = {bench['failures'] + reset['reset_failures'] + shortfall}")
    print(f"conversions = {bench['conversions']}")
    print(f"conversions_calibrating = {bench['calibrating']}")
    print(f"trim_moves = {bench['moves']}")
    print(f"trim_returns = {bench['returns']}")
    print(f"trim_holds = {bench['holds']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
