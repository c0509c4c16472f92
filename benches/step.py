# ==============================================================================
# step.py    gain-match trim, then the 1 mT step and full-scale gain
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from measure import (MeasureError, fail, periodic_difference, read_response,  # noqa: E402
                     read_table, settling_time, window_figures)

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPIN_HZ = 1e4
PERIOD = 1 / SPIN_HZ
NOMINAL_CODE = 64
UNITS_AT_ZERO = 186

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# The ripple loop has settled 5 time constants after settle falls at the slow
# corner, so 1.7 ms. With reset released at 20 us, half periods start at
# 19.92 us plus whole multiples of 50 us.
LOOP_SETTLED = 1.7e-3
HALF_START = 19.921875e-6
STEP_TIME = HALF_START + 34 * PERIOD / 2 + PERIOD / 4
STEP_PERIODS = 4
PLUS_TIME = STEP_TIME + STEP_PERIODS * PERIOD + 3e-6
MINUS_TIME = PLUS_TIME + 4e-4
END_TIME = MINUS_TIME + 4e-4
LEVEL_DELAY = 2e-4
REVERSAL_TIME = LOOP_SETTLED
HALL_END = REVERSAL_TIME + 6e-4
HALL_FIELD_MT = 2.0

DECK_HEAD = """* step bench: {title}
.include {header}
.include {netlist}
.include {root}/benches/models/hall_plate.spice
.include {root}/benches/models/coil.spice
.include {root}/benches/models/fixture.spice
.include {folder}/sequencer.spice
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/circuits/channel.spice

{supplies}
Xplate hall_a hall_b hall_c hall_d field hall_plate sens={hall}
Xcoil  coil_p coil_n field coil sens={coil}
Xload  out_p out_n adc_load
Xdut   vdd 0 vddl sense1 sense2 bias demod ripple1 ripple2 settle
+      {trim}
+      hall_a hall_b hall_c hall_d coil_p coil_n out_p out_n channel
.options method=gear xtrtol=7
"""

STEADY = """Vdd    vdd   0  {vdd}
Vddl   vddl  0  {vddl}"""

# transients start from power-up, with the sequencer in reset until 20 us
RAMP = """Vdd    vdd   0  pwl(0 0 10u {vdd})
Vddl   vddl  0  pwl(0 0 10u {vddl})"""

# Newton alone does not find the operating point, so a short pseudo-transient
# with steps fine enough for the level shifters leads it there.
CONTROL = """.control
optran 0 0 0 10n 50u 0
"""


def trim_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(7))


def prepare(folder):
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    text = (ROOT / "benches" / "models" / "sequencer.spice").read_text()
    (folder / "sequencer.spice").write_text(text.replace("$ROOT", str(ROOT)))


def deck_head(folder, title, code, hall, coil, supplies):
    return DECK_HEAD.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                            netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, folder=folder,
                            pdk=PDK, hall=hall, coil=coil, trim=trim_pins(code),
                            supplies=supplies)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or "rror" in output.replace("errors", ""):
        raise MeasureError(f"ngspice failed in {name}; see {name}.log")


# ------------------------------------------------------------------------------
# Gain-match trim
# ------------------------------------------------------------------------------

def coil_gain(folder):
    """Coil path gain in V/mT from .ac at 50 kHz, Hall plate silent."""
    text = deck_head(folder, "coil gain", NOMINAL_CODE, 0, 1, STEADY) + f"""
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle held_phases
Vfield field 0 dc 0 ac 1
{CONTROL}op
let error_p = abs(v(xdut.xccia.vgp) - v(xdut.amp_p))
let error_n = abs(v(xdut.xccia.vgn) - v(xdut.amp_n))
let ccia_error = (error_p gt error_n) * error_p + (error_p le error_n) * error_n
let inverting_split = abs(v(xdut.inv_p) - v(xdut.inv_n))
let held_ok = (ccia_error lt 0.03) * (inverting_split lt 0.5)
if held_ok < 0.5
  echo "error: the held operating point was not found"
else
  ac dec 10 40k 60k
  let response = v(out_p) - v(out_n)
  wrdata coil_gain.txt response
end
.endc
.end
"""
    simulate(folder, "coil_gain", text)
    frequency, response = read_response(folder / "coil_gain.txt")
    magnitude = float(np.interp(5e4, frequency, np.abs(response)))
    in_phase = float(np.interp(5e4, frequency, response.real))
    # the coil path must follow the field, as the Hall path does
    return magnitude if in_phase > 0 else -magnitude


def hall_gain(folder):
    """Hall path gain in V/mT from a spinning transient at +-2 mT."""
    field = (f"pwl(0 {HALL_FIELD_MT} {REVERSAL_TIME} {HALL_FIELD_MT} "
             f"{REVERSAL_TIME + 10e-6} {-HALL_FIELD_MT})")
    text = deck_head(folder, "Hall gain", NOMINAL_CODE, 1, 0, RAMP) + f"""
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle spinning_phases
Vfield field 0 {field}
.control
set wr_singlescale
save v(out_p) v(out_n)
tran 200n {HALL_END} 0 1u uic
let output = v(out_p) - v(out_n)
wrdata hall_gain.txt output
.endc
.end
"""
    simulate(folder, "hall_gain", text)
    table = read_table(folder / "hall_gain.txt", 2)
    plus, _ = window_figures(table[:, 0], table[:, 1], REVERSAL_TIME - 2 * PERIOD, 2, SPIN_HZ)
    minus, _ = window_figures(table[:, 0], table[:, 1], HALL_END - 2 * PERIOD, 2, SPIN_HZ)
    return (plus - minus) / (2 * HALL_FIELD_MT)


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
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle spinning_phases
Vfield field 0 {field}
.control
set wr_singlescale
save v(out_p) v(out_n) v(xdut.voh_p) v(xdut.voh_n)
tran 200n {END_TIME} 0 1u uic
let output = v(out_p) - v(out_n)
let voh = v(xdut.voh_p) - v(xdut.voh_n)
wrdata step.txt output voh
.endc
.end
"""
    simulate(folder, "step", text)
    table = read_table(folder / "step.txt", 3)
    time, output, voh = table[:, 0], table[:, 1], table[:, 2]

    relative, response = periodic_difference(time, output, STEP_TIME, PERIOD, STEP_PERIODS)
    settled = float(np.mean(response[relative >= (STEP_PERIODS - 1) * PERIOD]))
    if settled <= 0:
        raise MeasureError("the 1 mT step moved the output the wrong way")
    settle = settling_time(relative, response, 0.0, settled, 0.1 * settled)

    plus, _ = window_figures(time, output, PLUS_TIME + LEVEL_DELAY, 2, SPIN_HZ)
    minus, _ = window_figures(time, output, MINUS_TIME + LEVEL_DELAY, 2, SPIN_HZ)
    gain = (plus - minus) / 10e-3
    peak_voh = float(np.max(np.abs(voh[time > LOOP_SETTLED])))
    return settle, gain, settled, peak_voh


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        prepare(folder)
        coil = coil_gain(folder)
        hall = hall_gain(folder)
        print(f"note: coil path {coil * 1e3:.2f} V/T, Hall path {hall * 1e3:.2f} V/T at code "
              f"{NOMINAL_CODE}")
        code = trim_code(coil, hall)
        print(f"note: trim code {code}")
        if not 0 <= code <= 127:
            raise MeasureError(f"gain-match trim needs code {code}, outside 0 to 127")
        settle, gain, settled, peak_voh = step_run(folder, code)
    except MeasureError as error:
        fail(str(error))
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"gain_vpt = {gain:.3f}")
    print(f"note: 1 mT step settled at {settled * 1e3:.2f} mV; peak V_OH differential "
          f"{peak_voh:.4f} V")


if __name__ == "__main__":
    main()
