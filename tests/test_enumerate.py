# ------------------------------------------------------------------
# test_enumerate.py Enumeration of orderings against the solver
# ------------------------------------------------------------------
import json
import os
import subprocess

import pytest

from ogtop import rules as rule_table
from ogtop.layout import LayoutError, solver
from ogtop.layout import enumerate as enumeration
from ogtop.layout import fingers as finger_counts
from ogtop.layout.cell import load
from ogtop.layout.common import internal_nets
from ogtop.layout.fold import FoldError
from ogtop.layout.place import Model, PlaceError
from ogtop.layout.plan import describe
from ogtop.netlist import NetlistError

from conftest import CASES, ROOT

HAND = CASES / "enumerate"
# the library's logic cells that CI enumerates, by the rule of make's list
LOGIC = sorted(path.stem for path in finger_counts.split(
    [path for path in sorted((ROOT / "cells").glob("*.spice"))
     if not path.stem.startswith(("ogtop__tap_", "ogtop__fill_"))], rule_table.load())[0])
DRAWN = ROOT / "build" / "report" / "cells.json"
DRAWN_CASES = ROOT / "build" / "cases" / "report"
ENUMERATED = ROOT / "build" / "enumerate"


def source(name, rules, folder=HAND):
    return load(name, folder / f"{name}.spice", rules)


def row(cell, side):
    fingers = [finger for finger in cell.fingers if finger.row == side]
    return fingers, internal_nets(cell.fingers, set(cell.circuit.ports))


def listed(cell, side, rules):
    fingers, internal = row(cell, side)
    return list(enumeration.row_orderings(fingers, internal, enumeration.Arithmetic(rules)))


# ------------------------------------------------------------------
# Solver against enumeration
# ------------------------------------------------------------------
def reports(name, drawn=None):
    drawn = drawn or DRAWN
    if not drawn.exists():
        pytest.fail(f"{drawn} is missing; make {'cells' if drawn == DRAWN else 'cases'} writes it")
    path = ENUMERATED / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; make enumerate writes it")
    return json.loads(drawn.read_text())[name], json.loads(path.read_text())[name]


def test_the_first_release_is_enumerated():
    assert {"ogtop__inv_1", "ogtop__nand2_1", "ogtop__a22oi_1"} <= set(LOGIC)


@pytest.mark.parametrize("name", LOGIC)
def test_solver_width_equals_the_enumerated_least(name):
    drawn, found = reports(name)
    assert found["finished"] and found["proven"], f"{name}: the enumeration left a candidate undecided"
    assert drawn["width"] == "proven"
    assert drawn["sites"] == found["sites"]


@pytest.mark.parametrize("name, drawn", [
    ("ogtop__a22oi_1", DRAWN),
    ("ogtop__nor4_1", DRAWN_CASES / "ogtop__nor4_1.json"),
])
def test_both_arrangements_are_sought_and_equal_the_solver(name, drawn):
    """Each cell has a try at its least width whose packed arrangement fails and which then seeks its arrangement
    with room. nor4_1 routes with room; a22oi_1's failed try is an ordering that the placement model refuses."""
    drawn, found = reports(name, drawn)
    assert found["with_room"] + found["refused"] >= 1
    assert found["finished"] and found["proven"]
    assert drawn["width"] == "proven"
    assert drawn["sites"] == found["sites"]


def test_nor4_1_routes_with_room_in_both():
    """The generator's first try at 6 sites routes only with room, and so does the enumeration's."""
    drawn, found = reports("ogtop__nor4_1", DRAWN_CASES / "ogtop__nor4_1.json")
    routed = [entry for entry in drawn["log"] if entry["result"] == "routed"]
    assert routed[0]["from"] == "search, with room"
    assert found["arrangement"] == "with room"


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
# Cells that CI enumerates
# ------------------------------------------------------------------
EIGHT = ROOT / "cells" / "ogtop__a22oi_1.spice"
NINE = HAND / "ogtop__nine_1.spice"
SIXTEEN = CASES / "cells" / "ogtop__a22oi_2.spice"


def test_ci_keeps_eight_fingers_and_leaves_out_nine_and_sixteen(rules):
    assert [finger_counts.count(path, rules) for path in (EIGHT, NINE, SIXTEEN)] == [8, 9, 16]
    assert finger_counts.split([SIXTEEN, EIGHT, NINE], rules) == ([EIGHT], [SIXTEEN, NINE])


def test_a_netlist_without_a_transistor_is_in_neither_list(rules):
    assert finger_counts.split([ROOT / "cells" / "ogtop__tap_1.spice"], rules) == ([], [])


def make_lists(*settings):
    """make's enumerate lists, CI's and the one run apart, as their targets' names."""
    # a make that runs pytest would pass its own flags and variables down
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-s", "--no-print-directory", "--eval", "show: ; @echo $(ENUMERATED) / $(APART)",
                           "show", *settings], cwd=ROOT, env=environment, capture_output=True, text=True, check=False)


def names(targets):
    return [target.rsplit("/", 1)[-1].removesuffix(".json") for target in targets.split()]


def test_make_lists_split_at_eight_fingers():
    shown = make_lists(f"LOGIC={EIGHT.relative_to(ROOT)} {NINE.relative_to(ROOT)} {SIXTEEN.relative_to(ROOT)}",
                       "CI_CASES=", "APART_CASES=")
    assert shown.returncode == 0, shown.stderr
    ci, apart = shown.stdout.split(" / ")
    assert names(ci) == ["ogtop__a22oi_1"]
    assert names(apart) == ["ogtop__a22oi_2", "ogtop__nine_1"]


def test_make_lists_of_the_library():
    shown = make_lists()
    assert shown.returncode == 0, shown.stderr
    ci, apart = shown.stdout.split(" / ")
    assert names(ci) == sorted(LOGIC + ["ogtop__nor4_1"])
    assert "ogtop__a22oi_2" in names(apart)


def test_make_stops_on_a_garbled_netlist():
    shown = make_lists("LOGIC=tests/cases/netlists/bad_number.spice")
    assert shown.returncode != 0
    assert "is not a number" in shown.stderr and "finger counts" in shown.stderr


def test_finger_counts_refuse_bad_input(rules, tmp_path, capsys):
    with pytest.raises(NetlistError, match="no such netlist"):
        finger_counts.count(tmp_path / "ogtop__gone_1.spice", rules)
    wide = tmp_path / "ogtop__wide_1.spice"
    wide.write_text(".subckt ogtop__wide_1 A VGND VNB VPB VPWR Y\n"
                    "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 nf=99\n.ends\n")
    with pytest.raises(FoldError, match=rf"^{tmp_path}/ogtop__wide_1.spice: line 2: XMN0: nf = 99"):
        finger_counts.count(wide, rules)
    assert finger_counts.main(["--ci", str(EIGHT), str(wide)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {wide}: line 2")


def test_finger_counts_print_one_side(capsys):
    assert finger_counts.main(["--apart", str(EIGHT), str(NINE)]) == 0
    assert capsys.readouterr().out == f"{NINE}\n"
    with pytest.raises(SystemExit):
        finger_counts.main([str(EIGHT)])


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
    fingers, internal = cell.fingers, internal_nets(cell.fingers, set(cell.circuit.ports))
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
# Arrangement with room
# ------------------------------------------------------------------
def pair(cell, rules, texts):
    """The pair of row orderings that describe gives as texts, with indices into the cell's fingers."""
    found = {}
    for side, text in texts.items():
        members = [k for k, finger in enumerate(cell.fingers) if finger.row == side]
        for _, ordering in listed(cell, side, rules):
            indexed = tuple((members[k], flipped) for k, flipped in ordering)
            if describe(cell.fingers, indexed) == text:
                found[side] = indexed
    return found


def spread(rules, texts, sites, cell=None):
    """A pair packed at sites, and the placement model's arrangement of it with room."""
    cell = cell or source("ogtop__twins_1", rules)
    orderings = pair(cell, rules, texts)
    arithmetic = enumeration.Arithmetic(rules)
    internal = internal_nets(cell.fingers, set(cell.circuit.ports))
    nets = enumeration.through_nets(cell.fingers)
    path = enumeration.Packing(cell.fingers, orderings, arithmetic, internal, nets).least(sites * rules.site)[1]
    packed = enumeration.place(cell.fingers, orderings, path, sites, rules, arithmetic)
    found, placed = enumeration.with_room(cell, orderings, sites, packed, rules)
    return packed, found, placed


def gate_x(placement):
    return sorted({one.x for one in placement.fingers})


ENDS = {"p": "Y [A] VPWR [A] Y", "n": "Y [A] VGND [A] Y"}
MIDDLE = {"p": "VPWR [A] Y [A] VPWR", "n": "VGND [A] Y [A] VGND"}


def test_the_gap_over_y_takes_its_cap_where_the_width_allows(rules):
    """Y in the middle of both rows at 4 sites: 1.92 um leaves 0.54 um past the packed 1.38 um, so the gap over
    Y grows from 0.43 um by its cap of 0.25 um."""
    packed, found, placed = spread(rules, MIDDLE, 4)
    assert gate_x(packed) == [475, 905]
    assert placed and found.room and gate_x(found) == [475, 1155]


def test_room_short_of_the_cap_takes_all_the_slack(rules):
    """At 3 sites the 1.44 um cell leaves 60 nm past 1.38 um, which all goes to the gap over Y."""
    _, found, _ = spread(rules, MIDDLE, 3)
    assert gate_x(found) == [475, 965]


def test_both_edges_take_their_caps(rules):
    """Y at both ends of both rows at 4 sites: the left margin grows by 0.25 um, and the right keeps 0.29 um."""
    _, found, _ = spread(rules, ENDS, 4)
    assert gate_x(found) == [725, 1155]


def test_room_that_leaves_the_packed_columns_is_no_second_arrangement(rules):
    """At 3 sites the 60 nm of slack already stand at the right edge, where Y leaves both rows."""
    _, found, placed = spread(rules, ENDS, 3)
    assert placed and found is None


def test_a_pair_that_the_placement_model_refuses_has_no_room(rules):
    """a22oi_1's first try at 5 sites puts contacts of Y between those of n0 in the n row, which the model's rim
    order refuses at every width."""
    cell = load("ogtop__a22oi_1", ROOT / "cells" / "ogtop__a22oi_1.spice", rules)
    texts = {"p": "Y [A1] p0 [B1] VPWR [B2] p0 [A2] Y", "n": "n0 [A1] Y [B1] n1 [B2] VGND [A2] n0"}
    _, found, placed = spread(rules, texts, 5, cell)
    assert (found, placed) == (None, False)


def test_an_arrangement_at_the_solve_limit_leaves_the_try_undecided(rules, monkeypatch):
    def limit(*arguments, **options):
        raise PlaceError("the placement solve reached its limit")

    monkeypatch.setattr(enumeration.Router, "routes", lambda self: False)
    monkeypatch.setattr(enumeration.Model, "solve", limit)
    result = enumeration.least_width(source("ogtop__twins_1", rules), rules, {"tries": 4})
    assert result.undecided == [3, 3, 3, 3] and result.with_room == 0 and not result.proven


def test_a_failure_by_the_rim_order_skips_room_and_retires_the_pair(rules, monkeypatch):
    """Each of twins_1's 16 pairs is tried once, at the first width that it fits, and never with room."""
    def by_order(router):
        router.by_order = True
        return False

    monkeypatch.setattr(enumeration.Router, "routes", by_order)
    result = enumeration.least_width(source("ogtop__twins_1", rules), rules)
    assert (result.tries, result.by_order, result.with_room) == (16, 16, 0)
    assert result.sites is None and result.widest == 4


def test_a_pair_that_fails_is_tried_again_one_site_wider(rules, monkeypatch):
    """Every try at 3 sites fails; at 4 sites the pairs of 3 sites are tried again first, and the first routes."""
    seen = []

    def only_at_four(router):
        seen.append(router.plan.width)
        return router.plan.width == 4 * rules.site

    monkeypatch.setattr(enumeration.Router, "routes", only_at_four)
    cell = source("ogtop__twins_1", rules)
    result = enumeration.least_width(cell, rules)
    assert result.sites == 4 and result.proven
    assert seen.count(3 * rules.site) >= 4 and seen[-1] == 4 * rules.site and seen.count(4 * rules.site) == 1
    narrow = {ordering for _, ordering in listed(cell, "n", rules) if _ == 1380}
    members = [k for k, finger in enumerate(cell.fingers) if finger.row == "n"]
    assert tuple((members.index(k), flipped) for k, flipped in result.rows["n"]) in narrow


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
    ("candidates", 1, True), ("candidates", 0, False),
    ("tries", 1, True), ("tries", 0, False),
])
def test_count_limits(rules, kind, count, finished):
    """twins_1 lists 2 orderings a row no wider than 3 sites, packs the first of their 4 pairs and routes it."""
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
    """twins_1 hands the 4 pairs that fit 3 sites to a router that routes none, then all 16 at 4 sites, where
    every pair fits: 20 tries."""
    monkeypatch.setattr(enumeration.Router, "routes", lambda self: False)
    report = tmp_path / "twins.json"
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    assert error == (f"error: {path}: ogtop__twins_1: not routed, no ordering routed at any width up to 4 sites, "
                     f"where every ordering fits, in 20 tries\n")
    assert list(tmp_path.iterdir()) == []


def test_a_search_at_its_count_limit_fails_and_keeps_the_old_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(enumeration.LIMITS, "rows", 1)
    report = tmp_path / "twins.json"
    report.write_text("{}\n")
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: {path}: ogtop__twins_1: not proven, the search stopped at its limit of 1 rows\n"
    assert report.read_text() == "{}\n" and list(tmp_path.iterdir()) == [report]


def test_a_narrower_undecided_try_is_told():
    result = enumeration.Result("ogtop__pair_1", 3, {}, None, 64, 10, 2, undecided=[2])
    assert result.failure() == "3 sites not proven, the router left 1 narrower try undecided"


def test_an_unproven_search_is_reported_when_asked(tmp_path, capsys):
    """--unproven writes the report of a search stopped at a limit given on the command line, and exits 0."""
    report = tmp_path / "twins.json"
    path = HAND / "ogtop__twins_1.spice"
    assert enumeration.main([str(path), "--report", str(report), "--limit", "rows=1", "--unproven"]) == 0
    written = json.loads(report.read_text())["ogtop__twins_1"]
    assert (written["proven"], written["finished"], written["limit"]) == (False, False, "1 rows")
    assert written["limits"]["rows"] == 1
    assert capsys.readouterr().err == f"{path}: ogtop__twins_1: not proven, the search stopped at its limit of 1 rows\n"


@pytest.mark.parametrize("given", ["candidates=0", "tries=", "rounds=3", "tries=-1", "tries"])
def test_a_garbled_limit_is_refused(given):
    with pytest.raises(SystemExit):
        enumeration.main([str(HAND / "ogtop__twins_1.spice"), "--limit", given])
