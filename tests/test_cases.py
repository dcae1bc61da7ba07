# ------------------------------------------------------------------
# test_cases.py     Generator cases of 6 to 16 fingers
# ------------------------------------------------------------------
import json
import tomllib

import pytest

from ogtop.layout.cell import draw, load

from conftest import CASES, ROOT, pending_rows

CELLS = CASES / "cells"
REPORTS = ROOT / "build" / "cases" / "report"

# fingers, and sites as drawn by make cases
DRAWN = {
    "ogtop__nor3_1":            (6, 4),
    "ogtop__o211ai_1":          (8, 5),
    "ogtop__inv_4":             (8, 5),
    "ogtop__nand3_1":           (6, 4),
    "ogtop__a31oi_1":           (8, 5),
    "ogtop__a22oi_out_floor":   (8, 6),
    "ogtop__a22oi_out_mixed":   (8, 6),
    "ogtop__a22oi_out_largest": (8, 6),
    "ogtop__a222oi_1":          (12, 8),
    "ogtop__mux2i_1":           (10, 7),
    "ogtop__a22oi_2":           (16, 10),
    "ogtop__o22ai_1":           (8, 6),
    "ogtop__a211oi_1":          (8, 5),
    "ogtop__xor2_1":            (10, 7),
    "ogtop__nor4_1":            (8, 6),
    "ogtop__a32oi_1":           (10, 6),
    "ogtop__buf_2":             (6, 4),
}

# sized variants of a22oi_1 at three corners of its search box, and where each starts
VARIANTS = {
    "ogtop__a22oi_out_floor":   "search",  # a22oi_1's ordering puts Y between p0 contacts on the rim
    "ogtop__a22oi_out_mixed":   "cached",
    "ogtop__a22oi_out_largest": "cached",
}



def report(name):
    path = REPORTS / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; make cases draws it")
    return json.loads(path.read_text())[name]


@pytest.mark.parametrize("name, fingers", [(name, fingers) for name, (fingers, _) in DRAWN.items()])
def test_case_folds_into_its_fingers(rules, name, fingers):
    assert len(load(name, CELLS / f"{name}.spice", rules).fingers) == fingers


@pytest.mark.parametrize("name, fingers, sites", [(name, *figures) for name, figures in DRAWN.items()])
def test_case_is_drawn_at_its_measured_width(name, fingers, sites):
    stats = report(name)
    assert (stats["fingers"], stats["sites"]) == (fingers, sites)


@pytest.mark.parametrize("name", DRAWN)
def test_case_reports_licons_and_pins(name):
    stats = report(name)
    assert 0 < stats["licons_drawn"] <= stats["licons_fit"]
    assert stats["crossings"] and min(stats["crossings"].values()) >= 1


@pytest.mark.parametrize("name", DRAWN)
def test_an_unproven_case_width_is_a_pending_row(name):
    assert (report(name)["width"] == "not proven") == (f"plan:layout:width:{name}" in pending_rows())


def test_the_signed_off_cases_are_those_drawn_here():
    """signoff/cases.toml lists the cases that make cases draws, and no other."""
    with open(ROOT / "signoff" / "cases.toml", "rb") as file:
        assert sorted(tomllib.load(file)["library"]["cells"]) == sorted(DRAWN)


def test_a_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "REPORTS", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="make cases draws it"):
        report("ogtop__nor3_1")


def test_sixteen_fingers_draw_no_wider_than_the_kits_cell():
    """Design review G4 and H2: a22oi_2 draws at 10 sites or fewer (the kit's hs a22oi_2 is 10), its route
    found in an arrangement with room where Y passes the gate track."""
    stats = report("ogtop__a22oi_2")
    assert stats["fingers"] == 16 and stats["sites"] <= 10
    assert stats["log"][-1]["result"] == "routed" and stats["log"][-1]["from"].endswith("with room")


@pytest.mark.xfail(run=False, reason="listed miss (plan:layout:case:ogtop__maj3_1): no placement of ogtop__maj3_1 "
                                      "routed in its 32 tries in three runs here, after one run had drawn it at 8 "
                                      "sites in 20 tries")
def test_a_majority_gate_draws_within_its_tries(rules):
    """maj3_1, whose A and B each drive four gates, draws within its try count and the 120 s aim of ten fingers."""
    source = load("ogtop__maj3_1", CELLS / "ogtop__maj3_1.spice", rules)
    assert draw(source, rules).stats["fingers"] == 10


@pytest.mark.parametrize("name, start", VARIANTS.items())
def test_a_variant_starts_from_the_stored_ordering_where_it_can(name, start):
    stats = report(name)
    assert stats["start"] == start and not stats["reused_proof"]
