# ------------------------------------------------------------------
# test_room.py      Room for crossing nets, pads along bars, and the two routing solves
# ------------------------------------------------------------------
import pytest

from ogtop.layout import LayoutError, order, solver
from ogtop.layout.cell import generate, load
from ogtop.layout.fold import Finger
from ogtop.layout.place import Model, Placed, Placement, columns
from ogtop.layout.plan import pad_centres

from conftest import CASES, ROOT

CELLS = CASES / "cells"
INV = ROOT / "cells" / "ogtop__inv_1.spice"

# the mirrored stacks of a22oi_2, B on the left (the seed that fits 9 sites):
# Y [B1] n1 [B2] VGND [B2] n1 [B1] Y [A1] n0 [A2] VGND [A2] n0 [A1] Y
# p0 [B1] VPWR [B2] p0 [B2] VPWR [B1] p0 [A1] Y [A2] p0 [A2] Y [A1] p0
MIRRORED = {"n": [["XMN2", 0, False], ["XMN3", 0, False], ["XMN3", 1, True], ["XMN2", 1, True],
                  ["XMN0", 0, False], ["XMN1", 0, False], ["XMN1", 1, True], ["XMN0", 1, True]],
            "p": [["XMP2", 0, False], ["XMP3", 0, True], ["XMP3", 1, False], ["XMP2", 1, True],
                  ["XMP0", 0, True], ["XMP1", 0, False], ["XMP1", 1, True], ["XMP0", 1, False]]}


@pytest.fixture(scope="module")
def a22oi_2(rules):
    return load("ogtop__a22oi_2", CELLS / "ogtop__a22oi_2.spice", rules)


def arranged(rules, source, sites, room):
    """The mirrored stacks held at sites, packed, or arranged with room when room is True."""
    model = Model(source.fingers, source.circuit.ports, rules)
    held = model.holding(order.indexed(source.fingers, MIRRORED)) + [model.at_least(sites)]
    packed = model.solve(held)
    if not room:
        return model, packed
    return model, model.solve(model.held() + [model.at_least(sites)], room=packed)


def n_row(placement):
    return sorted(one.x for one in placement.fingers if one.finger.row == "n")


# ------------------------------------------------------------------
# Room where crossing nets pass the gate track
# ------------------------------------------------------------------
def test_the_room_cap_is_two_pad_clearances_past_the_contacted_pitch(rules):
    """li.1 + li.3 on either side of a vertical wire, 0.68 um between pad centres, is 0.25 um past 0.43 um."""
    assert 2 * (rules.nm("li.1") + rules.nm("li.3")) - rules.nm("contacted_pitch") == 250


def test_rooms_stand_at_the_contacts_of_the_crossing_net_in_the_walled_row(rules, a22oi_2):
    """Every n finger is walled, and Y holds the two ends and the middle of the n row; the 1.12 um p fingers are
    not walled, so the p row has none."""
    model, packed = arranged(rules, a22oi_2, 10, room=False)
    rooms, _ = model.rooms(packed)
    assert len(rooms) == 3


def test_a_packed_arrangement_leaves_its_slack_at_the_right(rules, a22oi_2):
    _, packed = arranged(rules, a22oi_2, 10, room=False)
    xs, margin = n_row(packed), rules.nm("edge_margin")
    assert xs[0] == margin and packed.width - xs[-1] > margin + 250


def test_room_fills_every_place_up_to_its_cap_where_the_width_allows(rules, a22oi_2):
    """At 10 sites the slack of 0.84 um covers three places of 0.25 um: each edge margin and the middle gap
    reach their cap, the packing takes what is left, and the placement is marked as arranged with room."""
    _, spread = arranged(rules, a22oi_2, 10, room=True)
    xs, margin = n_row(spread), rules.nm("edge_margin")
    assert spread.sites == 10 and spread.room
    assert xs[0] == margin + 250
    assert xs[4] - xs[3] >= rules.nm("contacted_pitch") + 250
    assert spread.width - xs[-1] >= margin + 250


def test_room_at_a_width_too_narrow_for_every_cap_is_shared_out(rules, a22oi_2):
    """At 9 sites seven contacted gaps and two edge margins leave 0.36 um, short of three caps; the places
    share all of it."""
    _, spread = arranged(rules, a22oi_2, 9, room=True)
    xs, margin, pitch = n_row(spread), rules.nm("edge_margin"), rules.nm("contacted_pitch")
    slack = spread.width - 2 * margin - 7 * pitch
    given = [xs[0] - margin, xs[4] - xs[3] - pitch, spread.width - xs[-1] - margin]
    assert spread.sites == 9 and slack == 360
    assert sum(min(room, 250) for room in given) == slack


# ------------------------------------------------------------------
# A group's pad along its bar
# ------------------------------------------------------------------
def finger(name, gate, row="n"):
    return Finger(name, row, gate, "Y", "VGND", 740)


def test_a_pad_may_stand_on_any_column_that_bars_join_to_it(rules):
    """Three fingers of A joined by two bars offer their pad at each of the three columns, shifted either way."""
    shift = rules.nm("pad_shift")
    placed = [Placed(finger(f"M{k}", "A"), 500 + 430 * k, False, 0, pad=k == 0, joined=k < 2) for k in range(3)]
    placement = Placement(2400, 5, placed, columns(placed))
    centres = pad_centres(placement, placement.columns[0], shift)
    assert centres == [x + step * shift for x in (500, 930, 1360) for step in (-1, 0, 1)]


def test_a_pad_does_not_slide_past_a_column_without_a_bar(rules):
    shift = rules.nm("pad_shift")
    placed = [Placed(finger("M0", "A"), 500, False, 0, joined=False), Placed(finger("M1", "B"), 930, False, 0)]
    placement = Placement(1920, 4, placed, columns(placed))
    assert pad_centres(placement, placement.columns[0], shift) == [500 - shift, 500, 500 + shift]


# ------------------------------------------------------------------
# Two routing solves
# ------------------------------------------------------------------
def test_a_route_left_open_by_propagation_is_found_with_presolve(rules, monkeypatch):
    """With the first solve cut to nothing, the presolved second one still routes inv_1."""
    monkeypatch.setitem(solver.LIMITS, "route", 1e-9)
    cell = generate("ogtop__inv_1", INV, rules)
    assert cell.stats["sites"] == 2 and cell.stats["width"] == "proven"


def test_both_routing_solves_at_their_limit_leave_the_try_undecided(rules, monkeypatch):
    monkeypatch.setitem(solver.LIMITS, "route", 1e-9)
    monkeypatch.setitem(solver.LIMITS, "route presolved", 1e-9)
    with pytest.raises(LayoutError, match=r"no placement routed in (\d+) tries, \1 of them undecided"):
        generate("ogtop__inv_1", INV, rules, tries=2)
