import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIOLATION = re.compile(r"^violation type:", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def figures(text, names):
    """The last 'name = number' line of each name in a report's output; a missing or garbled value fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", text)
        if not matches:
            raise FlowError(f"the report has no value for {name}")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise FlowError(f"{name} reads {matches[-1]!r}")
        found[name] = float(matches[-1])
    return found


def router_violations(report, log):
    """DRC violations left by the detailed router, counted in its report and checked against its log's last count."""
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    counts = ROUTER_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log} holds no violation count of the detailed router")
    listed = len(VIOLATION.findall(report.read_text(errors="replace")))
    if listed != int(counts[-1]):
        raise FlowError(f"{report} lists {listed} violations where the router's log ends at {counts[-1]}")
    return listed


def worst_slack(setup, hold):
    """The smaller of the setup and hold slack at one corner."""
    values = [float(setup), float(hold)]
    if any(value != value for value in values):
        raise FlowError("a slack is not a number")
    return min(values)
