# ==============================================================================
# test_measure.py    known answers and bad inputs for the bench measurements
# ==============================================================================

import math
import os
import re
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


def test_small_lead_at_the_start_is_kept():
    # zero at 10 Hz under a pole at 20 Hz: about +2.9 deg of lead at 1 Hz
    loop = 3 * (1 + S / (2 * math.pi * 10)) / (1 + S / (2 * math.pi * 20)) / (1 + S / (2 * math.pi * 1e5))
    margin = phase_margin(FREQUENCY, loop)
    crossing = 1e5 * math.sqrt(35)
    expected = 180 - math.degrees(math.atan(crossing / 1e5))
    assert margin == pytest.approx(expected, abs=1.0)


def test_positive_feedback_at_dc_is_caught():
    loop = -1000 / (1 + S / (2 * math.pi * 1e3))
    assert phase_margin(FREQUENCY, loop) < 5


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
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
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


# ------------------------------------------------------------------------------
# Noise rawfile
# ------------------------------------------------------------------------------

from measure import read_ascii_raw, white_floor_output  # noqa: E402


def test_white_floor_removes_only_chopped_flicker():
    names, table = read_ascii_raw(CASES / "noise_raw" / "noise_spectra.txt")
    frequency, output = white_floor_output(names, table, ["x1.xccia"])
    assert frequency[0] == pytest.approx(100)
    # 66 less 25 of ccia flicker leaves 41; the coil's flicker stays
    assert output[0] == pytest.approx(math.sqrt(41), rel=1e-5)
    assert output[1] == pytest.approx(math.sqrt(5), rel=1e-5)


def test_unknown_chopped_instance_fails():
    names, table = read_ascii_raw(CASES / "noise_raw" / "noise_spectra.txt")
    with pytest.raises(MeasureError):
        white_floor_output(names, table, ["x1.xccia", "x1.xinv"])


def test_garbled_rawfile_fails():
    with pytest.raises(MeasureError):
        read_ascii_raw(CASES / "noise_garbled" / "noise_spectra.txt")


# ------------------------------------------------------------------------------
# Channel window script
# ------------------------------------------------------------------------------

from measure import transient_cost  # noqa: E402

RUSAGE = """No. of Data Rows : 61234

Transient analysis time = {cpu}

Transient timepoints = {points}

Note: Simulation executed from .control section
"""


def write_channel(folder, settle_low_at, offset_v, ripple_v, fast_low_at=None):
    time = np.linspace(0, 2.5e-3, 25001)
    output = offset_v + ripple_v * np.cos(2 * math.pi * 1e4 * time)
    supply = 3.5e-3 + 0.5e-3 + 0 * time
    plate = 0.5e-3 + 0 * time
    settle = np.where(time < settle_low_at, 1.2, 0.0)
    fast_low_at = settle_low_at + 0.4e-3 if fast_low_at is None else fast_low_at
    fast = np.where((time >= settle_low_at) & (time < fast_low_at), 1.2, 0.0)
    vddl = 1.2 + 0 * time
    small = 0.1 * np.sin(2 * math.pi * 1e4 * time)
    rows = np.column_stack([time, output, supply, plate, settle, fast, vddl, small, small, small])
    np.savetxt(folder / "channel.txt", rows)
    (folder / "run.log").write_text(RUSAGE.format(cpu=412.5, points=61234))


def run_channel(folder, start="1.6e-3"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, ROOT / "benches" / "post" / "channel.py", start],
                          env=environment, capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("offset_v", [0.02, -0.02])
def test_channel_known_answer(tmp_path, offset_v):
    write_channel(tmp_path, 0.4e-3, offset_v, 0.004)
    result = run_channel(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_ut"] == pytest.approx(offset_v / 200 * 1e6, abs=0.5)
    assert values["ripple_ut"] == pytest.approx(20, abs=0.5)
    assert values["supply_ma"] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("first_v, last_v", [(0.004, 0.001), (0.001, 0.004)])
def test_channel_notes_the_first_and_last_period(tmp_path, first_v, last_v):
    write_channel(tmp_path, 0.4e-3, 0.0, 0.0)
    table = np.loadtxt(tmp_path / "channel.txt")
    time = table[:, 0]
    amplitude = np.where(time < 1.7e-3, first_v, np.where(time < 2.3e-3, 0.002, last_v))
    table[:, 1] = amplitude * np.cos(2 * math.pi * 1e4 * time)
    np.savetxt(tmp_path / "channel.txt", table)
    result = run_channel(tmp_path)
    assert result.returncode == 0, result.stderr
    found = re.search(r"ripple ([\d.]+) uT in the first period of the window and ([\d.]+) uT "
                      r"in the last", result.stdout)
    assert found, result.stdout
    assert float(found.group(1)) == pytest.approx(first_v / 200 * 1e6, abs=0.2)
    assert float(found.group(2)) == pytest.approx(last_v / 200 * 1e6, abs=0.2)


def test_channel_notes_the_transient_cost(tmp_path):
    write_channel(tmp_path, 0.4e-3, 0.0, 0.0)
    result = run_channel(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "took 412 s of CPU and 61234 time points" in result.stdout


def test_channel_fails_without_its_log(tmp_path):
    write_channel(tmp_path, 0.4e-3, 0.0, 0.0)
    (tmp_path / "run.log").unlink()
    result = run_channel(tmp_path)
    assert result.returncode != 0
    assert "offset_ut" not in result.stdout


def test_transient_cost_known_answer():
    assert transient_cost(RUSAGE.format(cpu=95.25, points=2100)) == (95.25, 2100)


@pytest.mark.parametrize("text", ["Note: Simulation executed from .control section\n",
                                  RUSAGE.format(cpu=1.0, points=10) * 2,
                                  RUSAGE.format(cpu="n/a", points=10)])
def test_transient_cost_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(MeasureError):
        transient_cost(text)


def test_channel_fails_with_settle_in_window(tmp_path):
    write_channel(tmp_path, 2.0e-3, 0.0, 0.0)
    result = run_channel(tmp_path)
    assert result.returncode != 0
    assert "offset_ut" not in result.stdout


def test_channel_fails_with_fast_in_window(tmp_path):
    write_channel(tmp_path, 0.4e-3, 0.0, 0.0, fast_low_at=1.7e-3)
    result = run_channel(tmp_path)
    assert result.returncode != 0
    assert "fast is high" in result.stderr + result.stdout
    assert "offset_ut" not in result.stdout


def test_channel_fails_on_short_record(tmp_path):
    write_channel(tmp_path, 0.4e-3, 0.0, 0.0)
    result = run_channel(tmp_path, start="2.0e-3")
    assert result.returncode != 0


from measure import periodic_difference  # noqa: E402


def test_step_through_ripple_and_spikes():
    period = 100e-6
    time = np.linspace(0, 2e-3, 400001)
    ripple = 0.03 * np.sin(2 * math.pi * time / period)
    # output spikes at each phase edge, smoothed by the combiner
    phase = np.mod(time, period / 2)
    spikes = 0.5 * np.exp(-0.5 * (np.minimum(phase, period / 2 - phase) / 100e-9) ** 2)
    tau = 150e-9
    step_time = 1.525e-3
    step = 0.2 * (1 - np.exp(-np.maximum(time - step_time, 0.0) / tau))
    relative, response = periodic_difference(time, ripple + spikes + step, step_time, period, 4)
    settled = float(np.mean(response[relative > 3 * period]))
    assert settled == pytest.approx(0.2, rel=0.01)
    assert settling_time(relative, response, 0.0, settled, 0.1 * settled) == pytest.approx(tau * math.log(10), rel=0.03)


def test_step_needs_the_periods_before():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        periodic_difference(time, time, 0.2e-3, 100e-6, 4)


# ------------------------------------------------------------------------------
# Gain-match trim search
# ------------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "benches"))
import channel_deck  # noqa: E402
import step  # noqa: E402


@pytest.mark.parametrize("coil, hall, code", [(0.2, 0.2, 64), (0.22, 0.2, 89), (0.18, 0.2, 39)])
def test_trim_code_matches_the_hall_gain_to_the_coil_gain(coil, hall, code):
    # 250 units at code 64; 10 % more coil gain needs 275 units, code 89
    assert step.trim_code(coil, hall) == code


@pytest.mark.parametrize("coil, hall", [(-0.2, 0.2), (0.2, -0.2)])
def test_trim_refuses_a_path_of_the_wrong_sign(coil, hall):
    with pytest.raises(step.MeasureError):
        step.trim_code(coil, hall)


def test_trim_pins_are_binary_from_bit_zero():
    assert channel_deck.trim_pins(64) == "0 0 0 0 0 0 vdd"
    assert channel_deck.trim_pins(5) == "vdd 0 vdd 0 0 0 0"


# ------------------------------------------------------------------------------
# Held operating point
# ------------------------------------------------------------------------------

from measure import read_printed  # noqa: E402

HELD_OK = {"ccia_error_p": 2e-3, "ccia_error_n": -1e-3, "inverting_split": 0.012,
           "integrator_output": -0.02, "servo_error": -4e-4}
VDD = 3.0


def test_printed_values_are_read(tmp_path):
    path = tmp_path / "held_state.txt"
    path.write_text("ccia_error_p = 1.5000000000e-03\nservo_error = -2.0e-04\n")
    values = read_printed(path, ["ccia_error_p", "servo_error"])
    assert values == {"ccia_error_p": 1.5e-3, "servo_error": -2e-4}


@pytest.mark.parametrize("text", ["ccia_error_p = 1e-3\n",
                                  "ccia_error_p = 1e-3\nservo_error = abc\n",
                                  "ccia_error_p 1e-3\nservo_error = 1e-3\n",
                                  "ccia_error_p = 1e-3\nccia_error_p = 2e-3\nservo_error = 0\n"])
def test_printed_values_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "held_state.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_printed(path, ["ccia_error_p", "servo_error"])


def test_printed_values_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_printed(tmp_path / "held_state.txt", ["ccia_error_p"])


@pytest.mark.parametrize("first, second", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_held_state_within_limits_gives_the_worst_side(first, second):
    values = dict(HELD_OK, ccia_error_p=first, ccia_error_n=second)
    notes = channel_deck.check_held_state(values, VDD)
    assert (f"ccia input to output {first * 1e3:.3f} mV on the p side, {second * 1e3:.3f} mV on "
            "the n side, 2.000 mV on the worse side and 3.000 mV differential") in notes[0]
    assert "ripple integrator output 20.00 mV differential of 1100 mV allowed" in notes[0]
    assert "servo integrator input 0.400 mV" in notes[0]
    assert "inverting stage split 12.00 mV" in notes[0]


@pytest.mark.parametrize("side", ["ccia_error_p", "ccia_error_n"])
@pytest.mark.parametrize("sign", [1, -1])
def test_held_state_fails_on_either_ccia_side(side, sign):
    values = dict(HELD_OK, ccia_error_p=sign * 0.031, ccia_error_n=sign * 0.031)
    with pytest.raises(MeasureError, match="ccia input to output 31.0 mV"):
        channel_deck.check_held_state(values, VDD)


def test_held_state_passes_equal_ccia_errors():
    values = dict(HELD_OK, ccia_error_p=0.02, ccia_error_n=0.02)
    assert "0.000 mV differential" in channel_deck.check_held_state(values, VDD)[0]


@pytest.mark.parametrize("first, second", [(2.6e-3, -2.6e-3), (-2.6e-3, 2.6e-3),
                                           (0.0052, 0.0), (0.0, 0.0052)])
def test_held_state_fails_on_the_ccia_differential_error(first, second):
    values = dict(HELD_OK, ccia_error_p=first, ccia_error_n=second)
    with pytest.raises(MeasureError, match="ccia differential error 5.20 mV"):
        channel_deck.check_held_state(values, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_state_judges_the_integrator_against_its_range(sign):
    channel_deck.check_held_state(dict(HELD_OK, integrator_output=sign * 1.0), VDD)
    channel_deck.check_held_state(dict(HELD_OK, integrator_output=sign * 1.2), 3.6)
    with pytest.raises(MeasureError, match="ripple integrator output 1.200 V"):
        channel_deck.check_held_state(dict(HELD_OK, integrator_output=sign * 1.2), VDD)


def test_held_state_ignores_the_inverting_stage_split():
    notes = channel_deck.check_held_state(dict(HELD_OK, inverting_split=-1.2), VDD)
    assert "inverting stage split 1200.00 mV" in notes[0]


def test_held_state_fails_beyond_the_servo_limit():
    with pytest.raises(MeasureError, match="servo integrator input"):
        channel_deck.check_held_state(dict(HELD_OK, servo_error=0.031), VDD)


def test_held_state_without_a_figure_fails():
    values = dict(HELD_OK)
    del values["integrator_output"]
    with pytest.raises(KeyError):
        channel_deck.check_held_state(values, VDD)


def test_nodesets_skip_inner_nodes_currents_and_the_coil():
    names = ["time", "v(xdut.xccia.vgp)", "v(n.xdut.xccia.xm1p.nsg13_hv_nmos#bi)",
             "i(vdd)", "v(xcoil.slope)", "v(out_p)"]
    lines = channel_deck.nodeset_lines(names, [0.3, 1.625, 0.0, -2e-3, 0.0, 1.65])
    assert lines == [".nodeset v(xdut.xccia.vgp)=1.625", ".nodeset v(out_p)=1.65"]


def test_nodesets_without_the_channel_fail():
    with pytest.raises(MeasureError):
        channel_deck.nodeset_lines(["time", "v(out_p)"], [0.3, 1.65])


def test_settled_difference_reads_the_named_nodes():
    names = ["time", "v(xdut.xservo.vgi)", "v(xdut.xservo.tap_p)"]
    assert channel_deck.settled_difference(names, [0.3, 1.649, 1.651], names[1], names[2]) \
        == pytest.approx(-0.002)
    assert channel_deck.settled_difference(names, [0.3, 1.649, 1.651], names[2], names[1]) \
        == pytest.approx(0.002)


def test_settled_difference_without_the_node_fails():
    with pytest.raises(MeasureError):
        channel_deck.settled_difference(["time", "v(a)"], [0.3, 1.0], "v(a)", "v(b)")


NEWTON_LOG = "Doing analysis at TEMP = 105.000000\nNo. of Data Rows : 1\n"
STEPPED_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
TRANSIENT_LOG = STEPPED_LOG.replace("Note: True gmin stepping completed",
                                    "Warning: True gmin stepping failed") + \
    "Note: Starting source stepping\nWarning: source stepping failed\n" \
    "Note: Transient op started\nNote: Transient op finished successfully\n"


SOURCE_LOG = ("Note: Starting dynamic gmin stepping\nCircuit: * noise: held\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nNo. of Data Rows : 1\n")


def test_operating_point_method_is_read_from_the_log():
    assert channel_deck.solution_method(NEWTON_LOG) == "Newton"
    assert channel_deck.solution_method(STEPPED_LOG).startswith("true gmin stepping, ending")
    assert channel_deck.solution_method(SOURCE_LOG).startswith("source stepping, ending")
    shared = SOURCE_LOG.replace("Note: Starting source", "OSDI(debug) n.xr1: WARNING: V(i1,c) "
                                "voltage is greater than specified by vmaxNote: Starting source")
    assert channel_deck.solution_method(shared).startswith("source stepping, ending")


def test_operating_point_with_every_stepping_failed_fails():
    log = SOURCE_LOG.replace("No. of", "Warning: source stepping failed\nNo. of")
    with pytest.raises(MeasureError):
        channel_deck.solution_method(log)


def test_operating_point_from_the_pseudo_transient_fails():
    with pytest.raises(MeasureError):
        channel_deck.solution_method(TRANSIENT_LOG)


def settled_and_op(moved, by):
    names = ["time"] + channel_deck.SHIFT_NODES
    settled = [0.3] + [1.6 + 0.01 * index for index in range(len(channel_deck.SHIFT_NODES))]
    op = dict(zip(channel_deck.SHIFT_NODES, settled[1:]))
    op[moved] += by
    return names, settled, op


@pytest.mark.parametrize("moved, by", [("v(out_p)", 0.004), ("v(xdut.xripple.int_n)", -0.004)])
def test_operating_point_shift_is_the_largest_move(moved, by):
    names, settled, op = settled_and_op(moved, by)
    op["v(xdut.amp_n)"] += 0.001
    assert channel_deck.operating_point_shift(names, settled, op) == pytest.approx(0.004)


@pytest.mark.parametrize("by", [0.051, -0.051])
def test_operating_point_on_another_branch_fails(by):
    names, settled, op = settled_and_op("v(xdut.inv_p)", by)
    with pytest.raises(MeasureError, match="another DC state"):
        channel_deck.operating_point_shift(names, settled, op)


def test_operating_point_shift_needs_every_node_in_the_settled_state():
    names, settled, op = settled_and_op("v(out_p)", 0.0)
    with pytest.raises(MeasureError):
        channel_deck.operating_point_shift(names[:-1], settled[:-1], op)


# ------------------------------------------------------------------------------
# Servo corner and its operating point
# ------------------------------------------------------------------------------

def corner_case(folder, log):
    frequency = np.logspace(-1, 5, 121)
    s = 2j * math.pi * frequency
    response = s / (s + 2 * math.pi * 16.5)
    rows = [f"{f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(frequency, response)]
    (folder / "highpass.txt").write_text("\n".join(rows) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, ROOT / "benches" / "post" / "corner.py"],
                          env=environment, capture_output=True, text=True)


def test_corner_script_names_the_operating_point_method(tmp_path):
    result = corner_case(tmp_path, "Note: Starting source stepping\n"
                                   "Note: Source stepping completed\n")
    assert result.returncode == 0
    assert "note: operating point by source stepping" in result.stdout
    assert "corner_hz = 16.5" in result.stdout


@pytest.mark.parametrize("log", [None, "Note: Transient op started\n"
                                       "Note: Transient op finished successfully\n",
                                 "Note: Starting dynamic gmin stepping\n"
                                 "Warning: Dynamic gmin stepping failed\n"])
def test_corner_script_fails_without_a_newton_operating_point(tmp_path, log):
    result = corner_case(tmp_path, log)
    assert result.returncode != 0
    assert "corner_hz" not in result.stdout


# ------------------------------------------------------------------------------
# Repeated time points
# ------------------------------------------------------------------------------

from measure import rising  # noqa: E402


def test_repeated_time_keeps_the_later_value():
    time, signal = rising([0.0, 1.0, 1.0, 2.0], [0.0, 5.0, 1.0, 2.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(signal) == [0.0, 1.0, 2.0]


def test_falling_time_fails():
    with pytest.raises(MeasureError, match="not rising"):
        rising([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0])


def test_window_with_a_repeated_point():
    time = np.linspace(0, 1e-3, 4001)
    signal = 0.25 + np.sin(2 * math.pi * 1e4 * time)
    time = np.insert(time, 2000, time[2000])
    signal = np.insert(signal, 2000, 7.0)
    mean, amplitude = window_figures(time, signal, 0.2e-3, 5, 1e4)
    assert mean == pytest.approx(0.25, abs=1e-3)
    assert amplitude == pytest.approx(1.0, rel=1e-3)
