import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ExtractionError(ValueError):
    pass


def number(text):
    """A SPICE value with an optional scale suffix: 1.5f, 2e-15, 3.2p, 4.7fF."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"{text!r} is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] not in SCALE:
        raise ExtractionError(f"{text!r} has an unknown scale")
    return value * SCALE[suffix[0]] if suffix else value


def capacitors(text):
    """Every plain capacitor of a flat netlist as (node, node, farad). Continuation lines are joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor line {line!r} is short")
        found.append((words[1], words[2], number(words[3])))
    return found


def couplings(path, node):
    """Non-MIM capacitance of node to each other net of a flat extracted netlist, in farad.

    MIM units are subcircuit instances, so only the extraction's plain capacitors count here.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing; run signoff extract first")
    found = capacitors(path.read_text())
    if not found:
        raise ExtractionError(f"{path} holds no capacitor")
    result = {}
    for first, second, value in found:
        if node in (first, second) and first != second:
            other = second if first == node else first
            result[other] = result.get(other, 0.0) + value
    if not result:
        raise ExtractionError(f"{path} has no capacitor on {node}")
    return result
