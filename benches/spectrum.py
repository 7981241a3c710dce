import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402

from whinchat import blocks, spice, sweeps  # noqa: E402


def main():
    setting = spice.Setting()
    chunk = os.environ.get("SIGNOFF_CHUNK", "")
    if not chunk.replace(".", "", 1).isdigit() or float(chunk) not in range(sweeps.CHUNKS):
        raise spice.SimulationError(f"SIGNOFF_CHUNK reads {chunk!r}, not a chunk from 0 to {sweeps.CHUNKS - 1}")
    chunk = int(float(chunk))
    # 16 conversions take four times the record's 4, so the run may use most of the bench's 120 minutes.
    found = record.simulate(setting, record.supply_of_corner(), sweeps.FREQUENCY, sweeps.chunk_phase_deg(chunk),
                            sweeps.CHUNK, minutes=110)
    record.print_run(found)
    for index, (value, slope) in enumerate(zip(found["inputs"], found["slopes"]), 1):
        print(f"input{index}_v = {value:.7f}")
        print(f"slope{index}_v_per_s = {slope:.6g}")

    # The model's parameters come from block runs at the same corner, made once, in the first chunk.
    if chunk == 0:
        print(blocks.report(blocks.parameters(setting)))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    spice.command(main, "spectrum bench")
