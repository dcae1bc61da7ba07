# ------------------------------------------------------------------
# test_netlist.py   Reader of the cell netlists
# ------------------------------------------------------------------
import pytest

from ogtop import netlist
from ogtop.layout.cell import models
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


def test_reads_the_library_cells(rules):
    cell = netlist.read(ROOT / "cells" / "ogtop__nand2_1.spice", models(rules), "ogtop__nand2_1")
    assert [device.width_um for device in cell.devices] == [0.74, 0.74, 1.12, 1.12]


def test_missing_file_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "none.spice", models(rules))


@pytest.mark.parametrize("case, words", [
    ("unknown_model", "unknown device model nokit__nfet_01v8"),
    ("short_line", "drain, gate, source, body and model"),
    ("bad_number", "'0.7x4' is not a number"),
    ("no_ends", "has no '.ends'"),
    ("stray_line", "cannot read"),
    ("finger_count", "give w and l, and nothing else"),
])
def test_garbled_netlist_fails(rules, case, words):
    with pytest.raises(NetlistError, match=words):
        netlist.read(NETLISTS / f"{case}.spice", models(rules))


def test_missing_subcircuit_fails(rules):
    with pytest.raises(NetlistError, match="no '.subckt nokit'"):
        netlist.read(NETLISTS / "good.spice", models(rules), "nokit")
