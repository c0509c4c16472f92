# ==============================================================================
# test_stability.py    margins of a loop measured in two modes
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "post" / "stability.py"

FREQUENCY = np.logspace(0, 9, 181)
S = 2j * math.pi * FREQUENCY
UNITY = 2 * math.pi * 1e5

# an integrator has 90 deg, one with a pole at its unity frequency 51.8 deg
GOOD = UNITY / S
POOR = UNITY / S / (1 + S / UNITY)


def write_response(path, values):
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(FREQUENCY, values)]
    path.write_text("\n".join(rows) + "\n")


NEWTON_LOG = "Circuit: stab\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
STEPPING_LOG = NEWTON_LOG + "Note: Starting dynamic gmin stepping\n"
TRANSIENT_LOG = STEPPING_LOG + ("Warning: Dynamic gmin stepping failed\n"
                                "Note: Starting source stepping\n"
                                "Warning: source stepping failed\n"
                                "Note: Transient op started\n")


def run(folder, *required, log=NEWTON_LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *required], env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if line.startswith("note:"):
            continue
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


# ------------------------------------------------------------------------------
# Slow and fast mode
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group", ["dm", "cm"])
@pytest.mark.parametrize("worse", ["", "_fast"])
def test_least_margin_of_both_modes(tmp_path, group, worse):
    better = "_fast" if worse == "" else ""
    write_response(tmp_path / f"loop_{group}{worse}.txt", POOR)
    write_response(tmp_path / f"loop_{group}{better}.txt", GOOD)
    other = "cm" if group == "dm" else "dm"
    write_response(tmp_path / f"loop_{other}.txt", GOOD)
    write_response(tmp_path / f"loop_{other}_fast.txt", GOOD)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values[f"pm_{group}_deg"] == pytest.approx(51.8, abs=0.3)
    assert values[f"pm_{other}_deg"] == pytest.approx(90.0, abs=0.3)


def test_wrong_sign_in_fast_mode_is_negative(tmp_path):
    write_response(tmp_path / "loop_dm.txt", GOOD)
    write_response(tmp_path / "loop_dm_fast.txt", -GOOD)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_dm_deg"] == pytest.approx(-90.0, abs=0.3)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group", ["dm", "cm"])
def test_garbled_fast_mode_fails(tmp_path, group):
    for name in ("loop_dm.txt", "loop_cm.txt", "loop_dm_fast.txt", "loop_cm_fast.txt"):
        write_response(tmp_path / name, GOOD)
    shutil.copy(CASES / "garbled_loop" / "loop_dm.txt", tmp_path / f"loop_{group}_fast.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"pm_{group}_deg" not in result.stdout


def test_fast_mode_above_one_at_the_end_fails(tmp_path):
    write_response(tmp_path / "loop_dm.txt", GOOD)
    write_response(tmp_path / "loop_dm_fast.txt", 1e12 / S)
    result = run(tmp_path)
    assert result.returncode != 0


def test_a_named_mode_file_must_be_there(tmp_path):
    write_response(tmp_path / "loop_dm.txt", GOOD)
    write_response(tmp_path / "loop_cm.txt", GOOD)
    write_response(tmp_path / "loop_dm_fast.txt", GOOD)
    result = run(tmp_path, "loop_dm.txt", "loop_cm.txt", "loop_dm_fast.txt", "loop_cm_fast.txt")
    assert result.returncode != 0
    assert "loop_cm_fast.txt" in result.stderr
    assert "pm_dm_deg" not in result.stdout


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("log, method", [(NEWTON_LOG, "Newton"),
                                         (STEPPING_LOG, "dynamic gmin stepping, ending")])
def test_a_newton_operating_point_is_noted(tmp_path, log, method):
    write_response(tmp_path / "loop.txt", GOOD)
    result = run(tmp_path, log=log)
    assert result.returncode == 0, result.stderr
    assert f"note: operating point by {method}" in result.stdout
    assert figures(result.stdout)["pm_deg"] == pytest.approx(90, abs=0.5)


def test_a_pseudo_transient_operating_point_fails(tmp_path):
    write_response(tmp_path / "loop.txt", GOOD)
    result = run(tmp_path, log=TRANSIENT_LOG)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_a_missing_log_fails(tmp_path):
    write_response(tmp_path / "loop.txt", GOOD)
    result = run(tmp_path, log=None)
    assert result.returncode != 0
    assert "run.log" in result.stderr

