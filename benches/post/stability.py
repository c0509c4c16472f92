# ==============================================================================
# stability.py    phase margins from a stability bench's loop gains
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, phase_margin, read_response, solution_method


def least_margin(files):
    return min(phase_margin(*read_response(path)) for path in files)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    missing = [name for name in sys.argv[1:] if not (folder / name).is_file()]
    if missing:
        fail(f"loop gain files missing in {folder}: {', '.join(missing)}")
    groups = {
        "pm_dm_deg": sorted(folder.glob("loop_dm*.txt")),
        "pm_cm_deg": sorted(folder.glob("loop_cm*.txt")),
        "pm_deg": sorted(folder.glob("loop.txt")),
    }
    if not any(groups.values()):
        fail(f"no loop gain files in {folder}")
    try:
        # a margin about a pseudo-transient's end point is not a margin
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        print(f"note: operating point by {solution_method(log.read_text())}")
        for figure, files in groups.items():
            if files:
                print(f"{figure} = {least_margin(files):.2f}")
    except MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
