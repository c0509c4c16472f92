# ==============================================================================
# make_noise_coil.py    writes the coil flicker noise case for the tests
# ==============================================================================

# The channel gain is a flat 200 V/T, with the field in mT as in the bench.
# The coil transconductor's input flicker, 200 nV/rtHz at 1 kHz falling as
# 1/sqrt(f), reaches the output through the coil path alone in the spinning
# file. In the held file the ripple loop, closed below 1 kHz, also returns it
# through the Hall path. A ccia flicker generator ten times the coil's at
# 1 kHz stands in both files, so the figure is the coil's only when the
# chopped flicker is removed.

import math
from pathlib import Path

import numpy as np

GAIN_V_PER_MT = 0.2
DENSITY_1K = 200e-9
TURNS_AREA = 32e-6
TIME_CONSTANT = 80e-6
LOOP_HZ = 1e3

FREQUENCY = np.logspace(math.log10(50), math.log10(2e6), 93)

COIL = "onoise_n.xdut.xgm.xm1.nsg13_hv_nmos"
CCIA = "onoise_n.xdut.xccia.xm1.nsg13_hv_nmos"
NAMES = ["frequency", "inoise_spectrum",
         COIL, COIL + "_flicker", COIL + "_idid",
         CCIA, CCIA + "_flicker", CCIA + "_idid",
         "onoise_spectrum"]


def coil_output(returned):
    """Output density of the coil transconductor's input flicker, V/rtHz."""
    omega = 2 * math.pi * FREQUENCY
    source = DENSITY_1K * np.sqrt(1e3 / FREQUENCY)
    tracking = 1 / (1 + 1j * FREQUENCY / LOOP_HZ) if returned else 0
    field = source / TURNS_AREA * (1j * omega * TIME_CONSTANT + tracking) / (
        1j * omega * (1 + 1j * omega * TIME_CONSTANT))
    return np.abs(field) * GAIN_V_PER_MT * 1e3


def write_raw(path, returned):
    coil = coil_output(returned)
    ccia = 10 * DENSITY_1K * TIME_CONSTANT / TURNS_AREA * GAIN_V_PER_MT * 1e3 * np.sqrt(1e3 / FREQUENCY)
    zero = np.zeros_like(FREQUENCY)
    total = np.sqrt(coil ** 2 + ccia ** 2)
    columns = [FREQUENCY, total / GAIN_V_PER_MT, coil, coil, zero, ccia, ccia, zero, total]

    lines = [f"Title: written by tests/cases/noise_coil/{Path(__file__).name}", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(__file__).parent
    write_raw(folder / "noise_spinning.txt", returned=False)
    write_raw(folder / "noise_held.txt", returned=True)


if __name__ == "__main__":
    main()
