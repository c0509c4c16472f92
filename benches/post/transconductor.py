# ==============================================================================
# transconductor.py    coil_gm bandwidth about a seeded Newton operating point
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, fail, lowpass_corner, read_printed, read_response,  # noqa: E402
                     solution_method)

ROOT = Path.cwd()
DECK = ROOT / "benches" / "transconductor.sp"
REFERENCE_HZ = 200e3
VOH_LIMIT_MV = 50.0

# settle high, so the servo's PI loop is near 8 kHz and settled well within this
SETTLE_MS = 3
SETTLE = f"tran 1u {SETTLE_MS}m uic"

# the coil model's inductor makes a nodeset on its nodes singular
COIL_NODES = {"field", "emf", "coil_a", "coil_b"}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def bench_parts(text, root):
    """Netlist and control section of the testbench, with absolute includes."""
    lines = text.splitlines()[1:]
    netlist, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            netlist.append(re.sub(r"(?i)^\.include\s+(?!/)(\S+)", rf".include {root}/\1", line))
        if word == ".endc":
            inside = False
    if not control:
        raise MeasureError("the testbench has no control section")
    return "\n".join(netlist), "\n".join(control)


def deck(title, netlist, control, extra=""):
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{netlist}\n{extra}\n{control}\n.end\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", output):
        raise MeasureError(f"ngspice failed in {name}; see {name}.log")
    return output


def nodesets(path):
    """The settled state written by wrnodev, as nodesets."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if found and found[1] not in COIL_NODES:
            lines.append(f".nodeset v({found[1]})={found[2]}")
    if not any(".xgm." in line or "v(voh_p)" in line for line in lines):
        raise MeasureError(f"{path}: the settled state holds no node of coil_gm")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def figures(folder):
    """Operating-point method, V_OH from vcm in mV, and the upper -3 dB point in Hz."""
    log = folder / "held.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    method = solution_method(log.read_text(errors="replace"))
    voh = read_printed(folder / "voh.txt", ["voh_p_mv", "voh_n_mv"])
    worst = max(voh.values(), key=abs)
    if abs(worst) > VOH_LIMIT_MV:
        raise MeasureError(f"V_OH sits {worst:.1f} mV from vcm, beyond {VOH_LIMIT_MV:g} mV")
    corner = lowpass_corner(*read_response(folder / "response.txt"), REFERENCE_HZ)
    return method, voh, corner


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist, control = bench_parts(DECK.read_text(), ROOT)
        settle_control = f".control\nset num_threads=1\n{SETTLE}\nwrnodev settled.ic\n.endc"
        simulate(folder, "settle", deck("transconductor settle run", netlist, settle_control))
        simulate(folder, "held", deck("transconductor held", netlist, control,
                                      nodesets(folder / "settled.ic")))
        method, voh, corner = figures(folder)
    except MeasureError as error:
        fail(str(error))
    print(f"note: operating point by {method}, seeded from a {SETTLE_MS} ms settle run")
    print(f"note: V_OH at {voh['voh_p_mv']:.2f} mV and {voh['voh_n_mv']:.2f} mV from vcm")
    print(f"f3db_mhz = {corner / 1e6:.3f}")


if __name__ == "__main__":
    main()
