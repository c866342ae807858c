# ----------------------------------------------------------------------------
# test_netlist_compare.py    known answers of the netlist comparison
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import netlist_compare

CASES = Path(__file__).parent / "cases"


def test_line_order_and_comments_do_not_count():
    old, new = CASES / "netlist_old.spice", CASES / "netlist_redrawn.spice"
    assert netlist_compare.differences(old, new) == []
    assert netlist_compare.main([str(old), str(new)]) == 0


def test_a_size_and_a_net_are_reported():
    old, new = CASES / "netlist_old.spice", CASES / "netlist_changed.spice"
    report = netlist_compare.differences(old, new)
    assert report == [
        "xm2: w 4u -> 8u",
        "xr1: net of pin 2 in -> net1",
    ]
    assert netlist_compare.main([str(old), str(new)]) == 1
