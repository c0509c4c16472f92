# ==============================================================================
# test_transconductor.py    known answers and bad inputs for the coil_gm bench
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import MeasureError  # noqa: E402
from transconductor import figures, nodesets  # noqa: E402

FREQUENCY = np.logspace(4, 9, 201)


def held_folder(tmp_path, pole_hz=4e6, voh=None):
    """A held run with a first-order roll-off at pole_hz and a 1 kHz high-pass."""
    for name in ("held.log", "voh.txt"):
        shutil.copy(CASES / "transconductor_newton" / name, tmp_path / name)
    if voh is not None:
        (tmp_path / "voh.txt").write_text(f"voh_p_mv = {voh[0]}\nvoh_n_mv = {voh[1]}\n")
    s = 1j * FREQUENCY
    response = 0.39 * (s / 1e3) / (1 + s / 1e3) / (1 + s / pole_hz)
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(FREQUENCY, response)]
    (tmp_path / "response.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_single_pole_is_found(tmp_path):
    method, voh, corner = figures(held_folder(tmp_path, pole_hz=4e6))
    assert method == "Newton"
    assert corner == pytest.approx(4e6, rel=0.02)


def test_pole_is_read_against_the_200_khz_gain(tmp_path):
    # With the pole at 1 MHz the gain at 200 kHz is already 2 % down, so the
    # point lies 4 % above the pole: |H|^2 halves where 1 + x^2 = 2 (1 + 0.2^2).
    corner = figures(held_folder(tmp_path, pole_hz=1e6))[2]
    assert corner == pytest.approx(1e6 * math.sqrt(2 * (1 + 0.2 ** 2) - 1), rel=0.005)


def test_voh_within_limit_is_passed_on(tmp_path):
    voh = figures(held_folder(tmp_path, voh=(-49.0, 3.0)))[1]
    assert voh == {"voh_p_mv": -49.0, "voh_n_mv": 3.0}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("voh", [(51.0, 0.0), (0.0, -51.0)])
def test_voh_off_target_fails(tmp_path, voh):
    with pytest.raises(MeasureError, match="V_OH"):
        figures(held_folder(tmp_path, voh=voh))


def test_pseudo_transient_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "held.log").write_text("Note: Transient op started\n"
                                     "Note: Transient op finished successfully\n")
    with pytest.raises(MeasureError, match="pseudo-transient"):
        figures(folder)


def test_missing_response_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "response.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(folder)


def test_missing_log_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "held.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(folder)


def test_garbled_response_fails(tmp_path):
    folder = held_folder(tmp_path)
    shutil.copy(CASES / "transconductor_garbled" / "response.txt", folder / "response.txt")
    with pytest.raises(MeasureError):
        figures(folder)


def test_garbled_voh_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "voh.txt").write_text("voh_p_mv = 12.6\nvoh_n_mv = twelve\n")
    with pytest.raises(MeasureError, match="not a number"):
        figures(folder)


# ------------------------------------------------------------------------------
# Nodesets
# ------------------------------------------------------------------------------

def test_nodesets_leave_out_the_coil(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 3.3\n"
                    ".ic v(emf) = 1e-9\n.ic v(voh_p) = 1.6626\n.ic v(xgm.d1) = 1.31\n")
    lines = nodesets(path).splitlines()
    assert lines == [".nodeset v(vdd)=3.3", ".nodeset v(voh_p)=1.6626",
                     ".nodeset v(xgm.d1)=1.31"]


def test_nodesets_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        nodesets(tmp_path / "settled.ic")
