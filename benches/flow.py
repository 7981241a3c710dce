import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from whinchat import flow

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "whinchat_ctrl"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
REPORT = ROOT / "flow" / "report.tcl"
CORES = 4

GROUPS = [("sample", "rise"), ("comp_en", "rise"), ("sub", "rise"), ("err", "rise"), ("sub", "fall"), ("err", "fall"),
          ("trim_code", "rise"), ("dout", "rise"), ("dvalid", "rise"), ("fallback", "rise")]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise flow.FlowError(f"{name} is not set")
    return value


def run(command, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT, env=env, timeout=30 * 60)
    if done.returncode != 0:
        raise flow.FlowError(f"{command[0]} exited with {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    liberty = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    start = time.monotonic()

    # FLOW THROUGH ROUTING
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", "route"], WORK / "make.log")
    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    reports = WORK / "reports" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"

    # TIMING AND LIMITS OF THE ROUTED DESIGN
    settings = dict(os.environ, RESULTS=str(results), SDC=str(SDC),
                    RCX_RULES=f"{flow_home}/platforms/sky130hd/rcx_patterns.rules",
                    SLOW_LIB=str(liberty / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                    FAST_LIB=str(liberty / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT)], WORK / "report.log", settings)

    slack_names = [f"{kind}_slack_{corner}_ns" for corner in ("slow", "fast") for kind in ("setup", "hold")]
    delay_names = [f"output_{name}_{edge}_slow_ns" for name, edge in GROUPS] + ["output_slew_ns"]
    limit_names = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]
    found = flow.figures(output, slack_names + delay_names + limit_names + ["cells", "cell_area_um2", "die_area_um2"])
    routing = flow.router_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in ("slow", "fast"):
        slack = flow.worst_slack(found[f"setup_slack_{corner}_ns"], found[f"hold_slack_{corner}_ns"])
        print(f"slack_{corner}_ns = {slack:.4f}")
    print(f"violations = {routing + sum(int(found[name]) for name in limit_names)}")
    print(f"routing_violations = {routing}")
    for name in slack_names + delay_names + limit_names:
        print(f"{name} = {found[name]:.4f}" if name.endswith("_ns") else f"{name} = {int(found[name])}")
    print(f"cells = {int(found['cells'])}")
    print(f"cell_area_um2 = {found['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {found['die_area_um2']:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
