# ==============================================================================
# test_measure.py    known answers and bad inputs for the bench measurements
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import (MeasureError, highpass_corner, integrated_input_noise,  # noqa: E402
                     lowpass_corner, phase_margin, read_response, read_table,
                     trim_figures, window_figures)

FREQUENCY = np.logspace(0, 9, 181)
S = 2j * math.pi * FREQUENCY


def write_response(path, frequency, values):
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_integrator_has_ninety_degrees():
    unity = 2 * math.pi * 1e3
    assert phase_margin(FREQUENCY, unity / S) == pytest.approx(90, abs=0.5)


def test_integrator_with_pole_at_unity():
    # x sqrt(1 + x^2) = 1 at the crossing, so the margin is 90 - atan(0.786)
    unity = 2 * math.pi * 1e5
    loop = unity / S / (1 + S / unity)
    expected = 90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2)))
    assert phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.5)


def test_wrong_sign_is_negative():
    unity = 2 * math.pi * 1e3
    assert phase_margin(FREQUENCY, -unity / S) == pytest.approx(-90, abs=0.5)


def test_dc_gain_loop_with_two_poles():
    loop = 1000 / (1 + S / (2 * math.pi * 1e3)) / (1 + S / (2 * math.pi * 1e6))
    margin = phase_margin(FREQUENCY, loop)
    crossing = 7.86e5
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=1.0)
    assert 45 < margin < 60


def test_loop_above_one_at_the_end_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, 1e12 / S)


def test_loop_never_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, 0.1 / (1 + S / 1e3))


def test_worst_file_is_reported_in_both_orders(tmp_path):
    unity = 2 * math.pi * 1e5
    good = tmp_path / "loop_dm.txt"
    poor = tmp_path / "loop_dm_reset.txt"
    write_response(good, FREQUENCY, unity / S)
    write_response(poor, FREQUENCY, unity / S / (1 + S / unity))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = ROOT / "benches" / "post" / "stability.py"
    first = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert "pm_dm_deg = 51.8" in first.stdout
    good.rename(tmp_path / "loop_dm_x.txt")
    poor.rename(tmp_path / "loop_dm_a.txt")
    second = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert "pm_dm_deg = 51.8" in second.stdout


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def test_highpass_corner_of_first_order():
    corner = 2 * math.pi * 25
    frequency = np.logspace(-1, 5, 121)
    s = 2j * math.pi * frequency
    assert highpass_corner(frequency, s / (s + corner)) == pytest.approx(25, rel=0.01)


def test_highpass_without_corner_fails():
    frequency = np.logspace(-1, 5, 121)
    with pytest.raises(MeasureError):
        highpass_corner(frequency, np.ones_like(frequency))


def test_lowpass_two_equal_poles():
    pole = 2 * math.pi * 3e6
    response = 200 / (1 + S / pole) ** 2
    expected = 3e6 * math.sqrt(math.sqrt(2) - 1)
    assert lowpass_corner(FREQUENCY, response, 2e4) == pytest.approx(expected, rel=0.01)


def test_lowpass_is_against_the_reference_gain():
    # a 2 kHz high-pass ahead of the pole: at 20 kHz the gain is already flat
    response = (S / (S + 2 * math.pi * 2e3)) / (1 + S / (2 * math.pi * 1e6))
    assert lowpass_corner(FREQUENCY, response, 2e4) == pytest.approx(1e6, rel=0.02)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def plan_currents():
    codes = np.arange(128)
    return codes, 2e-6 * (186 + codes)


def test_trim_of_the_plan():
    codes, currents = plan_currents()
    low, high, step = trim_figures(codes, currents)
    assert low == pytest.approx(-25.6, abs=0.01)
    assert high == pytest.approx(25.2, abs=0.01)
    assert step == pytest.approx(0.4, abs=0.001)


@pytest.mark.parametrize("big_code", [10, 100])
def test_trim_step_finds_the_largest_either_side(big_code):
    codes, currents = plan_currents()
    currents = currents.copy()
    currents[big_code:] += 4e-6
    _, _, step = trim_figures(codes, currents)
    assert step == pytest.approx((2e-6 + 4e-6) / currents[64] * 100, rel=1e-6)


def test_trim_in_any_order():
    codes, currents = plan_currents()
    order = np.random.default_rng(7).permutation(128)
    assert trim_figures(codes[order], currents[order]) == pytest.approx(trim_figures(codes, currents))


def test_trim_missing_code_fails():
    table = read_table(CASES / "short_trim" / "trim.txt", 2)
    with pytest.raises(MeasureError):
        trim_figures(table[:, 0], table[:, 1])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_noise_over_the_band():
    frequency = np.logspace(1, 7, 61)
    density = np.full_like(frequency, 2e-6)
    gain = np.full_like(frequency, 200.0)
    expected = 1e-8 * math.sqrt(1e6 - 100)
    assert integrated_input_noise(frequency, density, gain, 100, 1e6) == pytest.approx(expected, rel=0.01)


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError):
        integrated_input_noise(frequency, np.ones_like(frequency), np.ones_like(frequency), 100, 1e6)


# ------------------------------------------------------------------------------
# Channel window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_window_mean_and_ripple(offset):
    time = np.linspace(0, 1.2e-3, 24001)
    signal = offset + 0.005 * np.sin(2 * math.pi * 1e4 * time + 0.4) + 0.02 * np.sin(2 * math.pi * 2e4 * time)
    mean, amplitude = window_figures(time, signal, 0.3e-3, 8, 1e4)
    assert mean == pytest.approx(offset, abs=1e-5)
    assert amplitude == pytest.approx(0.005, rel=0.01)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        window_figures(time, np.zeros_like(time), 0.5e-3, 8, 1e4)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_response(CASES / "garbled_loop" / "loop_dm.txt")


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_response(CASES / "empty_dir" / "loop_dm.txt")


@pytest.mark.parametrize("script", ["stability.py", "trim.py", "corner.py"])
def test_scripts_fail_without_data(script):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "empty_dir"))
    result = subprocess.run([sys.executable, ROOT / "benches" / "post" / script],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_stability_script_fails_on_garbled_data():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "garbled_loop"))
    result = subprocess.run([sys.executable, ROOT / "benches" / "post" / "stability.py"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

from measure import settling_time  # noqa: E402


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_first_order_settling_to_ten_percent(direction):
    tau = 100e-9
    time = np.linspace(0, 3e-6, 30001)
    step = np.where(time < 1e-6, 0.0, direction * 0.2 * (1 - np.exp(-(time - 1e-6) / tau)))
    settled = settling_time(time, step, 1e-6, direction * 0.2, 0.02)
    assert settled == pytest.approx(tau * math.log(10), rel=0.01)


def test_ringing_counts_its_last_exit():
    time = np.linspace(0, 10e-6, 100001)
    ring = 1 - np.exp(-time / 1e-6) * np.cos(2 * math.pi * 1e6 * time)
    settled = settling_time(time, ring, 0.0, 1.0, 0.05)
    # the envelope exp(-t/1us) drops under 5 % near 3.0 us
    assert 2.5e-6 < settled < 3.0e-6


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling_time(time, time * 1e6, 0.0, 0.1, 0.01)
