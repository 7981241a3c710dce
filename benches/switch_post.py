import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whinchat.measure import MeasurementError, endpoint_nonlinearity

LSB = 3.2 / 1024
FULL_SCALE = 1.6
LEAST_LEVELS = 17


def read_levels(path):
    """Input and held differential voltage of each level, as the deck's wrdata wrote them."""
    lines = Path(path).read_text().split("\n")
    if lines[0].split() != ["input_v", "held"]:
        raise MeasurementError(f"{path}: header {lines[0]!r} is not 'input_v held'")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise MeasurementError(f"{path}: a row does not hold exactly two numbers")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(table) < LEAST_LEVELS:
        raise MeasurementError(f"{path}: {len(table)} levels, {LEAST_LEVELS} or more needed")
    inputs, held = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if not (np.isclose(inputs.min(), -FULL_SCALE) and np.isclose(inputs.max(), FULL_SCALE)):
        raise MeasurementError(f"{path}: the levels do not reach both ends of full scale")
    return inputs, held


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("switch_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        inputs, held = read_levels(Path(os.environ["SIGNOFF_DIR"]) / "switch_levels.txt")
        figure = endpoint_nonlinearity(inputs, held) / LSB
    except (OSError, MeasurementError) as error:
        print(f"switch_post: {error}", file=sys.stderr)
        return 1
    print(f"nonlinearity_lsb = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
