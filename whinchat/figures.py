import csv
import json
import re
import subprocess
from pathlib import Path

from whinchat.spice import NUMBER

FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
COLUMNS = ["configuration", "bench", "where", "name", "value", "unit", "netlist"]
HEADER = "# Written by whinchat/figures.py (make figures) from the sign-off run of commit {commit}; do not edit.\n"


class FiguresError(ValueError):
    pass


def printed(label, path):
    """Rows of a file of `name = number` lines, such as the floorplan's, under the bench name label."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path} is missing; run its make target first")
    rows = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise FiguresError(f"{path}: {line!r} is not a figure")
        rows.append(dict(configuration=label, bench=label, where="", name=match[1], value=match[2], unit="",
                         netlist=""))
    if not rows:
        raise FiguresError(f"{path} holds no figure")
    return rows


def kept(label, path):
    """The rows of label in an earlier figures file, for a long make target that was not run again."""
    if not Path(path).is_file():
        raise FiguresError(f"{path} is missing")
    _, rows = read(path)
    found = [row for row in rows if row["configuration"] == label]
    if not found:
        raise FiguresError(f"{path} holds no figures of {label}")
    return found


def collect(sources):
    """Rows of COLUMNS from each (label, folder) of a sign-off run or simulation, or (label, file) of figures.

    A file ending in .csv is an earlier figures file, whose rows of that label are kept as they are.

    A folder holds spec/values.csv (each row's value at each corner and sample, and its netlist) and a
    command.log a bench run, in which a command bench prints its figures as `name = number`. A whole run also
    leaves report.json, whose verdict and figures are kept under the bench names 'run' and 'report'. A make
    target's simulation leaves commit.txt, the commit that it ran on, kept as the run's commit.
    """
    rows = []
    for label, folder in sources:
        folder = Path(folder)
        if folder.suffix == ".txt":
            rows += printed(label, folder)
            continue
        if folder.suffix == ".csv":
            rows += kept(label, folder)
            continue
        commit_path = folder / "commit.txt"
        if commit_path.is_file():
            rows.append(dict(configuration=label, bench="run", where="", name="commit",
                             value=commit_path.read_text().strip(), unit="", netlist=""))
        values_path, report_path = folder / "spec" / "values.csv", folder / "report.json"
        if not values_path.is_file():
            raise FiguresError(f"{values_path} is missing; run signoff on {label} first")
        if report_path.is_file():
            report = json.loads(report_path.read_text())
            if "verdict" not in report:
                raise FiguresError(f"{report_path} holds no verdict")
            rows.append(dict(configuration=label, bench="run", where="", name="verdict", value=report["verdict"],
                             unit="", netlist=""))
            for name, value in report.get("figures", {}).items():
                rows.append(dict(configuration=label, bench="report", where="", name=name, value=float(value),
                                 unit="", netlist=""))
        with values_path.open() as stream:
            for entry in csv.DictReader(stream):
                float(entry["value"])
                rows.append(dict(configuration=label, bench="spec", where=entry["where"], name=entry["row"],
                                 value=entry["value"], unit=entry["unit"], netlist=entry["netlist"]))
        for log in sorted(folder.glob("spec/*/*/command.log")):
            for line in log.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    rows.append(dict(configuration=label, bench=log.parent.parent.name,
                                     where=log.parent.name, name=match[1], value=match[2], unit="", netlist=""))
    return rows


def write(rows, path, commit):
    with open(path, "w", newline="") as stream:
        stream.write(HEADER.format(commit=commit))
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read(path):
    """The commit and the rows that write() kept."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by whinchat/figures.py"):
        raise FiguresError(f"{path} is not a figures file")
    commit = lines[0].split("commit ")[1].split(";")[0]
    rows = list(csv.DictReader(lines[1:]))
    if not rows or list(rows[0]) != COLUMNS:
        raise FiguresError(f"{path} holds no figures")
    return commit, rows


class Figures:
    """Lookup of a run's figures."""

    def __init__(self, rows):
        self.rows = rows

    def values(self, configuration, bench, name):
        """{where: value} of one figure or row; raises when the run printed none."""
        found = {row["where"]: row["value"] for row in self.rows
                 if (row["configuration"], row["bench"], row["name"]) == (configuration, bench, name)}
        if not found:
            raise FiguresError(f"the run has no {bench}.{name} in {configuration}")
        return {where: value if bench == "run" else float(value) for where, value in found.items()}

    def value(self, configuration, bench, name, where):
        values = self.values(configuration, bench, name)
        if where not in values:
            raise FiguresError(f"the run has no {bench}.{name} at {where} in {configuration}")
        return values[where]

    def netlist(self, configuration, row):
        kinds = {entry["netlist"] for entry in self.rows
                 if (entry["configuration"], entry["bench"], entry["name"]) == (configuration, "spec", row)}
        return ", ".join(sorted(kinds))


def commit_of(root="."):
    """The commit that the run was made on, marked when the work tree differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def main():
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="doc/figures.csv")
    parser.add_argument("sources", nargs="+", help="LABEL=FOLDER of a sign-off run or simulation")
    arguments = parser.parse_args()
    sources = [source.split("=", 1) for source in arguments.sources]
    if any(len(source) != 2 for source in sources):
        parser.error("each source is LABEL=FOLDER")
    write(collect(sources), arguments.output, commit_of())


if __name__ == "__main__":
    main()
