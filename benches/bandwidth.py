# ==============================================================================
# bandwidth.py    channel -3 dB bandwidth with the switches held
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from channel_deck import held_run, prepare  # noqa: E402
from measure import MeasureError, fail, lowpass_corner, read_response  # noqa: E402

REFERENCE_HZ = 2e4

ANALYSIS = """ac dec 20 1k 100meg
let response = v(out_p) - v(out_n)
wrdata response.txt response"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        prepare(folder)
        notes = held_run(folder, "bandwidth", ANALYSIS)
        frequency, response = read_response(folder / "response.txt")
        corner = lowpass_corner(frequency, response, REFERENCE_HZ)
    except MeasureError as error:
        fail(str(error))
    print("\n".join(notes))
    print(f"f3db_mhz = {corner / 1e6:.4f}")


if __name__ == "__main__":
    main()
