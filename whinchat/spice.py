import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|could not find a valid modelname|unable to open|failed to load|failed!?\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def command(main, name):
    """Run a command bench's main; a failed simulation or measurement exits non-zero, as signoff requires."""
    from whinchat.measure import MeasurementError

    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


class Setting:
    """Where a command bench finds its corner: the files and values that signoff passes in the environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)}; run the bench through signoff")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.temperature_c = float(environment["SIGNOFF_TEMP"]) if environment.get("SIGNOFF_TEMP") else None
        self.seed = int(environment["SIGNOFF_SEED"]) if environment.get("SIGNOFF_SEED") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def run(folder, name, text, minutes=30):
    """Run one ngspice deck in batch mode; return its log. Any error, abort or failed measure raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran out of its {minutes} minutes") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if match := FATAL.search(output):
        raise SimulationError(f"ngspice: {match.group(0).strip()}; see {log}")
    return output


def values(output, names):
    """The last 'name = number' of each name, which must be there; a last line that reads failed fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^{re.escape(name)}[ \t]*=[ \t]*(\S*)", output)
        if not matches:
            raise SimulationError(f"the log has no value for {name}")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise SimulationError(f"the last value of {name} reads {matches[-1]!r}")
        found[name] = float(matches[-1])
    return found


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 1 + len(columns) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {1 + len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    result = {"time": data[:, 0]}
    for index, column in enumerate(columns, 1):
        result[column] = data[:, index]
    return result
