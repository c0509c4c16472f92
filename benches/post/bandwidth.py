# ==============================================================================
# bandwidth.py    -3 dB bandwidth against the gain at 20 kHz
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, lowpass_corner, read_response

REFERENCE_HZ = 2e4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, response = read_response(folder / "response.txt")
        corner = lowpass_corner(frequency, response, REFERENCE_HZ)
    except MeasureError as error:
        fail(str(error))
    print(f"f3db_mhz = {corner / 1e6:.4f}")


if __name__ == "__main__":
    main()
