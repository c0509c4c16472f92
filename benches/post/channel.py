# ==============================================================================
# channel.py    offset, ripple and supply current in the spinning window
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, read_table, transient_cost, window_figures

SENSITIVITY_V_PER_T = 200.0
SPIN_HZ = 1e4
PERIODS = 8

# columns written by the channel deck, after time
COLUMNS = ["output", "supply", "plate", "settle", "fast", "vddl", "voh", "ccia", "inverting"]


def main():
    if len(sys.argv) != 2:
        fail("give the window start in seconds")
    start = float(sys.argv[1])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "channel.txt", len(COLUMNS) + 1)
        time = table[:, 0]
        data = {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}
        stop = start + PERIODS / SPIN_HZ
        window = (time >= start) & (time <= stop)
        for phase in ["settle", "fast"]:
            if np.any(data[phase][window] > data["vddl"][window] / 2):
                raise MeasureError(f"{phase} is high inside the window")
        offset, ripple = window_figures(time, data["output"], start, PERIODS, SPIN_HZ)
        _, first = window_figures(time, data["output"], start, 1, SPIN_HZ)
        _, last = window_figures(time, data["output"], stop - 1 / SPIN_HZ, 1, SPIN_HZ)
        supply, _ = window_figures(time, data["supply"] - data["plate"], start, PERIODS, SPIN_HZ)
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        cpu, points = transient_cost(log.read_text())
    except MeasureError as error:
        fail(str(error))
    print(f"offset_ut = {offset / SENSITIVITY_V_PER_T * 1e6:.2f}")
    print(f"ripple_ut = {ripple / SENSITIVITY_V_PER_T * 1e6:.2f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"note: ripple {first / SENSITIVITY_V_PER_T * 1e6:.2f} uT in the first period of the "
          f"window and {last / SENSITIVITY_V_PER_T * 1e6:.2f} uT in the last")
    print(f"note: transient of {time[-1] * 1e3:.3f} ms took {cpu:.0f} s of CPU and {points} "
          "time points")
    released = time >= time[np.argmax(data["settle"] < data["vddl"] / 2)]
    for name in ["voh", "ccia", "inverting"]:
        peak = float(np.max(np.abs(data[name][released])))
        print(f"note: peak {name} differential excursion after settle {peak:.4f} V")


if __name__ == "__main__":
    main()
