# ==============================================================================
# noise.py    channel input noise weighted for spinning operation
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from channel_deck import held_run, prepare  # noqa: E402
from measure import (MeasureError, fail, flicker_noise, integrated_input_noise,  # noqa: E402
                     lowpass_corner, noise_by_instance, noise_gain, read_ascii_raw,
                     read_response, white_floor_noise)

REFERENCE_HZ = 2e4
RESPONSE_FILE = "response.txt"

LOW_HZ = 100.0
HIGH_HZ = 1e6
LISTED = 5

# The gain resistors of the inverting stage and the ripple loop's Rc lie
# outside the choppers and carry baseband signal, so their flicker noise is
# not moved to f_spin and stays in the estimate.
BASEBAND_RESISTORS = ["xdut.xinv.xr1p", "xdut.xinv.xr1n", "xdut.xinv.xr2p", "xdut.xinv.xr2n",
                      "xdut.xripple.xrcp", "xdut.xripple.xrcn"]

HELD_FILE = "noise_held.txt"
SPINNING_FILE = "noise_spinning.txt"

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Spinning, the ripple integrator sits between two choppers and passes no
# baseband noise back, so the second sweep holds its outputs at AC ground while
# Rc still loads the summing node. The weighting assumes that every other block
# has the same small-signal state spinning as held in phase 1.
LOOP_GROUNDS = """Cground_p xdut.xripple.int_p 0 1e-18
Cground_n xdut.xripple.int_n 0 1e-18"""

# The last 1 writes every generator's density beside the totals. Each sweep
# leaves its integrated plot current, so the spectra are the previous plot.
SWEEP = "noise v(out_p, out_n) Vfield dec 20 50 2meg 1"

# one settle run serves both analyses, since it is most of the bench's cost
ANALYSIS = f"""ac dec 20 1k 100meg
let response = v(out_p) - v(out_n)
wrdata {RESPONSE_FILE} response
{SWEEP}
setplot previous
set filetype=ascii
write {HELD_FILE}
alter Cground_p 1
alter Cground_n 1
{SWEEP}
setplot previous
write {SPINNING_FILE}"""

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def measure(folder, chopped, kept=()):
    """Input-referred figures in mT rms, the field source being in mT.

    spinning is the estimate, held the same from the sweep with the ripple
    loop closed, with_flicker the estimate with the chopped stages' flicker
    left in, kept_flicker the flicker of the devices in kept alone (which
    the estimate holds), and instances the estimate by instance.
    """
    held = read_ascii_raw(Path(folder) / HELD_FILE)
    names, table = read_ascii_raw(Path(folder) / SPINNING_FILE)
    gain = noise_gain(names, table)
    frequency = table[:, names.index("frequency")]
    output = table[:, names.index("onoise_spectrum")]
    return {"spinning": white_floor_noise(names, table, chopped, LOW_HZ, HIGH_HZ, kept),
            "held": white_floor_noise(*held, chopped, LOW_HZ, HIGH_HZ, kept),
            "with_flicker": integrated_input_noise(frequency, output, gain, LOW_HZ, HIGH_HZ),
            "kept_flicker": (flicker_noise(names, table, kept, LOW_HZ, HIGH_HZ) if kept
                             else 0.0),
            "instances": noise_by_instance(names, table, chopped, LOW_HZ, HIGH_HZ, kept)}


def notes(figures):
    largest = sorted(figures["instances"].items(), key=lambda item: item[1], reverse=True)
    return [f"note: held in phase 1 with the ripple loop closed, the estimate would be "
            f"{figures['held'] * 1e3:.3f} uT rms",
            f"note: with the chopped stages' flicker left in, the estimate would be "
            f"{figures['with_flicker'] * 1e3:.3f} uT rms",
            f"note: the flicker of the baseband resistors outside the choppers, kept in the "
            f"estimate, is {figures['kept_flicker'] * 1e3:.3f} uT rms alone",
            "note: largest sources in uT rms, " +
            ", ".join(f"{instance} {value * 1e3:.3f}" for instance, value in largest[:LISTED])]


def main():
    chopped = sys.argv[1:]
    if not chopped:
        fail("name the chopped instances, for example xdut.xccia")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        prepare(folder)
        held_notes = held_run(folder, "held", ANALYSIS, extra=LOOP_GROUNDS)
        frequency, response = read_response(folder / RESPONSE_FILE)
        corner = lowpass_corner(frequency, response, REFERENCE_HZ)
        figures = measure(folder, chopped, BASEBAND_RESISTORS)
    except MeasureError as error:
        fail(str(error))
    print("\n".join(held_notes + notes(figures)))
    print(f"f3db_mhz = {corner / 1e6:.4f}")
    print(f"noise_ut = {figures['spinning'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
