# ==============================================================================
# corner.py    high-pass corner of the coil path's V_OH
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, highpass_corner, read_response


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        corner = highpass_corner(*read_response(folder / "highpass.txt"))
    except MeasureError as error:
        fail(str(error))
    print(f"corner_hz = {corner:.3f}")


if __name__ == "__main__":
    main()
