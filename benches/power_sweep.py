import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402

from whinchat import spice  # noqa: E402


def main():
    setting = spice.Setting()
    level = float(os.environ.get("SIGNOFF_LEVEL", "nan"))
    if not math.isfinite(level) or abs(level) > 1.6:
        raise spice.SimulationError(f"SIGNOFF_LEVEL reads {os.environ.get('SIGNOFF_LEVEL')!r}, not a level within 1.6 V")
    record.print_run(record.simulate(setting, record.supply_of_corner(), level=level))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    spice.command(main, "power sweep bench")
