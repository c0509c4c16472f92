# ==============================================================================
# corner.py    high-pass corner of the coil path's V_OH
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, highpass_corner, read_response, solution_method


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        method = solution_method(log.read_text())
        corner = highpass_corner(*read_response(folder / "highpass.txt"))
    except MeasureError as error:
        fail(str(error))
    print(f"note: operating point by {method}")
    print(f"corner_hz = {corner:.3f}")


if __name__ == "__main__":
    main()
