# ------------------------------------------------------------------
# test_variants.py  Sized variants, seeds and the routing screen
# ------------------------------------------------------------------
import pytest

from ogtop.layout import order, solver
from ogtop.layout import plan as planning
from ogtop.layout.cell import generate, load
from ogtop.layout.common import walled
from ogtop.layout.place import Model
from ogtop.layout.route import Router

from conftest import CASES, ROOT

NAND2 = ROOT / "cells" / "ogtop__nand2_1.spice"
CELLS = CASES / "cells"

# a22oi_1 as drawn at main 0111ec3: p0 [B2] VPWR [B1] p0 [A1] Y [A2] p0 and VGND [B2] n1 [B1] Y [A1] n0 [A2] VGND
NOMINAL_ROWS = {"p": [["XMP3", 0, False], ["XMP2", 0, True], ["XMP0", 0, True], ["XMP1", 0, False]],
                "n": [["XMN3", 0, True], ["XMN2", 0, True], ["XMN0", 0, False], ["XMN1", 0, False]]}


def variant(tmp_path, name, widths):
    """nand2_1 under another name, with its nfet and pfet widths replaced."""
    text = NAND2.read_text().replace("ogtop__nand2_1", name)
    for old, new in widths.items():
        text = text.replace(f"w={old}", f"w={new}")
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Stored orderings
# ------------------------------------------------------------------
@pytest.fixture
def stored(tmp_path, rules):
    cache = tmp_path / "orderings.json"
    nominal = generate("ogtop__nand2_1", NAND2, rules, cache=cache)
    return cache, nominal


def test_a_variant_of_the_same_key_reuses_the_proof(tmp_path, rules, stored):
    cache, nominal = stored
    twin = generate("ogtop__nand2_7", variant(tmp_path, "ogtop__nand2_7", {}), rules, cache=cache, read_only=True)
    assert (twin.stats["start"], twin.stats["reused_proof"], twin.stats["width"]) == ("cached", True, "proven")
    assert twin.stats["sites"] == nominal.stats["sites"] and twin.stats["tries"] == 1


def test_a_variant_of_another_key_is_not_proven(tmp_path, rules, stored):
    """0.42 um nfets hold one licon a contact against two at 0.74 um, so the key differs and the nominal
    proof does not hold, though the stored ordering still routes."""
    cache, _ = stored
    path = variant(tmp_path, "ogtop__nand2_8", {"0.74": "0.42"})
    other = generate("ogtop__nand2_8", path, rules, cache=cache, read_only=True)
    assert other.stats["start"] == "cached" and not other.stats["reused_proof"]
    assert other.stats["width"] == "not proven"


def test_a_variant_proves_its_width_again_when_asked(tmp_path, rules, stored):
    cache, _ = stored
    path = variant(tmp_path, "ogtop__nand2_8", {"0.74": "0.42"})
    other = generate("ogtop__nand2_8", path, rules, cache=cache, prove=True, read_only=True)
    assert other.stats["width"] == "proven" and not other.stats["reused_proof"]


def test_a_read_only_cache_stores_nothing(tmp_path, rules, stored):
    cache, _ = stored
    before = cache.read_text()
    generate("ogtop__nand2_8", variant(tmp_path, "ogtop__nand2_8", {"0.74": "0.42"}), rules, cache=cache,
             read_only=True)
    assert cache.read_text() == before


# ------------------------------------------------------------------
# Rims of the routing area
# ------------------------------------------------------------------
@pytest.mark.parametrize("width, expected", [(0.965, True), (0.97, False)])
def test_a_p_finger_leaves_the_top_row_free_from_three_licons(rules, width, expected):
    """Two licons fit up to 0.965 um: the lower ends at 2.655 um, and its li1 at 2.735 um is within li.3 of the
    top routing row (2.69 um). From 0.97 um a third fits at 2.145 to 2.315 um, leaving 0.295 um clear."""
    assert walled(rules, "p", round(width * 1000)) is expected


@pytest.mark.parametrize("width", [0.42, 0.745])
def test_every_n_finger_closes_the_bottom_row(rules, width):
    assert walled(rules, "n", round(width * 1000))


def floor_source(rules):
    return load("ogtop__a22oi_out_floor", CELLS / "ogtop__a22oi_out_floor.spice", rules)


def test_the_model_refuses_a_crossing_net_between_contacts_of_a_one_row_net(rules):
    """At 0.42 um every p contact is on the rim, so Y between two p0 contacts cannot reach its n contact."""
    source = floor_source(rules)
    model = Model(source.fingers, source.circuit.ports, rules)
    assert model.solve(model.holding(order.indexed(source.fingers, NOMINAL_ROWS))) is None


def test_the_router_finds_the_same_crossing(rules, monkeypatch):
    """Without the model's rule, the same ordering is placed, and the router's rim check refuses it."""
    monkeypatch.setattr(Model, "_walls", lambda self: None)
    source = floor_source(rules)
    model = Model(source.fingers, source.circuit.ports, rules)
    placement = model.solve(model.holding(order.indexed(source.fingers, NOMINAL_ROWS)))
    router = Router(planning.build(source.name, placement, source.circuit.ports, rules), source.circuit.ports, rules)
    assert sorted(router.screen()) == ["Y", "p0"]


@pytest.mark.parametrize("name", ["ogtop__inv_1", "ogtop__nand2_1"])
def test_the_screen_passes_a_placement_that_routes(rules, name):
    source = load(name, ROOT / "cells" / f"{name}.spice", rules)
    placement = Model(source.fingers, source.circuit.ports, rules).solve()
    router = Router(planning.build(name, placement, source.circuit.ports, rules), source.circuit.ports, rules)
    assert router.screen() is None and router.solve()


# ------------------------------------------------------------------
# Improvement and seeds
# ------------------------------------------------------------------
def test_an_improvement_at_its_limit_is_found_not_least(rules, monkeypatch):
    monkeypatch.setitem(solver.LIMITS, "improve", 1e-9)
    cell = generate("ogtop__nand2_1", NAND2, rules)
    assert cell.stats["route"] == "found"


def test_a_folded_cell_starts_from_its_seed(rules):
    cell = generate("ogtop__inv_4", CELLS / "ogtop__inv_4.spice", rules)
    assert cell.stats["start"] == "seed" and cell.stats["log"][0]["from"] == "seed"


# ------------------------------------------------------------------
# Gate pads above the gate track
# ------------------------------------------------------------------
def pad_rows(rules, name, folder=CELLS):
    """The heights of the gate contacts that a cell's first placement offers the router, and its npc band."""
    source = load(name, folder / f"{name}.spice", rules)
    placement = Model(source.fingers, source.circuit.ports, rules).solve()
    plan = planning.build(name, placement, source.circuit.ports, rules)
    heights = {(variant.cuts[0][1] + variant.cuts[0][3]) // 2 for terminal in plan.terminals
               for variant in terminal.variants if variant.poly}
    npc = [shape.box for shape in plan.shapes if shape.layer == "npc"]
    return heights, npc[0][3]


def test_pads_may_stand_one_row_up_beside_narrow_p_fingers(rules):
    """a22oi_1's p fingers are 1.12 um, so its pads may stand at 1.615 um: the licon's top at 1.70 um is
    0.235 um from the p diffusion at 1.935 um (licon.9 + psdm.5a), and the npc band rises to 1.80 um, 0.135 um
    from the p gate (npc.4 asks 0.09 um)."""
    assert pad_rows(rules, "ogtop__a22oi_1", ROOT / "cells") == ({1295, 1615}, 1800)


@pytest.mark.parametrize("name", ["ogtop__a22oi_out_mixed", "ogtop__a22oi_out_largest"])
def test_no_upper_pad_beside_a_wider_p_finger(rules, name):
    """Design review H7: 1.2 um and 1.44 um p fingers keep every pad on the gate track, and the npc band low."""
    assert pad_rows(rules, name) == ({1295}, 1480)
