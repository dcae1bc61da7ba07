# ------------------------------------------------------------------
# test_place.py     Placement model: twins, bars, crossings, exclusion
# ------------------------------------------------------------------
import ast

import pytest
from ortools.sat.python import cp_model

from ogtop import netlist
from ogtop.layout import solver
from ogtop.layout.cell import load
from ogtop.layout.common import models
from ogtop.layout.fold import Finger, fold
from ogtop.layout.place import Model, crossing_nets

from conftest import CASES, ROOT

CELLS = CASES / "cells"


def fingers_of(path, rules):
    circuit = netlist.read(path, models(rules))
    return [finger for device in circuit.devices for finger in fold(device, rules)], circuit.ports


def placements(model, count):
    found = []
    for _ in range(count):
        placement = model.solve()
        if placement is None:
            break
        found.append(placement)
        model.exclude_last()
    return found


def ordering(placement):
    """Rows as sequences of (finger, orientation), and the columns they share."""
    rows = {row: tuple((one.finger.name, one.flipped) for one in sorted(placement.fingers, key=lambda one: one.x)
                       if one.finger.row == row) for row in ("n", "p")}
    return rows["n"], rows["p"], tuple(tuple(one.finger.name for one in column) for column in placement.columns)


def test_an_excluded_ordering_never_comes_back_at_its_width(rules):
    """Each try differs from every earlier one of its width in ordering or orientation, not merely in pads,
    positions or crossing gaps."""
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__nand2_1.spice", rules)
    seen = [(placement.sites, ordering(placement)) for placement in placements(Model(fingers, ports, rules), 12)]
    assert len(seen) == 12 and len(set(seen)) == len(seen)


def test_an_excluded_ordering_may_come_back_wider(rules):
    """At a greater width the same ordering has room to spread its gates, so it is tried again there."""
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__nand2_1.spice", rules)
    found = placements(Model(fingers, ports, rules), 12)
    least = [ordering(placement) for placement in found if placement.sites == found[0].sites]
    wider = [ordering(placement) for placement in found if placement.sites > found[0].sites]
    assert wider and set(least) & set(wider)


def test_placements_come_in_order_of_width(rules):
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__nand2_1.spice", rules)
    widths = [placement.sites for placement in placements(Model(fingers, ports, rules), 12)]
    assert widths == sorted(widths)


# ------------------------------------------------------------------
# Poly bars
# ------------------------------------------------------------------
def test_fingers_on_one_gate_share_one_pad(rules):
    """inv_4 has four columns on A; bars join them, so the leftmost column alone carries a pad."""
    fingers, ports = fingers_of(CELLS / "ogtop__inv_4.spice", rules)
    placement = Model(fingers, ports, rules).solve()
    pads = [column for column in placement.columns if column[0].pad]
    assert len(placement.columns) == 4 and len(pads) == 1
    assert pads[0] is placement.columns[0]
    assert all(column[0].pad == all(one.pad for one in column) for column in placement.columns)


def test_no_bar_across_a_diffusion_break(rules):
    """Two fingers on one gate, with no diffusion net in common, stand a break apart and keep a pad each."""
    fingers = [Finger("M0", "n", "A", "Y", "VGND", 740), Finger("M1", "n", "A", "Z", "W", 740)]
    placement = Model(fingers, {"A", "Y", "Z", "W", "VGND"}, rules).solve()
    assert [one.pad for one in placement.fingers] == [True, True]
    assert not any(one.joined for one in placement.fingers)


# ------------------------------------------------------------------
# Crossings of the gate track
# ------------------------------------------------------------------
def test_crossing_nets_have_diffusion_in_both_rows(rules):
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__a22oi_1.spice", rules)
    assert crossing_nets(fingers, ports) == ["Y"]


def test_supply_nets_never_cross(rules):
    fingers = [Finger("M0", "n", "A", "Y", "VGND", 740), Finger("M1", "p", "A", "Y", "VGND", 740)]
    assert crossing_nets(fingers, {"A", "Y", "VGND"}) == ["Y"]


@pytest.mark.parametrize("offset, feasible", [(0, True), (-1, False)])
def test_crossing_keeps_clear_of_a_pad(rules, offset, feasible):
    """inv_1's Y crosses li.1 + li.3 from A's pad centre at the nearest, and one grid step nearer is refused."""
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__inv_1.spice", rules)
    model = Model(fingers, ports, rules)
    grid, clear = rules.grid, (rules.nm("li.1") + rules.nm("li.3"))
    m = model.model
    for n in range(len(fingers)):
        m.Add(model.shift[n][0] == 1)
        m.Add(model.x[n] == 100)
    m.Add(model.crossing["Y"] == 100 + clear // grid + offset)
    status = solver.solver().Solve(m)
    assert (status in (cp_model.OPTIMAL, cp_model.FEASIBLE)) == feasible


@pytest.mark.parametrize("first, second", [("Y", "Z"), ("Z", "Y")])
def test_two_crossings_stand_a_pitch_apart(rules, first, second):
    fingers = [Finger("M0", "n", "A", "Y", "VGND", 740), Finger("M1", "p", "A", "Y", "VPWR", 740),
               Finger("M2", "n", "B", "Z", "VGND", 740), Finger("M3", "p", "B", "Z", "VPWR", 740)]
    model = Model(fingers, {"A", "B", "Y", "Z", "VGND", "VPWR"}, rules)
    placement = model.solve()
    assert abs(placement.crossings[first] - placement.crossings[second]) >= rules.nm("li.1") + rules.nm("li.3")


def test_missing_netlist_fails(rules, tmp_path):
    with pytest.raises(netlist.NetlistError):
        fingers_of(tmp_path / "ogtop__gone_1.spice", rules)


def test_garbled_netlist_fails(rules):
    with pytest.raises(netlist.NetlistError, match="is not a number"):
        fingers_of(CASES / "netlists" / "bad_number.spice", rules)


# ------------------------------------------------------------------
# Least picks, whatever the order of the fingers
# ------------------------------------------------------------------
CHAIN = [Finger("M0", "n", "A", "Y", "n0", 740), Finger("M1", "n", "B", "n0", "n1", 740),
         Finger("M2", "n", "C", "n1", "VGND", 740)]


@pytest.mark.parametrize("fingers", [CHAIN, CHAIN[::-1]], ids=["forward", "reverse"])
def test_least_ordering_whatever_the_finger_order(rules, fingers):
    """Three nfets in series fit 2 x 0.475 + 2 x 0.36 = 1.67 um, or 4 sites, only in chain order; any other
    order breaks the diffusion and needs 5 sites or more."""
    placement = Model(fingers, {"A", "B", "C", "Y", "VGND"}, rules).solve()
    assert placement.sites == 4
    chain = [one.finger.name for one in sorted(placement.fingers, key=lambda one: one.x)]
    assert chain in (["M0", "M1", "M2"], ["M2", "M1", "M0"])


LOOP = [Finger("M0", "n", "A", "a", "b", 740), Finger("M1", "n", "B", "b", "a", 740)]


@pytest.mark.parametrize("fingers", [LOOP, LOOP[::-1]], ids=["forward", "reverse"])
def test_least_width_bound_takes_fewer_gaps_than_internal_nets(rules, fingers):
    """Two fingers joined at both ends have two internal nets and one gap, so the bound is 2 x 0.475 + 0.36 um."""
    model = Model(fingers, {"A", "B"}, rules)
    assert model.internal == {"a", "b"}
    assert model.solve().sites == 3


def test_garbled_case_fails(rules):
    with pytest.raises(netlist.NetlistError):
        load("bad", CASES / "netlists" / "short_line.spice", rules)


# ------------------------------------------------------------------
# Width bound
# ------------------------------------------------------------------
def test_least_width_of_a_row_without_internal_nets(rules):
    """a22oi_2's n row holds 8 fingers and no net of exactly two diffusions, so every gap takes the contacted
    pitch at least: 2 x 0.475 + 7 x 0.43 = 3.96 um, or 9 sites of 0.48 um (8 sites are 3.84 um)."""
    fingers, ports = fingers_of(CELLS / "ogtop__a22oi_2.spice", rules)
    model = Model(fingers, ports, rules)
    assert model.internal == set()
    least = 2 * rules.nm("edge_margin") + 7 * rules.nm("contacted_pitch")
    assert least == 3960
    model.model.Add(model.sites == least // rules.site)
    assert solver.solver().Solve(model.model) == cp_model.INFEASIBLE


def test_least_width_counts_each_internal_net_once(rules):
    """nand2_1's n row has one internal net, so its bound is 2 x 0.475 + 0.36 = 1.31 um, under its 3 sites."""
    fingers, ports = fingers_of(ROOT / "cells" / "ogtop__nand2_1.spice", rules)
    placement = Model(fingers, ports, rules).solve()
    assert placement.sites * rules.site >= 2 * rules.nm("edge_margin") + rules.nm("poly_pitch")
    assert placement.sites == 3


# ------------------------------------------------------------------
# Module imports
# ------------------------------------------------------------------
def imported_modules(path):
    """The modules of ogtop.layout that a source imports, wherever in the file the import stands."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"))):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
    return found


@pytest.mark.parametrize("module, other", [("place", "plan"), ("plan", "place")])
def test_place_and_plan_import_neither_the_other(module, other):
    assert other not in imported_modules(ROOT / "ogtop" / "layout" / f"{module}.py")


def test_an_import_inside_a_function_is_found(tmp_path):
    source = tmp_path / "source.py"
    source.write_text("def walls():\n    from .plan import walled\n    return walled\n")
    assert imported_modules(source) == {"plan"}
