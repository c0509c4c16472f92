# ==============================================================================
# test_coil_gm_merge.py    known answers and bad inputs for the netlist merge
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coil_gm_merge"
sys.path.insert(0, str(ROOT / "layout"))

from coil_gm_merge import MergeError, main, merge, read, write  # noqa: E402

FEMTO = 1e-15


def near(value, rel=1e-6):
    # pytest.approx alone allows 1e-12 absolute, more than a whole capacitor
    return pytest.approx(value, rel=rel, abs=0)


def small():
    return (CASES / "small.spice").read_text()


def capacitance(result, first, second):
    return result["lumped"][tuple(sorted((first, second)))]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_parallel_units_become_one_device():
    result = merge(small())
    assert result["dummies"] == 1
    assert len(result["mos"]) == 1
    device = result["mos"][0]
    assert device["nets"] == ["out", "in", "vdd", "vdd"]
    assert device["w"] == near(20e-6)
    assert device["ng"] == 2

    # the second unit is drawn flipped, so its source area lands on out
    assert device["ad"] == near(8e-12)
    assert device["as"] == near(5e-12)
    assert device["pd"] == near(40e-6)
    assert device["ps"] == near(25e-6)


def test_series_segments_become_one_resistor():
    result = merge(small())
    assert len(result["resistors"]) == 1
    resistor = result["resistors"][0]
    assert set(resistor["nets"][:2]) == {"a", "b"}
    assert resistor["nets"][2] == "vss"
    assert resistor["l"] == near(40e-6)
    assert resistor["w"] == near(1e-6)


def test_capacitance_split_by_position():
    result = merge(small())

    # n1 sits a quarter of the way from a, n2 three quarters, and each body
    # at the middle of its own segment
    assert capacitance(result, "a", "vss") == near(15 * FEMTO)
    assert capacitance(result, "b", "vss") == near(13 * FEMTO)
    assert capacitance(result, "a", "out") == near(0.5 * FEMTO)
    assert capacitance(result, "b", "out") == near(1.5 * FEMTO)
    assert capacitance(result, "out", "vss") == near(5 * FEMTO)
    assert capacitance(result, "a", "b") == near(0.01875 * FEMTO)
    assert capacitance(result, "a", "a") == near(0.020625 * FEMTO)


def test_total_is_kept():
    result = merge(small())
    assert result["total"] == near(35.06 * FEMTO)
    assert sum(result["lumped"].values()) == near(result["total"])


def test_written_netlist_reads_back(tmp_path):
    source, target = tmp_path / "small.spice", tmp_path / "merged.spice"
    source.write_text(small())
    assert main(["coil_gm_merge.py", str(source), str(target)]) == 0

    _, ports, mos, resistors, capacitors, ties = read(target.read_text())
    assert ports == ["vdd", "vss", "in", "out", "a", "b"]
    assert len(mos) == 1 and mos[0]["w"] == near(20e-6)
    assert len(resistors) == 1 and resistors[0]["l"] == near(40e-6)
    assert not ties
    assert sum(value for _, _, value in capacitors) == near(35.06 * FEMTO, rel=1e-5)


def test_merged_netlist_is_left_as_it_is(tmp_path):
    once = write(merge(small()), "small.spice")
    twice = merge(once)
    assert len(twice["mos"]) == 1 and twice["mos"][0]["ng"] == 2
    assert twice["resistors"][0]["l"] == near(40e-6)
    assert twice["total"] == near(35.06 * FEMTO, rel=1e-5)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path, capsys):
    assert main(["coil_gm_merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extraction" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_unknown_device_fails():
    with pytest.raises(MergeError, match="unknown device"):
        merge((CASES / "garbled.spice").read_text())


def test_empty_file_fails():
    with pytest.raises(MergeError, match="no complete .subckt"):
        merge("")


def test_cut_off_file_fails():
    text = small()
    with pytest.raises(MergeError, match="no complete .subckt"):
        merge(text[:text.index(".ends")])


def test_net_with_no_place_fails():
    text = small().replace(".ends small", "C12 stray vss 1e-15\n.ends small")
    with pytest.raises(MergeError, match="cannot map net stray"):
        merge(text)


def test_second_body_on_one_segment_fails():
    text = small().replace(".ends small", "C12 body4 a 1e-17\nC13 body4 n1 1e-17\n.ends small")
    with pytest.raises(MergeError, match="cannot map net body4"):
        merge(text)


def test_dummy_on_a_net_of_its_own_fails():
    text = small().replace("X2 vss vss vss vss", "X2 stray stray stray stray")
    with pytest.raises(MergeError, match="cannot map net stray"):
        merge(text)


def test_resistor_in_wiring_fails():
    text = small().replace(".ends small", "R7 a out 12.5\n.ends small")
    with pytest.raises(MergeError, match="resistor line not understood"):
        merge(text)


def test_unknown_parameter_fails():
    text = small().replace("w=10u l=1u pre_layout=0\nX1", "w=10u l=1u m=2 pre_layout=0\nX1")
    with pytest.raises(MergeError, match="unknown parameter 'm'"):
        merge(text)


def test_garbled_value_fails():
    text = small().replace("C11 out vss 5e-15", "C11 out vss 5e-1x5")
    with pytest.raises(MergeError, match="not a number"):
        merge(text)
