# ------------------------------------------------------------------
# test_fold.py      Folding of wide devices
# ------------------------------------------------------------------
import pytest

from ogtop.layout.fold import Finger, FoldError, fold
from ogtop.netlist import Device


def device(kind, width, length=0.15, fingers=0):
    return Device("XM0", kind, "Y", "A", "VGND" if kind == "n" else "VPWR", "VNB" if kind == "n" else "VPB", width, length,
                  fingers=fingers)


@pytest.mark.parametrize("kind, width, fingers", [
    ("n", 0.42, [420]),
    ("n", 0.74, [740]),
    ("n", 0.745, [745]),           # the largest n finger
    ("n", 0.84, [420, 420]),       # twice the floor
    ("n", 2.235, [745, 745, 745]),
    ("p", 1.44, [1440]),           # the largest p finger
    ("p", 1.49, [745, 745]),       # past the largest p finger, which is over twice the floor
    ("p", 2.0, [1000, 1000]),
    ("n", 2.0, [500] * 4),         # three fingers of 0.6667 are off the grid
    ("n", 1.26, [630, 630]),
    ("p", 3.0, [1000] * 3),
    ("p", 4.5, [1125] * 4),        # three fingers of 1.5 are past the largest
    ("n", 5.96, [745] * 8),        # max_fingers of the largest n finger
    ("p", 11.52, [1440] * 8),      # max_fingers of the largest p finger
])
def test_fingers(rules, kind, width, fingers):
    assert [finger.width for finger in fold(device(kind, width), rules)] == fingers


@pytest.mark.parametrize("kind, width, words", [
    ("n", 0.75, "cannot be drawn"),    # just past the largest n finger
    ("n", 0.835, "cannot be drawn"),   # just short of twice the floor
    ("p", 1.445, "cannot be drawn"),   # just past the largest p finger; two of 0.7225 are off the grid
    ("n", 5.965, r"w = 5\.965 um needs at least 9 fingers of at most 0\.745 um, more than max_fingers = 8"),
    ("n", 6.0, "more than max_fingers = 8"),
    ("p", 11.525, r"needs at least 9 fingers of at most 1\.44 um, more than max_fingers = 8"),
    ("n", 0.415, "below the 0.42 um floor"),
    ("n", 0.36, "below the 0.42 um floor"),        # drawable under areaid.sc, but no model bin
    ("n", 0.355, r"below the 0.36 um that the kit draws under areaid.sc \(difftap.2\)"),
    ("p", 0.415, "below the 0.42 um floor"),
    ("n", 0.7425, "off the"),
    ("n", 1.495, "3 fingers would be off the 0.005 um grid"),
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


@pytest.mark.parametrize("width", [0.75, 0.835])
def test_gap_above_the_largest_n_finger_gives_its_reason(rules, width):
    with pytest.raises(FoldError) as refusal:
        fold(device("n", width), rules)
    assert str(refusal.value) == (f"XM0: w = {width} um cannot be drawn with 1 to 8 fingers (max_fingers): 1 finger "
                                  f"would be wider than the 0.745 um largest finger, 2 to 8 fingers would be under the "
                                  f"0.42 um floor")


def test_every_count_of_a_refused_width_is_told(rules):
    with pytest.raises(FoldError) as refusal:
        fold(device("n", 3.355), rules)
    assert str(refusal.value).endswith("1 to 4 fingers would be wider than the 0.745 um largest finger, 5 to 7 fingers "
                                       "would be off the 0.005 um grid, 8 fingers would be under the 0.42 um floor")


@pytest.mark.parametrize("kind, width, count, fingers", [
    ("n", 1.0, 2, [500, 500]),
    ("n", 0.745, 1, [745]),
    ("n", 0.84, 2, [420, 420]),    # fingers at the floor
    ("n", 1.49, 2, [745, 745]),    # fingers at the largest
    ("n", 1.26, 2, [630, 630]),
    ("n", 4.0, 8, [500] * 8),      # max_fingers
    ("n", 2.1, 5, [420] * 5),      # left to the generator, three fingers of 0.7
    ("p", 3.0, 4, [750] * 4),      # more fingers than the least that fits
])
def test_fixed_count(rules, kind, width, count, fingers):
    assert [finger.width for finger in fold(device(kind, width, fingers=count), rules)] == fingers


@pytest.mark.parametrize("kind, width, count, words", [
    ("n", 0.75, 1, r"nf = 1 splits the total w = 0\.75 um into fingers of 0\.75 um, wider than the 0\.745 um largest"),
    ("n", 1.495, 2, r"nf = 2 splits the total w = 1\.495 um into fingers of 0\.7475 um, wider than the 0\.745 um"),
    ("p", 3.0, 2, r"nf = 2 splits the total w = 3\.0 um into fingers of 1\.5 um, wider than the 1\.44 um largest"),
    ("n", 0.835, 2, r"nf = 2 splits the total w = 0\.835 um into fingers of 0\.4175 um, under the 0\.42 um floor"),
    ("n", 0.74, 2, r"fingers of 0\.37 um, under the 0\.42 um floor"),
    ("n", 1.255, 2, r"nf = 2 splits the total w = 1\.255 um into fingers of 0\.6275 um, off the 0\.005 um grid"),
    ("n", 2.0, 3, r"fingers of 0\.6667 um, off the 0\.005 um grid"),
    ("n", 4.5, 9, r"nf = 9 is more than max_fingers = 8"),
])
def test_refused_fixed_count(rules, kind, width, count, words):
    with pytest.raises(FoldError, match=words):
        fold(device(kind, width, fingers=count), rules)


def test_fingers_name_their_device_in_order(rules):
    fingers = fold(device("n", 2.0), rules)
    assert [(finger.name, finger.device, finger.index) for finger in fingers] == [
        ("XM0.0", "XM0", 0), ("XM0.1", "XM0", 1), ("XM0.2", "XM0", 2), ("XM0.3", "XM0", 3)]
    single, = fold(device("n", 0.74), rules)
    assert (single.name, single.device, single.index) == ("XM0", "XM0", 0)


def test_finger_built_alone_is_its_own_device():
    finger = Finger("M0", "n", "A", "Y", "VGND", 740)
    assert (finger.device, finger.index) == ("M0", 0)
