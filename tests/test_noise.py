# ==============================================================================
# test_noise.py    known answers and bad inputs for the held noise figure
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import held  # noqa: E402
from measure import (MeasureError, instance_of, noise_by_instance,  # noqa: E402
                     noise_generators, read_ascii_raw)

CHOPPED = ["xdut.xccia"]


def coil_flicker_ut():
    """200 nV/rtHz at 1 kHz as 1/sqrt(f), times R0 C0 / (n A |1 + j f/f_c|), 100 Hz to 1 MHz."""
    density_1k, turns_area, time_constant = 200e-9, 32e-6, 80e-6
    corner = 1 / (2 * math.pi * time_constant)

    def primitive(f):
        # integral of 1 / (f (1 + (f/f_c)^2)) df
        x = f / corner
        return math.log(x) - 0.5 * math.log(1 + x * x)

    power = density_1k ** 2 * 1e3 * (time_constant / turns_area) ** 2 * (primitive(1e6) - primitive(100))
    return math.sqrt(power) * 1e6


def case_folder(tmp_path, held_spectra, spinning):
    shutil.copy(held_spectra, tmp_path / held.HELD_FILE)
    shutil.copy(spinning, tmp_path / held.SPINNING_FILE)
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_hand_figure_of_the_coil_flicker():
    assert coil_flicker_ut() == pytest.approx(27.4, rel=0.01)


def test_coil_flicker_alone_gives_its_hand_figure():
    figures = held.measure(CASES / "noise_coil", CHOPPED)
    assert figures["spinning"] * 1e3 == pytest.approx(coil_flicker_ut(), rel=0.02)


def test_returning_coil_noise_raises_only_the_held_figure(tmp_path):
    spinning = CASES / "noise_coil" / held.SPINNING_FILE
    returned = held.measure(CASES / "noise_coil", CHOPPED)
    plain = held.measure(case_folder(tmp_path, spinning, spinning), CHOPPED)
    assert returned["spinning"] == pytest.approx(plain["spinning"], rel=1e-9)
    assert plain["held"] == pytest.approx(plain["spinning"], rel=1e-9)
    assert returned["held"] > 3 * returned["spinning"]


def test_chopped_flicker_is_left_in_only_for_the_note():
    figures = held.measure(CASES / "noise_coil", CHOPPED)
    # the ccia flicker is ten times the coil's below f_c and more above it
    assert figures["with_flicker"] > 5 * figures["spinning"]


def test_two_point_case_through_the_bench(tmp_path):
    raw = CASES / "noise_raw" / "noise_spectra.txt"
    figures = held.measure(case_folder(tmp_path, raw, raw), ["x1.xccia"])
    # density/gain falls from sqrt(41)/200 to sqrt(5)/200 between the two points
    grid = np.logspace(2, 6, 2000)
    density = np.interp(np.log10(grid), [2, 6], [math.sqrt(41) / 200, math.sqrt(5) / 200])
    expected = math.sqrt(np.trapezoid(density ** 2, grid))
    assert figures["spinning"] == pytest.approx(expected, rel=0.01)
    assert figures["held"] == pytest.approx(expected, rel=0.01)


# Powers at 100 Hz: ccia pair flicker 16 and white 4, ccia gain resistor
# flicker 9 and white 1, so 30 in all; at 1 MHz white noise alone, 5. Gain 200.
KEPT_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
              "onoise_n.x1.xccia.xm1.nsg13_hv_nmos_flicker",
              "onoise_n.x1.xccia.xm1.nsg13_hv_nmos_idid",
              "onoise_n.x1.xccia.xr2p.nr1_body 1/f noise",
              "onoise_n.x1.xccia.xr2p.nr1_body thermal noise"]
KEPT_ROWS = [[100.0, 30 ** 0.5 / 200, 30 ** 0.5, 4.0, 2.0, 3.0, 1.0],
             [1e6, 5 ** 0.5 / 200, 5 ** 0.5, 0.0, 2.0, 0.0, 1.0]]


def write_raw(path, names, rows):
    lines = ["Title: kept flicker case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t" + "\n\t".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def band_noise(density_100, density_1m):
    grid = np.logspace(2, 6, 2000)
    density = np.interp(np.log10(grid), [2, 6], [density_100, density_1m])
    return math.sqrt(np.trapezoid(density ** 2, grid))


def test_kept_resistor_flicker_stays_in_the_estimate(tmp_path):
    raw = write_raw(tmp_path / "kept.txt", KEPT_NAMES, KEPT_ROWS)
    folder = case_folder(tmp_path, raw, raw)
    kept = held.measure(folder, ["x1.xccia"], ["x1.xccia.xr2p"])
    plain = held.measure(folder, ["x1.xccia"])
    # kept: 4 + 9 + 1 = 14 at 100 Hz; plain: 4 + 1 = 5; 5 at 1 MHz in both
    assert kept["spinning"] == pytest.approx(band_noise(14 ** 0.5 / 200, 5 ** 0.5 / 200), rel=0.01)
    assert plain["spinning"] == pytest.approx(band_noise(5 ** 0.5 / 200, 5 ** 0.5 / 200), rel=0.01)
    assert kept["kept_flicker"] == pytest.approx(band_noise(3 / 200, 0.0), rel=0.01)
    assert plain["kept_flicker"] == 0.0


def test_kept_device_without_flicker_fails(tmp_path):
    raw = write_raw(tmp_path / "kept.txt", KEPT_NAMES, KEPT_ROWS)
    with pytest.raises(MeasureError):
        held.measure(case_folder(tmp_path, raw, raw), ["x1.xccia"], ["x1.xccia.xr9p"])


# ------------------------------------------------------------------------------
# Sources by instance
# ------------------------------------------------------------------------------

def test_instances_add_up_to_the_estimate():
    figures = held.measure(CASES / "noise_coil", CHOPPED)
    instances = figures["instances"]
    assert set(instances) == {"xdut.xgm", "xdut.xccia"}
    assert instances["xdut.xgm"] * 1e3 == pytest.approx(coil_flicker_ut(), rel=0.02)
    assert instances["xdut.xccia"] == 0
    total = math.sqrt(sum(value ** 2 for value in instances.values()))
    assert total == pytest.approx(figures["spinning"], rel=1e-6)


def test_device_totals_are_not_counted_twice():
    names, table = read_ascii_raw(CASES / "noise_raw" / "noise_spectra.txt")
    generators = [names[column] for column in noise_generators(names, table)]
    assert "onoise_n.x1.xccia.xm1.nsg13_hv_nmos" not in generators
    assert len(generators) == 5


@pytest.mark.parametrize("name, instance", [
    ("onoise_n.xdut.xgm.xm1.nsg13_hv_nmos_flicker", "xdut.xgm"),
    ("onoise_n.xdut.xripple.xrsp01.nr1_body 1/f noise", "xdut.xripple"),
    ("onoise_r.xplate.rab", "xplate"),
    ("onoise_rload", "rload"),
])
def test_instance_of_a_generator(name, instance):
    assert instance_of(name) == instance


@pytest.mark.parametrize("order", [1, -1])
def test_largest_sources_are_listed_first(order):
    sources = [("xdut.xccia", 0.001), ("xdut.xgm", 0.027), ("xdut.xcomb", 0.01)][::order]
    figures = {"spinning": 0.03, "held": 0.3, "with_flicker": 0.04, "kept_flicker": 0.002,
               "instances": dict(sources)}
    lines = held.notes(figures)
    assert lines[-1].endswith("xdut.xgm 27.000, xdut.xcomb 10.000, xdut.xccia 1.000")
    assert all("=" not in line for line in lines)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_files_fail():
    with pytest.raises(MeasureError):
        held.measure(CASES / "empty_dir", CHOPPED)


@pytest.mark.parametrize("missing", ["HELD_FILE", "SPINNING_FILE"])
def test_either_file_missing_fails(tmp_path, missing):
    folder = case_folder(tmp_path, CASES / "noise_coil" / held.HELD_FILE,
                         CASES / "noise_coil" / held.SPINNING_FILE)
    (folder / getattr(held, missing)).unlink()
    with pytest.raises(MeasureError):
        held.measure(folder, CHOPPED)


@pytest.mark.parametrize("garbled", ["held", "spinning"])
def test_either_file_garbled_fails(tmp_path, garbled):
    good = CASES / "noise_raw" / "noise_spectra.txt"
    bad = CASES / "noise_garbled" / "noise_spectra.txt"
    folder = case_folder(tmp_path, bad if garbled == "held" else good,
                         bad if garbled == "spinning" else good)
    with pytest.raises(MeasureError):
        held.measure(folder, ["x1.xccia"])


def test_spectra_without_generators_fail(tmp_path):
    # a sweep written without its generators cannot be brought to the white floor
    names, table = read_ascii_raw(CASES / "noise_coil" / held.SPINNING_FILE)
    keep = [names.index(name) for name in ("frequency", "inoise_spectrum", "onoise_spectrum")]
    lines = ["Title: totals only", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{names[column]}\tvoltage-density" for index, column in enumerate(keep)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t" + "\n\t".join(f"{row[column]:.9e}" for column in keep))
    path = tmp_path / "totals.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        held.measure(case_folder(tmp_path, path, path), CHOPPED)


def test_generators_short_of_the_total_fail():
    names, table = read_ascii_raw(CASES / "noise_coil" / held.SPINNING_FILE)
    table = table.copy()
    table[:, names.index("onoise_n.xdut.xgm.xm1.nsg13_hv_nmos_flicker")] *= 0.5
    with pytest.raises(MeasureError):
        noise_by_instance(names, table, CHOPPED, 100, 1e6)


def test_zero_input_density_fails():
    names, table = read_ascii_raw(CASES / "noise_coil" / held.SPINNING_FILE)
    assert noise_by_instance(names, table, CHOPPED, 100, 1e6)
    table = table.copy()
    table[3, names.index("inoise_spectrum")] = 0
    with pytest.raises(MeasureError):
        noise_by_instance(names, table, CHOPPED, 100, 1e6)
