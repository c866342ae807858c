# ----------------------------------------------------------------------------
# test_lean.py    known answers of the merged-finger netlist
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import lean

CASES = Path(__file__).parent / "cases"


def merged(tmp_path):
    out = tmp_path / "lean.spice"
    lean.write(CASES / "lean_fingers.spice", out, 0.1e-15)
    return [line.split() for line in out.read_text().splitlines() if line and not line.startswith("*")]


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_fingers_in_both_orientations_become_one_instance(tmp_path):
    devices = [fields for fields in merged(tmp_path) if fields[0].startswith("XM")]
    wide = [fields for fields in devices if params(fields)["w"] == "10u"]
    assert len(wide) == 1
    assert wide[0][1:5] == ["a", "g", "vdd", "vdd"]
    values = params(wide[0])
    assert values["m"] == "3" and values["ng"] == "1"
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(7e-12 / 3)
    assert float(values["pd"]) == pytest.approx(4e-6)
    assert float(values["ps"]) == pytest.approx(20e-6 / 3)


def test_other_widths_stay_apart(tmp_path):
    devices = [fields for fields in merged(tmp_path) if fields[0].startswith("XM")]
    narrow = [fields for fields in devices if params(fields)["w"] == "5u"]
    assert len(narrow) == 1 and params(narrow[0])["m"] == "1" and narrow[0][1] == "b"


def test_dummies_small_capacitors_and_idle_shunts_are_dropped(tmp_path):
    lines = merged(tmp_path)
    names = [fields[0] for fields in lines]
    assert "X4" not in names and "X5" not in names
    assert "X6" in names and "Cw0" in names and "Cw1" not in names
    assert "Rfloat0" in names and "Rfloat1" not in names
    assert len([name for name in names if name.startswith("XM")]) == 2


def test_an_unknown_line_fails(tmp_path):
    with pytest.raises(lean.LeanError):
        lean.write(CASES / "lean_garbled.spice", tmp_path / "out.spice", 0.1e-15)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        lean.write(CASES / "no_such_netlist.spice", tmp_path / "out.spice", 0.1e-15)
