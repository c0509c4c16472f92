# ==============================================================================
# make_noise_raw.py    writes the noise rawfile case for the tests
# ==============================================================================

# Powers at 100 Hz: ccia flicker 3^2 + 4^2 = 25, ccia white 2^2 = 4, coil
# flicker 6^2 = 36, coil white 1; the total is 66. At 1 MHz only white
# noise is left. Gain 200 at both points.

from pathlib import Path

NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.x1.xccia.xm1.nsg13_hv_nmos",
         "onoise_n.x1.xccia.xm1.nsg13_hv_nmos_flicker",
         "onoise_n.x1.xccia.xm1.nsg13_hv_nmos_flicker",
         "onoise_n.x1.xccia.xm1.nsg13_hv_nmos_idid",
         "onoise_n.x1.xgm.xm1.nsg13_hv_pmos_flicker",
         "onoise_n.x1.xgm.xm1.nsg13_hv_pmos_idid"]
ROWS = [[100.0, 0, 66 ** 0.5, 29 ** 0.5, 3.0, 4.0, 2.0, 6.0, 1.0],
        [1e6, 0, 6 ** 0.5, 5 ** 0.5, 0.0, 1.0, 2.0, 0.0, 1.0]]


def main():
    lines = ["Title: written by tests/cases/noise_raw/make_noise_raw.py", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(ROWS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for point, row in enumerate(ROWS):
        row[1] = row[2] / 200
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    Path(__file__).with_name("noise_spectra.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
