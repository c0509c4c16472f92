# ==============================================================================
# channel_deck.py    channel decks and the held operating point
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
from measure import (NOT_A_SOLUTION, MeasureError, read_ascii_raw, read_printed,  # noqa: E402
                     solution_method, transient_cost)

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
CCIA_DIFFERENTIAL_LIMIT = 0.005
SERVO_ERROR_LIMIT = 0.03

# The integrator's second stage keeps its devices saturated with 0.4 V
# across them, so each output swings from 0.4 V to vdd - 0.4 V and the
# differential range is vdd - 0.8 V. The settled correction may take half of
# it, because the other half carries the field's triangle in the fast mode and
# the steps of a field reversal.
INTEGRATOR_HEADROOM = 0.4
INTEGRATOR_SHARE = 0.5

# DC-state figures at the end of the settle run, as first minus second
SETTLED_FIGURES = {"ccia_error_p": ("v(xdut.xccia.vgp)", "v(xdut.amp_p)"),
                   "ccia_error_n": ("v(xdut.xccia.vgn)", "v(xdut.amp_n)"),
                   "inverting_split": ("v(xdut.inv_p)", "v(xdut.inv_n)"),
                   "integrator_output": ("v(xdut.xripple.int_p)", "v(xdut.xripple.int_n)"),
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
Xdut   vdd 0 vddl sense1 sense2 bias demod ripple1 ripple2 settle fast
+      {trim}
+      hall_a hall_b hall_c hall_d coil_p coil_n out_p out_n channel
"""

STEADY = """Vdd    vdd   0  {vdd}
Vddl   vddl  0  {vddl}"""

RAMP = """Vdd    vdd   0  pwl(0 0 10u {vdd})
Vddl   vddl  0  pwl(0 0 10u {vddl})"""

# The pseudo-resistor nodes carry a few pA, so ngspice's device gmin of
# 1e-12 S would pull them by volts. Newton gets 100 iterations (ngspice's
# least): after 200 or more the stepping that follows failed at tt, 105 C.
HELD_OPTIONS = ".options method=gear gmin=1e-15 itl1=100 {options}"

# Ways to the held operating point, tried in turn on a deck that finds the
# operating point alone; the analysis then runs with the first that gives one.
# At tt and slow, 105 C plain Newton does not converge from the settled state,
# not even with every node seeded at the final solution (device-internal nodes
# cannot be seeded) and tolerances a hundred times looser, and which of
# ngspice's stepping methods completes there changes with as little as two
# 1e-18 F capacitors added. 1e-12 S from every node to ground is 1 TOhm a node
# and adds no noise; on a ccia virtual ground, with the inner nodes of its
# capacitors and devices, it drew about 20 pA, 2 mV across the hold.
STRATEGIES = [("Newton, then ngspice's gmin and source stepping", "", ""),
              ("gmin and source stepping from the seeds, without Newton first", "",
               "optran 1 1 1 10n 10u 0"),
              ("1e-12 S from every node to ground (gshunt), then as the first", "gshunt=1e-12",
               "")]

# The settle run only has to come near the DC state. With the default vntol
# and abstol it chased microvolts of solver noise on the pseudo-resistor nodes
# with 1 us steps, and reltol 1e-3 stalled the bandgap at the settle edge.
SETTLE_OPTIONS = ".options method=gear gmin=1e-15 vntol=1e-5 abstol=1e-11"

# Starts of the settle run, tried in turn: the supplies ramped from zero in
# 10 us, with settle high from the start, a short pseudo-transient with settle
# high, and the supplies ramped in 3 us. At fast, 105 C the 10 us ramp stops
# with "timestep too small" at the bandgap's npn13G2. At fast, -40 C the
# pseudo-transient stopped at the Hall plate model with 10 ns steps and went
# through with 2 ns. At slow, -40 C the 10 us ramp (with first steps of 10 us
# or 1 us) and both pseudo-transients stopped, and the 3 us ramp went through.
RELEASE = f"{SETTLE_RELEASE} {{vddl}} {SETTLE_RELEASE + 10e-6} 0"
SHORT_RAMP = """Vdd    vdd   0  pwl(0 0 3u {vdd})
Vddl   vddl  0  pwl(0 0 3u {vddl})"""
SETTLE_STARTS = [("a supply ramp from zero", RAMP, f"pwl(0 0 10u {{vddl}} {RELEASE})", ""),
                 ("a pseudo-transient with 10 ns steps", STEADY, f"pwl(0 {{vddl}} {RELEASE})",
                  "optran 0 0 0 10n 50u 0"),
                 ("a pseudo-transient with 2 ns steps", STEADY, f"pwl(0 {{vddl}} {RELEASE})",
                  "optran 0 0 0 2n 50u 0"),
                 ("a supply ramp from zero in 3 us", SHORT_RAMP,
                  f"pwl(0 0 10u {{vddl}} {RELEASE})", "")]

SETTLE_RUN = f"""Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast settle_level held_phases
Vsettle settle_level 0 {{settle}}
{SETTLE_OPTIONS}
.control
{{start}}
tran 10u {{end:g}} {{kept:g}} {{largest}}
rusage trantime tranpoints
set filetype=ascii
write settled.raw
.endc
.end
"""

# Plain Newton, and gmin or source stepping that completed, end in a Newton
# solution of the circuit at its own gmin with no added conductance; ngspice's
# last fallback, the pseudo-transient, returns its end point instead
# (measure.solution_method). Stepping can also land on another DC state than
# the settled one, so the operating point may move the main nodes of the
# channel only as far as the holds and the last drift of the settle run
# explain: a few mV where it was judged, and hundreds of mV on another branch
# (a ccia or an integrator at a rail).
SHIFT_NODES = ["v(out_p)", "v(out_n)", "v(xdut.amp_p)", "v(xdut.amp_n)", "v(xdut.inv_p)",
               "v(xdut.inv_n)", "v(xdut.voh_p)", "v(xdut.voh_n)", "v(xdut.xripple.int_p)",
               "v(xdut.xripple.int_n)"]
OP_SHIFT_LIMIT = 0.05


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

HELD_RUN = f"""Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast settle_level held_phases
Vsettle settle_level 0 0
{HOLD_LINES}
.include nodeset.spice
{HELD_OPTIONS}
.control
{{optran}}
op
{chr(10).join(f"let hold_{name} = i(lhold_{name})" for name, _, _ in HOLDS)}
print {" ".join(HOLD_FIGURES)} > held_holds.txt
print {" ".join(SHIFT_NODES)} > held_nodes.txt
{{analysis}}
.endc
.end
"""

# With settle high the ccia's reset switches and the servo's fast settle give
# every node a DC path, and a few time constants of the slowest loop (the
# ripple loop held in phase 1, 1 kHz) bring the channel near its DC state. The
# operating point from there serves figures of the coil path, which does not
# see the ccia's DC state. Newton alone from the supplies at zero did not
# converge, nor did ngspice's stepping.
RESET_END = 2e-3
RESET_RUN = """Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast settle_level held_phases
Vsettle settle_level 0 {{vddl}}
.include nodeset.spice
.options method=gear
.control
op
{analysis}
.endc
.end
"""


def trim_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(7))


def prepare(folder):
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    # wrdata's default of 8 digits repeats time points 10 ps apart near 1 ms
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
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


def integrator_range(vdd):
    """Differential output range of the ripple integrator in V."""
    return vdd - 2 * INTEGRATOR_HEADROOM


def check_held_state(values, vdd):
    """Notes on the held state; an error where it is beyond its limits.

    The inverting stage split is printed only: held in phase 1 the integrator
    sets it to follow V_OH, whatever the ccia does.
    """
    ccia = max(abs(values["ccia_error_p"]), abs(values["ccia_error_n"]))
    differential = abs(values["ccia_error_p"] - values["ccia_error_n"])
    integrator = abs(values["integrator_output"])
    allowed = INTEGRATOR_SHARE * integrator_range(vdd)
    servo = abs(values["servo_error"])
    notes = [f"note: held operating point, ccia input to output "
             f"{values['ccia_error_p'] * 1e3:.3f} mV on the p side, "
             f"{values['ccia_error_n'] * 1e3:.3f} mV on the n side, {ccia * 1e3:.3f} mV on the "
             f"worse side and {differential * 1e3:.3f} mV differential, ripple integrator "
             f"output {integrator * 1e3:.2f} mV differential of {allowed * 1e3:.0f} mV allowed, "
             f"servo integrator input {servo * 1e3:.3f} mV, inverting stage split "
             f"{abs(values['inverting_split']) * 1e3:.2f} mV"]
    faults = []
    if ccia > CCIA_ERROR_LIMIT:
        faults.append(f"ccia input to output {ccia * 1e3:.1f} mV")
    if differential > CCIA_DIFFERENTIAL_LIMIT:
        faults.append(f"ccia differential error {differential * 1e3:.2f} mV")
    if integrator > allowed:
        faults.append(f"ripple integrator output {integrator:.3f} V differential")
    if servo > SERVO_ERROR_LIMIT:
        faults.append(f"servo integrator input {servo * 1e3:.1f} mV")
    if faults:
        raise MeasureError("held operating point beyond its limits: " + ", ".join(faults))
    return notes


def operating_point_shift(names, settled, op):
    """Largest move of SHIFT_NODES from the settled state to the operating point."""
    shift = 0.0
    for node in SHIFT_NODES:
        if node not in names:
            raise MeasureError(f"the settled state lacks {node}")
        shift = max(shift, abs(op[node] - settled[names.index(node)]))
    if shift > OP_SHIFT_LIMIT:
        raise MeasureError(f"the operating point lies {shift * 1e3:.1f} mV from the settled "
                           f"state on a main node, beyond {OP_SHIFT_LIMIT * 1e3:.0f} mV: "
                           "another DC state")
    return shift


def settle_from_starts(folder, name, deck):
    """Run deck(supplies, settle, optran) from each of SETTLE_STARTS in turn
    until one goes through. Returns how it started, with the starts that
    failed, and its log."""
    failed = []
    for number, (start, supplies, settle, optran) in enumerate(SETTLE_STARTS, 1):
        run = f"{name}_settle" if number == 1 else f"{name}_settle_{number}"
        try:
            output = simulate(folder, run, deck(supplies, settle, optran))
            return start + "".join(f"; the run {reason}" for reason in failed), output
        except MeasureError:
            if number == len(SETTLE_STARTS):
                raise
            failed.append(f"from {start} failed, see {run}.log")


def reset_run(folder, name, analysis, code=NOMINAL_CODE, hall=1, coil=1, field="dc 0 ac 1"):
    """The channel held with settle high: a short settle run from a supply
    ramp, the operating point from its end state, then the analysis lines."""
    field_source = f"Vfield field 0 {field}\n"

    def deck(supplies, _, optran):
        level = "{vddl}" if supplies == STEADY else "pwl(0 0 10u {vddl})"
        return (deck_head(folder, f"{name}: settle high", code, hall, coil, supplies)
                + field_source + SETTLE_RUN.format(settle=level, start=optran, end=RESET_END,
                                                   kept=RESET_END - 1e-4, largest="10u"))

    start, _ = settle_from_starts(folder, name, deck)
    names, table = read_ascii_raw(folder / "settled.raw")
    if "time" not in names or table[-1, names.index("time")] < RESET_END * (1 - 1e-6):
        raise MeasureError(f"{name}: the settle-high run stopped before {RESET_END} s")
    (folder / "nodeset.spice").write_text("\n".join(nodeset_lines(names, table[-1])) + "\n")
    output = simulate(folder, name, deck_head(folder, f"{name}: settle high", code, hall, coil,
                                              STEADY) + field_source + RESET_RUN.format(
                                                  analysis=analysis))
    return [f"note: settle-high run started from {start}",
            f"note: operating point with settle high, reached by {solution_method(output)}"]


def held_run(folder, name, analysis, extra="", code=NOMINAL_CODE, hall=1, coil=1,
             field="dc 0 ac 1"):
    """The held channel: settle, find the operating point, then the analysis lines.

    The first run starts from a short pseudo-transient with settle high,
    releases it and runs on until the pseudo-resistor nodes have settled, and
    the DC state is judged at its end. The second seeds every node there and
    finds the operating point with settle low and the DC holds, by Newton or
    by stepping that ends in Newton, and it must lie near the settled state.
    Bench lines in extra go into both runs. Returns the notes on the held
    state.
    """
    field_source = f"Vfield field 0 {field}\n{extra}\n"

    def deck(supplies, settle, optran):
        return (deck_head(folder, f"{name}: settle", code, hall, coil, supplies)
                + field_source + SETTLE_RUN.format(settle=settle, start=optran, end=SETTLE_END,
                                                   kept=SETTLE_END - 0.02, largest="5m"))

    start, output = settle_from_starts(folder, name, deck)
    cpu, points = transient_cost(output)
    notes_start = f"note: settle run started from {start}; it took {cpu:.0f} s of CPU and " \
        f"{points} time points"
    names, table = read_ascii_raw(folder / "settled.raw")
    if "time" not in names or table[-1, names.index("time")] < SETTLE_END * (1 - 1e-6):
        raise MeasureError(f"{name}: the settle run stopped before {SETTLE_END} s")
    (folder / "nodeset.spice").write_text("\n".join(nodeset_lines(names, table[-1])) + "\n")
    values = {figure: settled_difference(names, table[-1], first, second)
              for figure, (first, second) in SETTLED_FIGURES.items()}
    notes = [notes_start] + check_held_state(values, float(os.environ["SIGNOFF_VDD"]))

    held = deck_head(folder, f"{name}: held", code, hall, coil, STEADY) + field_source
    refused = []
    for way, options, optran in STRATEGIES:
        try:
            output = simulate(folder, f"{name}_op", held + HELD_RUN.format(
                analysis="", options=options, optran=optran))
            if NOT_A_SOLUTION in output:
                raise MeasureError("the pseudo-transient")
            method = solution_method(output)
            operating_point_shift(names, table[-1], read_printed(folder / "held_nodes.txt",
                                                                 SHIFT_NODES))
            break
        except MeasureError as error:
            refused.append(f"{way}: {error}")
    else:
        raise MeasureError(f"{name}: no way to the operating point gave a Newton solution "
                           "near the settled state (" + "; ".join(refused) + ")")
    notes += [f"note: not used: {reason}" for reason in refused]
    notes.append(f"note: held operating point with {way}, reached by {method}")
    output = simulate(folder, name, held + HELD_RUN.format(analysis=analysis, options=options,
                                                           optran=optran))
    if NOT_A_SOLUTION in output:
        raise MeasureError(f"{name}: the analysis took its operating point from the "
                           "pseudo-transient, which the operating-point run did not")
    shift = operating_point_shift(names, table[-1], read_printed(folder / "held_nodes.txt",
                                                                 SHIFT_NODES))
    notes.append(f"note: the operating point moves the main nodes by {shift * 1e3:.2f} mV "
                 f"at most from the settled state")
    holds = read_printed(folder / "held_holds.txt", HOLD_FIGURES)
    notes.append("note: DC holds at the operating point carry " +
                 ", ".join(f"{figure[5:]} {holds[figure] * 1e15:.1f} fA" for figure in HOLD_FIGURES))
    return notes



