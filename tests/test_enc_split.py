# ----------------------------------------------------------------------------
# test_enc_split.py    known answers of the ENC split by block
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import enc_split

CASES = Path(__file__).parent / "cases"


def test_groups_add_in_quadrature():
    power = enc_split.split(CASES / "noise_contributions.csv")
    assert math.sqrt(power["input device, eight units"]) == pytest.approx(50.0)
    assert math.sqrt(power["op-amp"]) == pytest.approx(12.0)
    assert math.sqrt(power["board source resistors (bench)"]) == pytest.approx(5.0)


def test_an_unknown_device_is_kept():
    power = enc_split.split(CASES / "noise_contributions.csv")
    assert math.sqrt(power["not grouped"]) == pytest.approx(1.0)
    assert math.sqrt(sum(power.values())) == pytest.approx(math.sqrt(30**2 + 40**2 + 12**2 + 5**2 + 1))


@pytest.mark.parametrize("name", ["noise_contributions_garbled.csv", "good.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(SystemExit):
        enc_split.split(CASES / name)


def test_drawn_devices_are_grouped_by_their_nets():
    power = enc_split.split(CASES / "enc_drawn.csv", CASES / "enc_drawn.spice")
    assert math.sqrt(power["input device, eight units"]) == pytest.approx(30.0)
    assert math.sqrt(power["folding sink and its degeneration"]) == pytest.approx(40.0)
    assert math.sqrt(power["Rp of the pz network"]) == pytest.approx(5.0)
    assert math.sqrt(power["not grouped"]) == pytest.approx(1.0)


def test_drawn_shaper_devices_are_grouped_by_their_nets():
    power = enc_split.split(CASES / "enc_shaper.csv", CASES / "enc_drawn.spice", CASES / "enc_shaper.spice")
    assert math.sqrt(power["op-amp"]) == pytest.approx(math.sqrt(12.0**2 + 2.0**2))
    assert math.sqrt(power["Sallen-Key and gain resistors"]) == pytest.approx(math.sqrt(5.0**2 + 3.0**2))
    assert math.sqrt(power["aout low-pass"]) == pytest.approx(4.0)
    assert "not grouped" not in power
