# ------------------------------------------------------------------
# test_cells.py     Drawn cells: widths, pins and placement choices
# ------------------------------------------------------------------
import json
from types import SimpleNamespace

import pytest

from ogtop import netlist
from ogtop import rules as rule_table
from ogtop.layout import solver
from ogtop.layout.cell import LayoutError, generate
from ogtop.layout.common import models
from ogtop.layout.fold import Finger, fold
from ogtop.layout.place import Model, PlaceError, internal_nets, pitch
from ogtop.netlist import NetlistError

from conftest import CASES, ROOT, pending_rows

GOOD = CASES / "generator" / "good"


@pytest.mark.parametrize("name, sites", [("ogtop__inv_1", 2), ("ogtop__nand2_1", 3), ("ogtop__tap_1", 1), ("ogtop__fill_1", 1)])
def test_width_in_sites(drawn, rules, name, sites):
    assert drawn[name].width == sites * rules.site
    assert drawn[name].height == rules.height


@pytest.mark.parametrize("name", ["ogtop__inv_1", "ogtop__nand2_1"])
def test_every_pin_covers_a_met1_track_crossing(drawn, rules, name):
    """The block's router lands an mcon on the crossing, so the pin's li1 must cover a whole mcon there."""
    cell, half = drawn[name], rules.nm("ct.1") // 2
    crossings = {(x, y) for x in rules.met1_x_tracks(cell.width) for y in rules.met1_y_tracks()}
    labels = {text: (x, y) for text, layer, x, y in cell.labels if layer == "li1"}
    assert set(labels) == cell.inputs | cell.outputs
    for net, (x, y) in labels.items():
        assert (x, y) in crossings
        cut = (x - half, y - half, x + half, y + half)
        li = [shape.box for shape in cell.shapes if shape.layer == "li1" and shape.net == net]
        covered = [box for box in li if box[0] <= cut[0] and box[1] <= cut[1] and cut[2] <= box[2] and cut[3] <= box[3]]
        assert covered, f"{name}: {net} does not cover the mcon at ({x}, {y})"


def test_gate_area_is_width_times_length(drawn):
    # each input of nand2_1 drives an nfet of 0.74 um and a pfet of 1.12 um, both 0.15 um long
    assert drawn["ogtop__nand2_1"].gate_area["A"] == pytest.approx((0.74 + 1.12) * 0.15)
    assert drawn["ogtop__nand2_1"].inputs == {"A", "B"} and drawn["ogtop__nand2_1"].outputs == {"Y"}


def test_internal_node_is_found():
    fingers = [Finger("XMN0", "n", "A", "Y", "n0", 740), Finger("XMN1", "n", "B", "n0", "VGND", 740)]
    assert internal_nets(fingers, {"A", "B", "Y", "VGND"}) == {"n0"}


def test_a_node_of_three_terminals_is_not_internal():
    """A shared diffusion can serve two terminals only, so the third needs a contact on the net."""
    fingers = [Finger("XMN0", "n", "A", "Y", "n0", 740), Finger("XMN1", "n", "B", "n0", "VGND", 740),
               Finger("XMN2", "n", "C", "n0", "VGND", 740)]
    assert internal_nets(fingers, {"A", "B", "C", "Y", "VGND"}) == set()


@pytest.mark.parametrize("left, right", [(740, 500), (500, 740)])
def test_pitch_picks_the_greater_rule(rules, left, right):
    wide, narrow = Finger("M0", "n", "A", "Y", "n0", left), Finger("M1", "n", "B", "n0", "VGND", right)
    assert pitch(rules, wide, narrow, "n0", "n0", {"n0"}) == rules.nm("jog_pitch")
    assert pitch(rules, wide, narrow, "n0", "n0", set()) == max(rules.nm("contacted_pitch"), rules.nm("jog_pitch"))
    assert pitch(rules, wide, narrow, "n0", "n1", set()) == rules.nm("break_pitch")


@pytest.mark.parametrize("jog, contacted", [(400, 500), (500, 400)])
@pytest.mark.parametrize("widths", [(740, 500), (500, 740)])
def test_pitch_takes_the_jog_or_contacted_pitch_whichever_is_greater(jog, contacted, widths):
    """The present table has the jog pitch above the contacted pitch, so a stand-in table tries the other order."""
    lengths = {"break_pitch": 900, "poly_pitch": 360, "contacted_pitch": contacted, "jog_pitch": jog}
    stand_in = SimpleNamespace(nm=lengths.__getitem__)
    left, right = Finger("M0", "n", "A", "Y", "n0", widths[0]), Finger("M1", "n", "B", "n0", "VGND", widths[1])
    assert pitch(stand_in, left, right, "n0", "n0", set()) == max(jog, contacted)
    assert pitch(stand_in, left, right, "n0", "n0", {"n0"}) == max(jog, 360)


def test_equal_fingers_take_the_poly_or_contacted_pitch(rules):
    one, other = Finger("M0", "n", "A", "Y", "n0", 740), Finger("M1", "n", "B", "n0", "VGND", 740)
    assert pitch(rules, one, other, "n0", "n0", {"n0"}) == rules.nm("poly_pitch")
    assert pitch(rules, one, other, "n0", "n0", set()) == rules.nm("contacted_pitch")


def test_least_width_whatever_the_finger_order(rules):
    circuit = netlist.read(ROOT / "cells" / "ogtop__nand2_1.spice", models(rules))
    fingers = [finger for device in circuit.devices for finger in fold(device, rules)]
    forward = Model(fingers, circuit.ports, rules).solve()
    backward = Model(fingers[::-1], circuit.ports, rules).solve()
    assert forward.sites == backward.sites == 3


def test_a_break_costs_a_wider_placement(rules):
    """Two nfets on different nets cannot share a diffusion, so the least placement grows by the break."""
    shared = [Finger("M0", "n", "A", "Y", "VGND", 740), Finger("M1", "n", "B", "Y", "VGND", 740)]
    apart = [Finger("M0", "n", "A", "Y", "VGND", 740), Finger("M1", "n", "B", "Z", "W", 740)]
    ports = {"A", "B", "Y", "Z", "W", "VGND"}
    assert Model(shared, ports, rules).solve().width < Model(apart, ports, rules).solve().width


def test_same_drawing_twice(drawn, rules):
    again = generate("ogtop__inv_1", ROOT / "cells" / "ogtop__inv_1.spice", rules)
    assert sorted(again.shapes, key=repr) == sorted(drawn["ogtop__inv_1"].shapes, key=repr)


def test_missing_netlist_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        generate("ogtop__nokit_1", tmp_path / "ogtop__nokit_1.spice", rules)


def test_garbled_netlist_fails(rules):
    with pytest.raises(NetlistError, match="line 3: a transistor needs drain"):
        generate("bad", CASES / "netlists" / "short_line.spice", rules)


def test_cell_without_rails_fails(rules):
    with pytest.raises(LayoutError, match="ogtop__bare_1 lacks the supply ports VGND, VPWR, VPB, VNB"):
        generate("ogtop__bare_1", CASES / "netlists" / "no_rails.spice", rules)


@pytest.mark.parametrize("name", ["ogtop__inv_1", "ogtop__nand2_1"])
def test_library_widths_are_proven(drawn, name):
    assert drawn[name].stats["width"] == "proven" and drawn[name].stats["undecided"] == 0


@pytest.mark.parametrize("name, sites, taps", [("ogtop__fill_4", 4, 0), ("ogtop__tap_2", 2, 4)])
def test_tap_and_fill_are_as_wide_as_their_names_say(rules, name, sites, taps):
    cell = generate(name, GOOD / f"{name}.spice", rules)
    assert cell.width == sites * rules.site
    assert len(cell.layers().get("tap", [])) == taps


def test_a_placement_solve_at_its_limit_is_not_a_proof(rules, monkeypatch):
    monkeypatch.setitem(solver.LIMITS, "place", 1e-9)
    with pytest.raises(PlaceError, match="ogtop__inv_1: the placement solve reached its limit .* not proven"):
        generate("ogtop__inv_1", ROOT / "cells" / "ogtop__inv_1.spice", rules)


def test_a_routing_solve_at_its_limit_is_not_routed(rules, monkeypatch):
    """The routing solves of inv_1 take over 1e-2 of deterministic time, so each try ends undecided."""
    monkeypatch.setitem(solver.LIMITS, "route", 1e-3)
    monkeypatch.setitem(solver.LIMITS, "route presolved", 1e-3)
    with pytest.raises(LayoutError, match=r"no placement routed in (\d+) tries, \1 of them undecided at the solver's limit"):
        generate("ogtop__inv_1", ROOT / "cells" / "ogtop__inv_1.spice", rules, tries=2)


@pytest.mark.parametrize("name", ["ogtop__inv_1", "ogtop__nand2_1"])
def test_an_unproven_width_is_a_pending_row(drawn, name):
    """A width left when its tries ran out stands in signoff/pending, and a proven one does not."""
    key = f"plan:layout:width:{name}"
    assert (drawn[name].stats["width"] == "not proven") == (key in pending_rows())


@pytest.mark.parametrize("name, fits", [("ogtop__inv_1", 10), ("ogtop__nand2_1", 13)])
def test_licons_drawn_beside_licons_that_fit(drawn, name, fits):
    assert drawn[name].stats["licons_fit"] == fits
    assert drawn[name].stats["licons_drawn"] <= fits


def test_inv_1_draws_every_licon_that_fits(drawn):
    assert drawn["ogtop__inv_1"].stats["licons_drawn"] == drawn["ogtop__inv_1"].stats["licons_fit"]


@pytest.mark.xfail(strict=True, reason="listed miss (plan:layout:licons:ogtop__nand2_1): nand2_1 draws 12 of 13 licons; a probe that routed each of its "
                                       "four orderings at 3 sites alone found 12 proven least in every one")
def test_nand2_1_draws_every_licon_that_fits(drawn):
    assert drawn["ogtop__nand2_1"].stats["licons_drawn"] == drawn["ogtop__nand2_1"].stats["licons_fit"]


@pytest.mark.parametrize("name", ["ogtop__inv_1", "ogtop__nand2_1"])
def test_every_pin_reaches_two_met1_crossings(drawn, name):
    crossings = drawn[name].stats["crossings"]
    assert set(crossings) == drawn[name].inputs | drawn[name].outputs
    assert min(crossings.values()) >= 2, crossings


# ------------------------------------------------------------------
# Every logic cell of the library, from the figures of make cells
# ------------------------------------------------------------------
REPORT = ROOT / "build" / "report" / "cells.json"
LOGIC = sorted(path.stem for path in (ROOT / "cells").glob("*.spice")
               if not path.stem.startswith(("ogtop__tap_", "ogtop__fill_")))


def figures(name):
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is missing; make cells writes it")
    return json.loads(REPORT.read_text())[name]


@pytest.mark.parametrize("name", LOGIC)
def test_drawn_width_is_proven_or_pending(name):
    stats = figures(name)
    assert (stats["width"] == "not proven") == (f"plan:layout:width:{name}" in pending_rows())
    assert stats["width"] == "proven" and stats["undecided"] == 0


@pytest.mark.parametrize("name", LOGIC)
def test_drawn_pins_reach_a_met1_crossing(name):
    stats = figures(name)
    assert 0 < stats["licons_drawn"] <= stats["licons_fit"]
    assert stats["crossings"] and min(stats["crossings"].values()) >= 1, stats["crossings"]


@pytest.mark.xfail(strict=True, reason="listed miss (plan:layout:pins:ogtop__a22oi_1): a22oi_1's A2 reaches one met1 crossing; the "
                                       "router counts a pin's crossings by its grid nodes and misses those a "
                                       "terminal's own li1 covers")
def test_a22oi_1_pins_reach_two_met1_crossings():
    assert min(figures("ogtop__a22oi_1")["crossings"].values()) >= 2


@pytest.mark.xfail(strict=True, reason="listed miss (plan:layout:licons:ogtop__a22oi_1): a22oi_1 draws 16 of the 21 "
                                       "licons that fit, because at 5 sites the router gives up contacts for li1 "
                                       "room")
def test_a22oi_1_draws_every_licon_that_fits():
    stats = figures("ogtop__a22oi_1")
    assert stats["licons_drawn"] == stats["licons_fit"], (stats["licons_drawn"], stats["licons_fit"])


def test_a_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "REPORT", tmp_path / "cells.json")
    with pytest.raises(pytest.fail.Exception, match="make cells writes it"):
        figures("ogtop__inv_1")
