# ==============================================================================
# startup.py    start-up time of the self-biased references
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, read_table, settling_time

BAND = 0.05
FINAL_SPAN = 10e-6


def start_time(time, current):
    final = float(np.mean(current[time >= time[-1] - FINAL_SPAN]))
    if final <= 0:
        raise MeasureError("reference current is not positive at the end")
    return settling_time(time, current, 0.0, final, BAND * final)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # wrdata repeats the time column before each vector
        table = read_table(folder / "startup.txt", 4)
        time = table[:, 0]
        worst = max(start_time(time, table[:, 1]), start_time(time, table[:, 3]))
    except MeasureError as error:
        fail(str(error))
    print(f"bias_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
