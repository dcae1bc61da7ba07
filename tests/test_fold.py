# ------------------------------------------------------------------
# test_fold.py      Folding of wide devices
# ------------------------------------------------------------------
import pytest

from ogtop.layout.fold import FoldError, fold
from ogtop.netlist import Device


def device(kind, width, length=0.15):
    return Device("XM0", kind, "Y", "A", "VGND" if kind == "n" else "VPWR", "VNB" if kind == "n" else "VPB", width, length)


@pytest.mark.parametrize("kind, width, fingers", [
    ("n", 0.42, [420]),
    ("n", 0.74, [740]),
    ("n", 0.745, [745]),           # the largest n finger
    ("n", 0.84, [420, 420]),       # twice the floor
    ("n", 2.235, [745, 745, 745]),
    ("p", 1.485, [1485]),          # the largest p finger
    ("p", 1.49, [745, 745]),       # past the largest p finger, which is over twice the floor
    ("p", 2.0, [1000, 1000]),
])
def test_fingers(rules, kind, width, fingers):
    assert [finger.width for finger in fold(device(kind, width), rules)] == fingers


@pytest.mark.parametrize("kind, width, words", [
    ("n", 0.75, "cannot be drawn"),    # just past the largest n finger
    ("n", 0.835, "cannot be drawn"),   # just short of twice the floor
    ("n", 0.415, "below the 0.42 um floor"),
    ("n", 0.36, "below the 0.42 um floor"),        # drawable under areaid.sc, but no model bin
    ("n", 0.355, r"below the 0.36 um that the kit draws under areaid.sc \(difftap.2\)"),
    ("p", 0.415, "below the 0.42 um floor"),
    ("n", 0.7425, "off the"),
    ("n", 1.495, "equal fingers"),     # 0.7475 is off the grid
])
def test_refused_widths(rules, kind, width, words):
    with pytest.raises(FoldError, match=words):
        fold(device(kind, width), rules)


def test_other_length_is_refused(rules):
    with pytest.raises(FoldError, match="l = 0.18 um"):
        fold(device("n", 0.74, 0.18), rules)


def test_fingers_keep_the_terminals(rules):
    fingers = fold(device("p", 2.0), rules)
    assert [finger.name for finger in fingers] == ["XM0.0", "XM0.1"]
    assert {(finger.drain, finger.gate, finger.source, finger.row) for finger in fingers} == {("Y", "A", "VPWR", "p")}
