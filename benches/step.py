# ==============================================================================
# step.py    gain-match trim, then the 1 mT step and full-scale gain
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from channel_deck import (NOMINAL_CODE, RAMP, deck_head, prepare, reset_run,  # noqa: E402
                          simulate)
from measure import (MeasureError, fail, periodic_difference, read_response,  # noqa: E402
                     read_table, settling_time, transient_cost, window_figures)

SPIN_HZ = 1e4
PERIOD = 1 / SPIN_HZ
UNITS_AT_ZERO = 186

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# Reset is released at 20 us and the first clock edge after it comes at
# 20.022 us, so half periods start at 19.631 us plus whole multiples of 50 us.
# settle falls after 4 periods, and fast at cycle 68 of the last half period
# of 4 more, where the ripple integrator's triangle crosses its mean. The
# windows count from the first whole period of the slow mode.
CLOCK = 1 / 2.56e6
HALF_START = 19.63125e-6
FAST_FALL = HALF_START + 15 * PERIOD / 2 + 68 * CLOCK
SLOW_START = HALF_START + 16 * PERIOD / 2 + CLOCK

# Hall gain at +2 mT over one period from one period into the slow mode,
# then at -2 mT. The coil is active, so V_OH cancels the field at the ripple
# integrator as in service; with the coil silent the blanked integrator's
# triangle would add about 1 % of Hall gain. The output follows the reversal
# through both paths, and their difference before trim dies away with R0 C0,
# 80 us at tt and up to 96 us at the slow corner, so after 0.6 ms it is within
# 0.2 %, half a trim step.
HALL_FIELD_MT = 2.0
HALL_WINDOW = PERIOD
REVERSAL_TIME = SLOW_START + PERIOD + HALL_WINDOW
HALL_END = REVERSAL_TIME + 6e-4 + HALL_WINDOW

# The step lands a quarter period into a phase, after 2 periods at rest in the
# slow mode, which periodic_difference takes as the record before the step.
# Both paths carry the +-5 mT levels, so one period from 0.1 ms after each
# ramp is flat to within the trim.
STEP_PERIODS = 2
STEP_TIME = HALF_START + 20 * PERIOD / 2 + PERIOD / 4
PLUS_TIME = STEP_TIME + STEP_PERIODS * PERIOD + 3e-6
LEVEL_DELAY = 1e-4
LEVEL_WINDOW = PERIOD
MINUS_TIME = PLUS_TIME + LEVEL_DELAY + LEVEL_WINDOW
END_TIME = MINUS_TIME + LEVEL_DELAY + LEVEL_WINDOW

# 1 fF on every node in the spinning transients only, as in the channel
# bench. In the settle run of the coil gain it moved the servo's
# pseudo-resistor nodes by up to 1 V at -40 C and Newton then failed.
TRANSIENT_OPTIONS = ".options method=gear xtrtol=7 cshunt=1e-15\n"

COIL_GAIN_HZ = 2e5


# ------------------------------------------------------------------------------
# Gain-match trim
# ------------------------------------------------------------------------------

def coil_gain(folder):
    """Coil path gain in V/mT from .ac at 200 kHz, Hall plate silent.

    With settle high the servo is a fast PI loop that shunts about 2 % of the
    coil current at 50 kHz, and 200 kHz lies above its reach and still inside
    the band where flatness is judged.
    """
    analysis = """ac dec 20 150k 270k
let response = v(out_p) - v(out_n)
wrdata coil_gain.txt response"""
    notes = reset_run(folder, "coil_gain", analysis, hall=0, coil=1)
    frequency, response = read_response(folder / "coil_gain.txt")
    magnitude = float(np.interp(COIL_GAIN_HZ, frequency, np.abs(response)))
    in_phase = float(np.interp(COIL_GAIN_HZ, frequency, response.real))
    # the coil path must follow the field, as the Hall path does
    return (magnitude if in_phase > 0 else -magnitude), notes


def hall_gain(folder):
    """Hall path gain in V/mT from a spinning transient at +-2 mT, coil active."""
    field = (f"pwl(0 {HALL_FIELD_MT} {REVERSAL_TIME} {HALL_FIELD_MT} "
             f"{REVERSAL_TIME + 10e-6} {-HALL_FIELD_MT})")
    text = deck_head(folder, "Hall gain", NOMINAL_CODE, 1, 1, RAMP) + f"""
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast spinning_phases
Vfield field 0 {field}
{TRANSIENT_OPTIONS}.control
set wr_singlescale
save v(out_p) v(out_n)
tran 200n {HALL_END + 1e-6} 0 1u uic
rusage trantime tranpoints
let output = v(out_p) - v(out_n)
wrdata hall_gain.txt output
.endc
.end
"""
    cost = transient_cost(simulate(folder, "hall_gain", text))
    table = read_table(folder / "hall_gain.txt", 2)
    plus, _ = window_figures(table[:, 0], table[:, 1], REVERSAL_TIME - HALL_WINDOW, 1, SPIN_HZ)
    minus, _ = window_figures(table[:, 0], table[:, 1], HALL_END - HALL_WINDOW, 1, SPIN_HZ)
    return (plus - minus) / (2 * HALL_FIELD_MT), cost


def trim_code(coil, hall):
    if coil <= 0 or hall <= 0:
        raise MeasureError(f"a path does not follow the field: coil {coil:.4g}, Hall {hall:.4g} V/mT")
    units = (UNITS_AT_ZERO + NOMINAL_CODE) * coil / hall
    return int(round(units - UNITS_AT_ZERO))


# ------------------------------------------------------------------------------
# Step and full scale
# ------------------------------------------------------------------------------

def step_run(folder, code):
    edge = 100e-9
    ramp = 2e-6
    field = (f"pwl(0 0 {STEP_TIME} 0 {STEP_TIME + edge} 1 {PLUS_TIME} 1 "
             f"{PLUS_TIME + ramp} 5 {MINUS_TIME} 5 {MINUS_TIME + ramp} -5)")
    text = deck_head(folder, "step", code, 1, 1, RAMP) + f"""
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast spinning_phases
Vfield field 0 {field}
{TRANSIENT_OPTIONS}.control
set wr_singlescale
save v(out_p) v(out_n) v(xdut.voh_p) v(xdut.voh_n)
tran 200n {END_TIME + 1e-6} 0 1u uic
rusage trantime tranpoints
let output = v(out_p) - v(out_n)
let voh = v(xdut.voh_p) - v(xdut.voh_n)
wrdata step.txt output voh
.endc
.end
"""
    cost = transient_cost(simulate(folder, "step", text))
    table = read_table(folder / "step.txt", 3)
    time, output, voh = table[:, 0], table[:, 1], table[:, 2]

    relative, response = periodic_difference(time, output, STEP_TIME, PERIOD, STEP_PERIODS)
    settled = float(np.mean(response[relative >= (STEP_PERIODS - 1) * PERIOD]))
    if settled <= 0:
        raise MeasureError("the 1 mT step moved the output the wrong way")
    settle = settling_time(relative, response, 0.0, settled, 0.1 * settled)

    plus, _ = window_figures(time, output, PLUS_TIME + LEVEL_DELAY, 1, SPIN_HZ)
    minus, _ = window_figures(time, output, MINUS_TIME + LEVEL_DELAY, 1, SPIN_HZ)
    gain = (plus - minus) / 10e-3
    peak_voh = float(np.max(np.abs(voh[time > FAST_FALL])))
    return settle, gain, settled, peak_voh, cost


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        prepare(folder)
        coil, notes = coil_gain(folder)
        print("\n".join(notes))
        hall, hall_cost = hall_gain(folder)
        print(f"note: coil path {coil * 1e3:.2f} V/T, Hall path {hall * 1e3:.2f} V/T at code "
              f"{NOMINAL_CODE}")
        code = trim_code(coil, hall)
        print(f"note: trim code {code}")
        if not 0 <= code <= 127:
            raise MeasureError(f"gain-match trim needs code {code}, outside 0 to 127")
        settle, gain, settled, peak_voh, step_cost = step_run(folder, code)
    except MeasureError as error:
        fail(str(error))
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"gain_vpt = {gain:.3f}")
    for name, end, (cpu, points) in [("Hall gain", HALL_END, hall_cost),
                                     ("step", END_TIME, step_cost)]:
        print(f"note: {name} transient of {end * 1e3:.3f} ms took {cpu:.0f} s of CPU and "
              f"{points} time points")
    print(f"note: 1 mT step settled at {settled * 1e3:.2f} mV; peak V_OH differential "
          f"{peak_voh:.4f} V")


if __name__ == "__main__":
    main()
