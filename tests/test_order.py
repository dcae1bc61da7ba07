# ------------------------------------------------------------------
# test_order.py     Orderings kept for sized variants, and seeds
# ------------------------------------------------------------------
import re

import pytest

from ogtop.layout import order
from ogtop.layout.cell import load
from ogtop.layout.place import Model, Placed, Placement

from conftest import CASES, ROOT

CELLS = CASES / "cells"
NOMINAL = ROOT / "cells" / "ogtop__a22oi_1.spice"

# a22oi_1 as routed: p0 [B2] VPWR [B1] p0 [A1] Y [A2] p0 and VGND [B2] n1 [B1] Y [A1] n0 [A2] VGND
A22OI_1_ROWS = {"p": [["XMP3", 0, False], ["XMP2", 0, True], ["XMP0", 0, True], ["XMP1", 0, False]],
                "n": [["XMN3", 0, True], ["XMN2", 0, True], ["XMN0", 0, False], ["XMN1", 0, False]]}

def source(name, rules):
    folder = ROOT / "cells" if name == "ogtop__a22oi_1" else CELLS
    return load(name, folder / f"{name}.spice", rules)


def fingers(name, rules):
    return source(name, rules).fingers


def placement_of(cell_fingers, rows, sites=5):
    """A placement of indexed rows, one contacted pitch a position, enough for rows_of and Cache.keep."""
    placed = {}
    for ordering in rows.values():
        for position, (n, flipped) in enumerate(ordering):
            placed[n] = Placed(cell_fingers[n], 475 + 430 * position, flipped, 0)
    return Placement(sites * 480, sites, [placed[n] for n in range(len(cell_fingers))])


def sized(tmp_path, rules, p_width):
    """a22oi_1 with every pfet set to p_width, a string in um."""
    path = tmp_path / "ogtop__a22oi_1.spice"
    path.write_text(NOMINAL.read_text().replace("w=1.12", f"w={p_width}"))
    return load("ogtop__a22oi_1", path, rules).fingers


def p_licons(key):
    return {name: count for name, count in key["licons"].items() if name.startswith("XMP")}


# ------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------
def test_floor_corner_shares_the_structure_but_not_the_licons(rules):
    """n contacts start at ndiff_bottom + licon.5c = 0.335 um and rise at 0.34 um up to min(top - 0.06,
    ncontact_li_top - li.5 = 0.88): 0.42 um fits one licon, 0.74 um two. p contacts start at pdiff_top - 0.06 =
    2.995 um and fall down to max(bottom + 0.06, pcontact_li_bottom + li.5 = 1.71): 0.42 um fits one, 1.12 um
    three (the fourth would end at 1.805 um, under 3.055 - 1.12 + 0.06 = 1.995)."""
    nominal, floor = (order.key(fingers(name, rules), rules) for name in ("ogtop__a22oi_1", "ogtop__a22oi_out_floor"))
    assert floor["structure"] == nominal["structure"]
    assert nominal["licons"] == {"XMN0": 2, "XMN1": 2, "XMN2": 2, "XMN3": 2, "XMP0": 3, "XMP1": 3, "XMP2": 3, "XMP3": 3}
    assert floor["licons"] == dict.fromkeys(nominal["licons"], 1)


def test_largest_p_finger_gains_a_fourth_licon(rules):
    """At 1.44 um the p diffusion starts at 1.615 um, so the fourth licon (1.805 to 1.975 um) clears 1.71 um;
    a fifth would end at 1.465 um. Four p licons against a22oi_1's three."""
    nominal, largest = (order.key(fingers(name, rules), rules)
                        for name in ("ogtop__a22oi_1", "ogtop__a22oi_out_largest"))
    assert p_licons(nominal) == dict.fromkeys(p_licons(nominal), 3)
    assert p_licons(largest) == dict.fromkeys(p_licons(nominal), 4)


def test_mixed_corner_keeps_the_p_licons_but_loses_upper_pads(rules):
    """1.2 um p fingers fit three licons like 1.12 um ones, since the fourth needs 1.31 um, but are wider than the
    1.12 um that an upper pad allows."""
    nominal, mixed = (order.key(fingers(name, rules), rules) for name in ("ogtop__a22oi_1", "ogtop__a22oi_out_mixed"))
    assert p_licons(mixed) == p_licons(nominal)
    assert nominal["upper_pads"] is True
    assert mixed["upper_pads"] is False


def test_unequal_pairs_of_a_row(rules):
    """In the mixed corner XMN0 is 0.745 um and the other nfets 0.42 um, so XMN0 pairs with each of them; the p
    row is all 1.2 um. a22oi_1 is 0.74 um and 1.12 um throughout."""
    assert order.key(fingers("ogtop__a22oi_out_mixed", rules), rules)["unequal"] == [
        ["XMN0", "XMN1"], ["XMN0", "XMN2"], ["XMN0", "XMN3"]]
    assert order.key(fingers("ogtop__a22oi_1", rules), rules)["unequal"] == []


@pytest.mark.parametrize("p_width, upper_pads, licons", [
    ("1.12", True, 3),    # widest finger of an upper pad
    ("1.125", False, 3),
    ("1.305", False, 3),  # fourth p licon from 3.055 - 1.805 + 0.06 = 1.31 um
    ("1.31", False, 4),
])
def test_limits_of_the_p_finger(tmp_path, rules, p_width, upper_pads, licons):
    key = order.key(sized(tmp_path, rules, p_width), rules)
    assert key["upper_pads"] is upper_pads
    assert set(p_licons(key).values()) == {licons}


# ------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------
def test_a_missing_cache_is_empty(tmp_path, rules):
    cache = order.Cache(tmp_path / "orderings.json")
    assert cache.entries == []
    assert cache.find(fingers("ogtop__a22oi_1", rules), rules) == (None, False)
    assert not cache.path.exists()


@pytest.mark.parametrize("text", [
    "{not json",
    '{"orderings": 3}',
    "{}",
    "[]",
    '{"orderings": [3]}',
    '{"orderings": [{"cell": "ogtop__a22oi_1", "rows": {}, "sites": 5, "proven": true}]}',
    pytest.param(b"\xff\xfe{}", id="not-utf-8"),
])
def test_a_garbled_cache_names_its_file(tmp_path, rules, text):
    path = tmp_path / "orderings.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(order.CacheError, match=re.escape(str(path))):
        order.Cache(path).find(fingers("ogtop__a22oi_1", rules), rules)


@pytest.fixture
def kept(tmp_path, rules):
    """A cache holding a22oi_1's routed ordering at 5 sites, unproven."""
    cell_fingers = fingers("ogtop__a22oi_1", rules)
    cache = order.Cache(tmp_path / "orderings.json")
    placement = placement_of(cell_fingers, order.indexed(cell_fingers, A22OI_1_ROWS))
    cache.keep("ogtop__a22oi_1", cell_fingers, rules, placement, False)
    return cache


def test_a_kept_ordering_is_found_for_its_own_key(kept, rules):
    for cache in (kept, order.Cache(kept.path)):
        entry, exact = cache.find(fingers("ogtop__a22oi_1", rules), rules)
        assert exact
        assert (entry["cell"], entry["rows"], entry["sites"], entry["proven"]) == \
            ("ogtop__a22oi_1", A22OI_1_ROWS, 5, False)


def test_a_sized_variant_finds_the_entry_without_its_key(kept, rules):
    entry, exact = order.Cache(kept.path).find(fingers("ogtop__a22oi_out_floor", rules), rules)
    assert entry["cell"] == "ogtop__a22oi_1"
    assert not exact


def test_another_structure_finds_nothing(kept, rules):
    assert order.Cache(kept.path).find(fingers("ogtop__a22oi_2", rules), rules) == (None, False)


def test_each_key_keeps_an_entry_of_its_own(kept, rules):
    """A variant's ordering is stored beside the nominal one, and storing a key again replaces its entry."""
    floor, nominal = fingers("ogtop__a22oi_out_floor", rules), fingers("ogtop__a22oi_1", rules)
    placement = placement_of(floor, order.indexed(floor, A22OI_1_ROWS), 6)
    kept.keep("ogtop__a22oi_out_floor", floor, rules, placement, True)
    kept.keep("ogtop__a22oi_out_floor", floor, rules, placement, False)
    for cache in (kept, order.Cache(kept.path)):
        assert [(entry["cell"], entry["sites"], entry["proven"]) for entry in cache.entries] == \
            [("ogtop__a22oi_1", 5, False), ("ogtop__a22oi_out_floor", 6, False)]
        assert cache.find(floor, rules)[0]["cell"] == "ogtop__a22oi_out_floor"
        assert cache.find(nominal, rules)[0]["cell"] == "ogtop__a22oi_1"


# ------------------------------------------------------------------
# Stored rows as finger indices
# ------------------------------------------------------------------
def test_rows_map_back_to_finger_indices(rules):
    """a22oi_1's fingers come in netlist order, XMN0 to XMN3 as 0 to 3 and XMP0 to XMP3 as 4 to 7."""
    cell_fingers = fingers("ogtop__a22oi_1", rules)
    rows = order.indexed(cell_fingers, A22OI_1_ROWS)
    assert rows == {"p": [(7, False), (6, True), (4, True), (5, False)],
                    "n": [(3, True), (2, True), (0, False), (1, False)]}
    assert order.rows_of(placement_of(cell_fingers, rows)) == A22OI_1_ROWS


@pytest.mark.parametrize("device, index", [("XMN9", 0), ("XMN1", 1)])
def test_rows_naming_a_missing_finger_are_refused(rules, device, index):
    rows = {"p": A22OI_1_ROWS["p"], "n": [*A22OI_1_ROWS["n"][:3], [device, index, False]]}
    assert order.indexed(fingers("ogtop__a22oi_1", rules), rows) is None


def test_rows_leaving_a_finger_out_are_refused(rules):
    """Three of a22oi_1's four nfets leave XMN1 out; a22oi_1's rows name index 0 of each device only, which leaves
    a22oi_2's second fingers out."""
    assert order.indexed(fingers("ogtop__a22oi_1", rules), {"p": A22OI_1_ROWS["p"], "n": A22OI_1_ROWS["n"][:3]}) is None
    assert order.indexed(fingers("ogtop__a22oi_2", rules), A22OI_1_ROWS) is None


# ------------------------------------------------------------------
# Seeds of folded cells
# ------------------------------------------------------------------
def seeded_rows(rules):
    cell_fingers = fingers("ogtop__a22oi_2", rules)
    return cell_fingers, {row: [Placed(cell_fingers[n], 0, flipped, 0) for n, flipped in ordering]
                          for row, ordering in order.side_by_side(cell_fingers, A22OI_1_ROWS).items()}


def test_a_seed_keeps_each_devices_fingers_side_by_side(rules):
    cell_fingers, rows = seeded_rows(rules)
    for row, placed in rows.items():
        assert sorted(one.finger.name for one in placed) == sorted(finger.name for finger in cell_fingers
                                                                  if finger.row == row)
        pairs = list(zip(placed[::2], placed[1::2]))
        assert [first.finger.device for first, _ in pairs] == [device for device, _, _ in A22OI_1_ROWS[row]]
        for first, second in pairs:
            assert first.finger.device == second.finger.device
            assert (first.finger.index, second.finger.index) == (0, 1)
            assert first.right == second.left


def test_a_seed_has_the_fewest_diffusion_breaks(rules):
    """A device of two fingers shows one net at both ends, its drain or its source. In the p row XMP3 and XMP2
    offer p0 or VPWR and XMP0 and XMP1 Y or p0, so all four on p0 leave no break. In the n row XMN3 offers n1 or
    VGND, XMN2 Y or n1, XMN0 Y or n0 and XMN1 n0 or VGND; no net serves all four, and n1 n1 | n0 n0 is the only
    choice with a single break."""
    _, rows = seeded_rows(rules)
    breaks = {row: sum(left.right != right.left for left, right in zip(placed, placed[1:]))
              for row, placed in rows.items()}
    assert breaks == {"p": 0, "n": 1}


def test_shared_finger_count(rules):
    """a22oi_2 folds each device of a22oi_1 into two fingers."""
    one, two = fingers("ogtop__a22oi_1", rules), fingers("ogtop__a22oi_2", rules)
    mixed = [finger for finger in one if finger.row == "n"] + [finger for finger in two if finger.row == "p"]
    assert (order.shared_count(one), order.shared_count(two), order.shared_count(mixed)) == (1, 2, None)


def test_single_takes_one_finger_a_device_at_its_finger_width(rules):
    """a22oi_2's fingers are 1.48 / 2 = 0.74 um and 2.24 / 2 = 1.12 um, a22oi_1's device widths."""
    one = fingers("ogtop__a22oi_1", rules)
    assert order.single(fingers("ogtop__a22oi_2", rules)) == one
    assert order.single(one) == one


# ------------------------------------------------------------------
# Held orderings in the placement model
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def nominal(rules):
    """a22oi_1, its least placement and that placement's ordering as finger indices."""
    cell = source("ogtop__a22oi_1", rules)
    placement = Model(cell.fingers, cell.circuit.ports, rules).solve()
    return cell, placement, order.indexed(cell.fingers, order.rows_of(placement))


def test_the_last_ordering_holds_in_its_own_model(rules):
    cell = source("ogtop__a22oi_1", rules)
    model = Model(cell.fingers, cell.circuit.ports, rules)
    first = model.solve()
    again = model.solve(model.held())
    assert order.rows_of(again) == order.rows_of(first)
    assert again.sites == first.sites


def test_a_held_ordering_comes_back_in_a_fresh_model(rules, nominal):
    """a22oi_1's n row has two internal nets, n0 and n1, so its bound is 2 x 0.475 + 2 x 0.36 + 0.43 = 2.10 um; its
    p row has none, so 2 x 0.475 + 3 x 0.43 = 2.24 um. Both round up to 5 sites of 0.48 um."""
    cell, first, rows = nominal
    assert first.sites == 5
    model = Model(cell.fingers, cell.circuit.ports, rules)
    held = model.solve(model.holding(rows))
    assert order.rows_of(held) == order.rows_of(first)
    assert held.sites == first.sites


def test_a_held_ordering_has_nothing_narrower(rules, nominal):
    cell, first, rows = nominal
    model = Model(cell.fingers, cell.circuit.ports, rules)
    model.narrower_than(first.sites)
    assert model.solve(model.holding(rows)) is None
