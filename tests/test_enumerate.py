# ------------------------------------------------------------------
# test_enumerate.py Enumeration of orderings against the solver
# ------------------------------------------------------------------
import json

import pytest

from ogtop.layout import LayoutError, solver
from ogtop.layout import enumerate as enumeration
from ogtop.layout.cell import load
from ogtop.layout.place import Model
from ogtop.netlist import NetlistError

from conftest import CASES, ROOT

HAND = CASES / "enumerate"
LOGIC = sorted(path.stem for path in (ROOT / "cells").glob("*.spice")
               if not path.stem.startswith(("ogtop__tap_", "ogtop__fill_")))
DRAWN = ROOT / "build" / "report" / "cells.json"
ENUMERATED = ROOT / "build" / "enumerate"


def source(name, rules, folder=HAND):
    return load(name, folder / f"{name}.spice", rules)


def row(cell, side):
    fingers = [finger for finger in cell.fingers if finger.row == side]
    return fingers, enumeration.shared_nets(cell.fingers, set(cell.circuit.ports))


def listed(cell, side, rules):
    fingers, internal = row(cell, side)
    return list(enumeration.row_orderings(fingers, internal, enumeration.Arithmetic(rules)))


# ------------------------------------------------------------------
# Solver against enumeration
# ------------------------------------------------------------------
def reports(name):
    if not DRAWN.exists():
        pytest.fail(f"{DRAWN} is missing; make cells writes it")
    path = ENUMERATED / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; make enumerate writes it")
    return json.loads(DRAWN.read_text())[name], json.loads(path.read_text())[name]


def test_the_first_release_is_enumerated():
    assert {"ogtop__inv_1", "ogtop__nand2_1", "ogtop__a22oi_1"} <= set(LOGIC)


@pytest.mark.parametrize("name", LOGIC)
def test_solver_width_equals_the_enumerated_least(name):
    drawn, found = reports(name)
    assert found["finished"] and found["proven"], f"{name}: the enumeration left a candidate undecided"
    assert drawn["width"] == "proven"
    assert drawn["sites"] == found["sites"]


def test_a22oi_1_lists_every_ordering():
    """Four fingers a row, each in two orientations: (4! x 2^4)^2 = 384^2."""
    assert reports("ogtop__a22oi_1")[1]["listed"] == 147_456


def test_a_missing_report_fails(tmp_path, monkeypatch):
    drawn = tmp_path / "cells.json"
    drawn.write_text("{}")
    monkeypatch.setitem(globals(), "DRAWN", drawn)
    monkeypatch.setitem(globals(), "ENUMERATED", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="make enumerate writes it"):
        reports("ogtop__inv_1")


# ------------------------------------------------------------------
# Counts worked out on paper
# ------------------------------------------------------------------
def test_two_fingers_of_one_device_keep_their_order(rules):
    """Two fingers of one device: one order, the first finger on the left, in 2^2 orientations."""
    cell = source("ogtop__twins_1", rules)
    orderings = [ordering for _, ordering in listed(cell, "n", rules)]
    assert enumeration.count_orderings(row(cell, "n")[0]) == len(set(orderings)) == len(orderings) == 4
    first = min(k for k, finger in enumerate(cell.fingers) if finger.row == "n")
    assert all(ordering[0][0] == first for ordering in orderings)


def test_two_devices_give_two_orders(rules):
    """Two devices of one finger each: 2! orders in 2^2 orientations."""
    orderings = [ordering for _, ordering in listed(source("ogtop__pair_1", rules), "n", rules)]
    assert len(set(orderings)) == len(orderings) == 8


def test_both_rows_multiply(rules):
    assert enumeration.least_width(source("ogtop__twins_1", rules), rules).listed == 4 * 4
    assert enumeration.least_width(source("ogtop__pair_1", rules), rules).listed == 8 * 8


def test_eight_fingers_of_four_devices(rules):
    """a22oi_2's n row: 8! / 2^4 orders of four devices of two fingers, in 2^8 orientations."""
    cell = source("ogtop__a22oi_2", rules, CASES / "cells")
    assert enumeration.count_orderings(row(cell, "n")[0]) == 2520 * 256


# ------------------------------------------------------------------
# Widths worked out on paper
# ------------------------------------------------------------------
def test_row_widths_of_a_nand(rules):
    """Edge margins of 0.475 um, and a gap of 0.36 um over n0, 0.43 um over a contact, 0.95 um at a break."""
    cell = source("ogtop__pair_1", rules)
    assert sorted({width for width, _ in listed(cell, "n", rules)}) == [1310, 1900]
    assert sorted({width for width, _ in listed(cell, "p", rules)}) == [1380, 1900]


def test_an_inverter_packs_into_two_sites(rules):
    """One shared column at the edge margin, 0.475 um, and Y crossing right of its pad: 0.95 um."""
    cell = source("ogtop__inv_1", rules, ROOT / "cells")
    orderings = {side: listed(cell, side, rules)[0][1] for side in ("p", "n")}
    fingers, internal = cell.fingers, enumeration.shared_nets(cell.fingers, set(cell.circuit.ports))
    arithmetic = enumeration.Arithmetic(rules)

    def packing():
        return enumeration.Packing(fingers, orderings, arithmetic, internal, ["Y"])

    assert packing().least(949) is None
    width, path = packing().least(950)
    assert width == 950
    assert [item.x for item in path if isinstance(item, enumeration.Column)] == [475]


def test_a_pad_keeps_clear_of_another_net_crossing(rules):
    """A crossing at 0.5 um puts the next pad centre at 0.84 um or more, the gate one pad shift left of it."""
    cell = source("ogtop__inv_1", rules, ROOT / "cells")
    orderings = {side: listed(cell, side, rules)[0][1] for side in ("p", "n")}
    packing = enumeration.Packing(cell.fingers, orderings, enumeration.Arithmetic(rules), set(), ["Y"])
    counts, last = {"p": 0, "n": 0}, {"p": None, "n": None}
    clear = packing._column(("p", "n"), counts, last, None, {}, ((500, "Y"),))
    assert [(column.x, column.centre) for column in clear] == [(780, 840)]
    own = packing._column(("p", "n"), counts, last, None, {}, ((500, "A"),))
    assert [(column.x, column.centre) for column in own] == [(475, 415)]


# ------------------------------------------------------------------
# Least picks, whatever the order of the input
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ogtop__pair_1", "ogtop__pair_2"])
def test_least_row_whatever_the_device_order(rules, name):
    """pair_2 lists pair_1's devices in reverse; both find the 1.31 um n row."""
    widths = [width for width, _ in listed(source(name, rules), "n", rules)]
    assert min(widths) == 1310 and max(widths) == 1900


@pytest.mark.parametrize("name", ["ogtop__pair_1", "ogtop__pair_2"])
def test_least_width_whatever_the_device_order(rules, name):
    cell = source(name, rules)
    assert enumeration.least_width(cell, rules).sites == 3
    assert Model(cell.fingers, cell.circuit.ports, rules).solve().sites == 3


# ------------------------------------------------------------------
# Count limits and undecided routes
# ------------------------------------------------------------------
@pytest.mark.parametrize("kind, count, finished", [
    ("rows", 2, True), ("rows", 1, False),
    ("candidates", 4, True), ("candidates", 3, False),
    ("tries", 1, True), ("tries", 0, False),
])
def test_count_limits(rules, kind, count, finished):
    """twins_1 lists 2 orderings a row no wider than 3 sites, packs their 4 pairs and routes the first."""
    result = enumeration.least_width(source("ogtop__twins_1", rules), rules, {kind: count})
    assert result.finished == finished
    assert result.proven == finished
    assert (result.sites == 3) == finished


def test_a_route_at_its_limit_is_undecided(rules, monkeypatch):
    """The screen's solo solves stop at their limit too, which proves nothing, so the full route decides."""
    monkeypatch.setitem(solver.LIMITS, "screen", 1e-9)
    monkeypatch.setitem(solver.LIMITS, "route", 1e-9)
    monkeypatch.setitem(solver.LIMITS, "route presolved", 1e-9)
    result = enumeration.least_width(source("ogtop__pair_1", rules), rules, {"tries": 2})
    assert result.undecided and not result.proven


def test_sixteen_fingers_stop_at_the_count_limit(rules):
    """a22oi_2 has too many candidates to pack within a small limit, and is then not proven."""
    cell = source("ogtop__a22oi_2", rules, CASES / "cells")
    result = enumeration.least_width(cell, rules, {"candidates": 50})
    assert not result.finished and not result.proven and result.sites is None


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_a_missing_netlist_fails(rules, tmp_path):
    with pytest.raises(NetlistError):
        source("ogtop__gone_1", rules, tmp_path)


def test_a_garbled_netlist_fails(rules):
    with pytest.raises(NetlistError, match="is not a number"):
        load("bad", CASES / "netlists" / "bad_number.spice", rules)


def test_a_cell_with_one_row_fails(rules, tmp_path):
    path = tmp_path / "ogtop__half_1.spice"
    path.write_text(".subckt ogtop__half_1 A VGND VNB VPB VPWR Y\n"
                    "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n.ends\n")
    with pytest.raises(LayoutError, match="both rows"):
        enumeration.least_width(load("ogtop__half_1", path, rules), rules)


def test_command_line_reports_and_refuses(tmp_path, capsys):
    report = tmp_path / "twins.json"
    assert enumeration.main([str(HAND / "ogtop__twins_1.spice"), "--report", str(report)]) == 0
    assert json.loads(report.read_text())["ogtop__twins_1"]["sites"] == 3
    assert enumeration.main([str(tmp_path / "ogtop__gone_1.spice")]) == 1
    assert enumeration.main([str(CASES / "netlists" / "bad_number.spice")]) == 1
    assert capsys.readouterr().err.count("error:") == 2


@pytest.mark.parametrize("name, kind", [("ogtop__tap_2", "tap"), ("ogtop__fill_4", "fill")])
def test_a_tap_or_fill_cell_is_named_with_its_file(tmp_path, capsys, name, kind):
    path = CASES / "generator" / "good" / f"{name}.spice"
    report = tmp_path / "report.json"
    assert enumeration.main([str(path), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: {path}: {name} is a {kind} cell, which has no fingers to order\n"
    assert not report.exists()


def test_a_report_under_a_file_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "file").write_text("kept\n")
    report = tmp_path / "file" / "twins.json"
    assert enumeration.main([str(HAND / "ogtop__twins_1.spice"), "--report", str(report)]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"error: {report}: cannot be written, {tmp_path / 'file'} is not a folder\n"
    assert "twins" not in captured.out
    assert (tmp_path / "file").read_text() == "kept\n"


def test_no_width_routed_fails_and_writes_no_report(tmp_path, capsys, monkeypatch):
    """twins_1 hands its 16 pairs to a router that routes none."""
    monkeypatch.setattr(enumeration.Router, "routes", lambda self: False)
    report = tmp_path / "twins.json"
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    assert error == (f"error: {path}: ogtop__twins_1: not routed, no ordering routed at any width in 16 tries\n")
    assert list(tmp_path.iterdir()) == []


def test_a_search_at_its_count_limit_fails_and_keeps_the_old_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(enumeration.LIMITS, "candidates", 3)
    report = tmp_path / "twins.json"
    report.write_text("{}\n")
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: {path}: ogtop__twins_1: not proven, the search stopped at its limit of 3 candidates\n"
    assert report.read_text() == "{}\n" and list(tmp_path.iterdir()) == [report]


def test_a_narrower_undecided_try_is_told():
    result = enumeration.Result("ogtop__pair_1", 3, {}, None, 64, 10, 2, undecided=[2])
    assert result.failure() == "3 sites not proven, the router left 1 narrower try undecided"


def test_an_unproven_search_is_reported_when_asked(tmp_path, capsys):
    """--unproven writes the report of a search stopped at a limit given on the command line, and exits 0."""
    report = tmp_path / "twins.json"
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report), "--limit", "candidates=3", "--unproven"]) == 0
    written = json.loads(report.read_text())["ogtop__twins_1"]
    assert (written["proven"], written["finished"], written["limit"]) == (False, False, "3 candidates")
    assert written["limits"]["candidates"] == 3
    assert capsys.readouterr().err == f"{path}: ogtop__twins_1: not proven, the search stopped at its limit of 3 candidates\n"


@pytest.mark.parametrize("given", ["candidates=0", "tries=", "rounds=3", "tries=-1", "tries"])
def test_a_garbled_limit_is_refused(given):
    with pytest.raises(SystemExit):
        enumeration.main([str(HAND / "ogtop__twins_1.spice"), "--limit", given])
