# ------------------------------------------------------------------
# test_netlist.py   Reader of the cell netlists
# ------------------------------------------------------------------
import pytest

from ogtop import netlist
from ogtop.layout.common import models
from ogtop.netlist import NetlistError

from conftest import CASES, ROOT

NETLISTS = CASES / "netlists"


def test_reads_the_kit_forms_of_sizes(rules):
    cell = netlist.read(NETLISTS / "good.spice", models(rules))
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    nfet, pfet = cell.devices
    assert (nfet.kind, nfet.drain, nfet.gate, nfet.source, nfet.body) == ("n", "Y", "A", "VGND", "VNB")
    assert nfet.width_um == pytest.approx(0.65) and nfet.length_um == pytest.approx(0.15)
    assert pfet.kind == "p" and pfet.width_um == pytest.approx(1.0)


def test_finger_count_is_kept(rules):
    cell = netlist.read(NETLISTS / "finger_count.spice", models(rules))
    assert [(device.width_um, device.fingers) for device in cell.devices] == [(1.0, 2), (3.0, 3)]
    assert [device.line for device in cell.devices] == [3, 4]


def test_finger_count_is_left_to_the_generator(rules):
    cell = netlist.read(NETLISTS / "good.spice", models(rules))
    assert [device.fingers for device in cell.devices] == [0, 0]


def test_reads_the_library_cells(rules):
    cell = netlist.read(ROOT / "cells" / "ogtop__nand2_1.spice", models(rules), "ogtop__nand2_1")
    assert [device.width_um for device in cell.devices] == [0.74, 0.74, 1.12, 1.12]


def test_missing_file_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "none.spice", models(rules))


@pytest.mark.parametrize("case, words", [
    ("unknown_model", "line 3: unknown device model nokit__nfet_01v8"),
    ("short_line", "line 3: a transistor needs drain, gate, source, body and model"),
    ("bad_number", r"line 3: '0\.7x4' is not a number"),
    ("no_ends", r"has no '\.ends'"),
    ("stray_line", "line 3: cannot read"),
    ("multiplier", "line 3: m is not read; a transistor takes w"),
    ("no_length", "line 3: a transistor needs l"),
    ("zero_fingers", "line 3: nf = 0 is not a finger count of one or more"),
    ("negative_fingers", "line 3: nf = -2 is not a finger count"),
    ("fraction_fingers", r"line 4: nf = 2\.5 is not a finger count"),
    ("word_fingers", r"line 3: nf = two is not a finger count of one or more \(w is the total width over all fingers\)"),
    ("second_device", "line 4: a second device named XM0"),
    ("late_continuation", "line 5: l is given twice"),
])
def test_garbled_netlist_fails(rules, case, words):
    with pytest.raises(NetlistError, match=words):
        netlist.read(NETLISTS / f"{case}.spice", models(rules))


@pytest.mark.parametrize("case, words", [
    ("ogtop__repeated_1", "line 4: w is given twice"),
    ("ogtop__ends_1", r"line 5: '\.ends ogtop__inv_1' closes '\.subckt ogtop__ends_1'"),
    ("ogtop__twice_1", r"line 7: a second '\.subckt ogtop__twice_1'"),
])
def test_inconsistent_netlist_fails(rules, case, words):
    with pytest.raises(NetlistError, match=words):
        netlist.read(CASES / "generator" / f"{case}.spice", models(rules))


def test_device_keeps_its_file_line(rules):
    cell = netlist.read(NETLISTS / "good.spice", models(rules))
    assert [device.line for device in cell.devices] == [3, 4]


def test_missing_subcircuit_fails(rules):
    with pytest.raises(NetlistError, match="no '.subckt nokit'"):
        netlist.read(NETLISTS / "good.spice", models(rules), "nokit")
