# ==============================================================================
# noise.py    integrated input noise with chopped stages at their white floor
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, fail, integrated_input_noise, read_ascii_raw,
                     white_floor_output)

LOW_HZ = 100.0
HIGH_HZ = 1e6


def main():
    chopped = sys.argv[1:]
    if not chopped:
        fail("name the chopped instances, for example x1.xccia")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, table = read_ascii_raw(folder / "noise_spectra.txt")
        frequency, output = white_floor_output(names, table, chopped)
        raw_output = table[:, names.index("onoise_spectrum")]
        raw_input = table[:, names.index("inoise_spectrum")]
        if np.any(raw_input <= 0):
            raise MeasureError("input-referred density is not positive")
        gain = raw_output / raw_input
        # the field source is in mT, so the result is in mT rms
        estimate = integrated_input_noise(frequency, output, gain, LOW_HZ, HIGH_HZ)
        untreated = integrated_input_noise(frequency, raw_output, gain, LOW_HZ, HIGH_HZ)
    except MeasureError as error:
        fail(str(error))
    print(f"noise_ut = {estimate * 1e3:.3f}")
    print(f"note: estimate from .noise with the switches held; with the chopped "
          f"stages' flicker left in it would be {untreated * 1e3:.3f} uT rms")


if __name__ == "__main__":
    main()
