# ==============================================================================
# channel_deck.py    channel decks and the held operating point
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from measure import MeasureError, read_ascii_raw, read_printed  # noqa: E402

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NOMINAL_CODE = 64

# ------------------------------------------------------------------------------
# Held operating point
# ------------------------------------------------------------------------------

# settle is released 1 ms into the run, and the pseudo-resistor nodes have
# settled well before 0.3 s at every corner
SETTLE_RELEASE = 1e-3
SETTLE_END = 0.3

CCIA_ERROR_LIMIT = 0.03
INVERTING_SPLIT_LIMIT = 0.5
SERVO_ERROR_LIMIT = 0.03

# DC-state figures at the end of the settle run, as first minus second
SETTLED_FIGURES = {"ccia_error_p": ("v(xdut.xccia.vgp)", "v(xdut.amp_p)"),
                   "ccia_error_n": ("v(xdut.xccia.vgn)", "v(xdut.amp_n)"),
                   "inverting_split": ("v(xdut.inv_p)", "v(xdut.inv_n)"),
                   "servo_error": ("v(xdut.xservo.vgi)", "v(xdut.xservo.tap_p)")}

DECK_HEAD = """* {title}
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
"""

STEADY = """Vdd    vdd   0  {vdd}
Vddl   vddl  0  {vddl}"""

RAMP = """Vdd    vdd   0  pwl(0 0 10u {vdd})
Vddl   vddl  0  pwl(0 0 10u {vddl})"""

# The pseudo-resistor nodes carry a few pA, so ngspice's gmin of 1e-12 S would
# pull them by volts, and it stays on every node after a stepped operating
# point. Newton from the settled state needs far more than the default
# iteration count at fast, -40 C.
HELD_OPTIONS = ".options method=gear gmin=1e-15 itl1=10000"

# The settle run only has to come near the DC state. With the default vntol
# and abstol it chased microvolts of solver noise on the pseudo-resistor nodes
# with 1 us steps, and reltol 1e-3 stalled the bandgap at the settle edge.
SETTLE_OPTIONS = ".options method=gear gmin=1e-15 vntol=1e-5 abstol=1e-11"

# At fast, -40 C the first pseudo-transient stops with "timestep too small"
# at the Hall plate model with 10 ns steps, and goes through with 2 ns.
SETTLE_STEPS = ["10n", "2n"]

SETTLE_RUN = f"""Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle settle_level held_phases
Vsettle settle_level 0 pwl(0 {{vddl}} {SETTLE_RELEASE} {{vddl}} {SETTLE_RELEASE + 10e-6} 0)
{SETTLE_OPTIONS}
.control
optran 0 0 0 {{step}} 50u 0
tran 10u {SETTLE_END:g} {SETTLE_END - 0.02:g} 5m
set filetype=ascii
write settled.raw
.endc
.end
"""

# Newton does not converge while the pseudo-resistor nodes hang on their GOhm
# elements alone. Each gets 100 MOhm to its other end at DC only: through
# 1e12 H the hold is open from a fraction of a hertz up, so the small-signal
# figures are those of the bare circuit. The DC state is judged at the end of
# the settle run, and the hold currents show how far the two differ.
HOLDS = [("ccia_p", "xdut.xccia.vgp", "xdut.amp_p"),
         ("ccia_n", "xdut.xccia.vgn", "xdut.amp_n"),
         ("servo", "xdut.xservo.vgi", "xdut.xservo.tap_p")]
HOLD_LINES = "\n".join(f"Rhold_{name} {node} hold_{name} 100meg noisy=0\n"
                       f"Lhold_{name} hold_{name} {other} 1e12" for name, node, other in HOLDS)
HOLD_FIGURES = [f"hold_{name}" for name, _, _ in HOLDS]

HELD_RUN = f"""Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle settle_level held_phases
Vsettle settle_level 0 0
{HOLD_LINES}
.include nodeset.spice
{HELD_OPTIONS}
.control
op
{chr(10).join(f"let hold_{name} = i(lhold_{name})" for name, _, _ in HOLDS)}
print {" ".join(HOLD_FIGURES)} > held_holds.txt
{{analysis}}
.endc
.end
"""

# messages of the fallbacks that leave something other than a Newton solution
FALLBACKS = ["Transient op started", "gmin stepping", "source stepping"]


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
    return output


def nodeset_lines(names, values):
    """A .nodeset for every node of the settled state.

    Device-internal nodes and branch currents are left out, and so are the
    coil model's nodes, whose inductor makes a nodeset singular.
    """
    lines = []
    for name, value in zip(names, values):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.startswith("xcoil."):
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    if not any(line.startswith(".nodeset v(xdut.") for line in lines):
        raise MeasureError("the settled state holds no node of the channel")
    return lines


def settled_difference(names, values, first, second):
    """first - second at the end of the settle run."""
    for name in (first, second):
        if name not in names:
            raise MeasureError(f"the settled state lacks {name}")
    return values[names.index(first)] - values[names.index(second)]


def check_held_state(values):
    """Notes on the held state; an error where it is beyond its limits."""
    ccia = max(abs(values["ccia_error_p"]), abs(values["ccia_error_n"]))
    split = abs(values["inverting_split"])
    servo = abs(values["servo_error"])
    notes = [f"note: held operating point, ccia input to output {ccia * 1e3:.3f} mV, "
             f"inverting stage split {split * 1e3:.2f} mV, servo integrator input "
             f"{servo * 1e3:.3f} mV"]
    faults = []
    if ccia > CCIA_ERROR_LIMIT:
        faults.append(f"ccia input to output {ccia * 1e3:.1f} mV")
    if split > INVERTING_SPLIT_LIMIT:
        faults.append(f"inverting stage split {split:.3f} V")
    if servo > SERVO_ERROR_LIMIT:
        faults.append(f"servo integrator input {servo * 1e3:.1f} mV")
    if faults:
        raise MeasureError("held operating point beyond its limits: " + ", ".join(faults))
    return notes


def held_run(folder, name, analysis, extra="", code=NOMINAL_CODE, hall=1, coil=1,
             field="dc 0 ac 1"):
    """The held channel: settle, polish by Newton, then the analysis lines.

    The first run starts from a short pseudo-transient with settle high,
    releases it and runs on until the pseudo-resistor nodes have settled, and
    the DC state is judged at its end. The second seeds every node there and
    finds the operating point with settle low by Newton, with the DC holds.
    Bench lines in extra go into both runs. Returns the notes on the held
    state.
    """
    field_source = f"Vfield field 0 {field}\n{extra}\n"
    settle = deck_head(folder, f"{name}: settle", code, hall, coil, STEADY) + field_source
    for step in SETTLE_STEPS:
        try:
            simulate(folder, f"{name}_settle", settle + SETTLE_RUN.replace("{step}", step))
            break
        except MeasureError:
            if step == SETTLE_STEPS[-1]:
                raise
    names, table = read_ascii_raw(folder / "settled.raw")
    if "time" not in names or table[-1, names.index("time")] < SETTLE_END * (1 - 1e-6):
        raise MeasureError(f"{name}_settle stopped before {SETTLE_END} s")
    (folder / "nodeset.spice").write_text("\n".join(nodeset_lines(names, table[-1])) + "\n")
    values = {figure: settled_difference(names, table[-1], first, second)
              for figure, (first, second) in SETTLED_FIGURES.items()}
    notes = check_held_state(values)

    held = deck_head(folder, f"{name}: held", code, hall, coil, STEADY) + field_source
    output = simulate(folder, name, held + HELD_RUN.format(analysis=analysis))
    for message in FALLBACKS:
        if message in output:
            raise MeasureError(f"{name}: the operating point is not a Newton solution "
                               f"('{message}' in {name}.log)")
    holds = read_printed(folder / "held_holds.txt", HOLD_FIGURES)
    notes.append("note: DC holds at the operating point carry " +
                 ", ".join(f"{figure[5:]} {holds[figure] * 1e15:.1f} fA" for figure in HOLD_FIGURES))
    return notes



