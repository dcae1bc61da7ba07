# ------------------------------------------------------------------
# test_rules.py     Rule table loader
# ------------------------------------------------------------------
import re

import pytest

from ogtop import rules as rule_table
from ogtop.rules import RuleError, evaluate

TEXT = rule_table.TABLE.read_text()


def variant(tmp_path, old, new):
    assert old in TEXT
    path = tmp_path / "row.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


def test_table_loads_with_its_derived_values(rules):
    assert rules.height == 3330 and rules.site == 480
    assert rules.met1_y_tracks()[0] == 185 and len(rules.met1_y_tracks()) == 9


def test_contacted_pitch_from_its_rules(rules):
    # poly 0.15, two licon-to-gate spaces of 0.055 and a licon of 0.17
    assert rules.nm("contacted_pitch") == 150 + 2 * 55 + 170


def test_row_halves_by_hand(rules):
    # gate contacts on li1 track 3 at 0.185 + 3 x 0.37 = 1.295 um
    assert rules.nm("gate_y") == 1295
    assert rules.nm("nfet_max_finger") == 1295 - 85 - 190 - 275
    # the p finger stops where its psdm (0.125 um round it) clears the gate contact by 0.11 um, which is
    # 0.045 um more than licon.14 alone; pdiff_bottom keeps licon.14 for the well
    assert rules.nm("pfet_max_finger") == 3330 - 275 - (1295 + 85 + 110 + 125)
    assert rules.nm("pdiff_bottom") == 1295 + 85 + 190


def test_missing_key_fails(tmp_path):
    path = variant(tmp_path, "height_um        = 3.33\n", "")
    with pytest.raises(RuleError, match=r"\[row\] has no height_um"):
        rule_table.load(path)


def test_missing_kit_rule_fails(tmp_path):
    path = variant(tmp_path, '"licon.11"   = 0.055', "")
    with pytest.raises(RuleError, match="licon.11"):
        rule_table.load(path)


def test_garbled_value_fails(tmp_path):
    path = variant(tmp_path, "site_width_um    = 0.48", 'site_width_um    = "0.48"')
    with pytest.raises(RuleError, match=r"site_width_um = '0\.48' is not a number"):
        rule_table.load(path)


def test_negative_length_fails(tmp_path):
    path = variant(tmp_path, '"poly.2"     = 0.21', '"poly.2"     = -0.21')
    with pytest.raises(RuleError, match=r"\[kit\] poly\.2 = -0\.21 is not a positive length"):
        rule_table.load(path)


def test_garbled_toml_fails(tmp_path):
    path = variant(tmp_path, "[row]", "[row")
    with pytest.raises(RuleError, match=r"row\.toml: Expected '\]' at the end of a table declaration \(at line 7"):
        rule_table.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="no such rule table"):
        rule_table.load(tmp_path / "none.toml")


def test_derived_value_one_grid_step_off_fails(tmp_path):
    path = variant(tmp_path, "[derived.contacted_pitch]\nvalue = 0.43", "[derived.contacted_pitch]\nvalue = 0.435")
    with pytest.raises(RuleError, match="contacted_pitch.*differs"):
        rule_table.load(path)


def test_value_off_the_grid_fails(tmp_path):
    path = variant(tmp_path, "tap_spacing_um   = 14.0", "tap_spacing_um   = 14.002")
    with pytest.raises(RuleError, match="off the"):
        rule_table.load(path)


def test_unknown_name_in_formula_fails(tmp_path):
    path = variant(tmp_path, 'from  = "poly.1a + poly.2"', 'from  = "poly.1a + nokit.2"')
    with pytest.raises(RuleError, match="unknown name nokit.2"):
        rule_table.load(path)


def test_formula_that_is_not_arithmetic_fails():
    with pytest.raises(RuleError, match="unknown name"):
        evaluate("__import__('os')", {})
    with pytest.raises(RuleError, match="not plain arithmetic"):
        evaluate("poly.2 ** 2", {"poly.2": 0.21})


@pytest.mark.parametrize("first, second", [(0.25, 0.265), (0.265, 0.25)])
def test_max_picks_the_greater_in_either_order(first, second):
    assert evaluate("max(a, b)", {"a": first, "b": second}) == 0.265
    assert evaluate("min(a, b)", {"a": first, "b": second}) == 0.25


# entry as written, the edit, what the loader must say
REFUSED = [
    ("grid_um          = 0.005", "grid_um          = 0", r"\[row\] grid_um = 0\.0 is not a positive length"),
    ('value = 0.085\nfrom  = "ct.1 / 2"', 'value = 0.085\nfrom  = "ct.1 / (li.1 - li.3)"',
     r"\[derived\.rail_li_half\] 'ct\.1 / \(li\.1 - li\.3\)' divides by zero"),
    ("met1_x_pitch_um  = 0.37", "met1_x_pitch_um  = 0", r"met1_x_pitch_um = 0\.0 is not a positive length"),
    ("met1_y_pitch_um  = 0.37", "met1_y_pitch_um  = 0.0", r"met1_y_pitch_um = 0\.0 is not a positive length"),
    ("site_width_um    = 0.48", "site_width_um    = 0", r"site_width_um = 0\.0 is not a positive length"),
    ("met1_count       = 9", "met1_count       = -1", r"met1_count = -1 is not a count of tracks"),
    ("met1_count       = 9", "met1_count       = 10", r"met1 track 9 at 3\.515 um lies outside the 3\.33 um row"),
    ("route_tracks     = [1, 2, 3, 4, 5, 6, 7]", "route_tracks     = [1, 2, 3.5, 4, 5, 6, 7]",
     r"li1 track 3\.5 is not a whole number"),
    ("route_tracks     = [1, 2, 3, 4, 5, 6, 7]", "route_tracks     = [1, 2, 3, 4, 5, 6, 9]",
     r"li1 track 9 at 3\.515 um lies outside the 3\.33 um row"),
    ("route_tracks     = [1, 2, 3, 4, 5, 6, 7]", "route_tracks     = [1, 2, 3, 3, 5, 6, 7]",
     r"must rise and name each track once"),
    ("gate_track       = 3", "gate_track       = true", r"gate_track = True is not a whole number"),
    ("met1_y_offset_um = 0.185", "met1_y_offset_um = -0.005", r"met1_y_offset_um = -0\.005 is not a length of zero or more"),
    ("nfet_drawable_um = 0.36", "nfet_drawable_um = 0.425", r"nfet_min_width >= nfet_drawable fails \(0\.42 against 0\.425\)"),
    ("tap_reach_um     = 15.0", "tap_reach_um     = 13.995", r"tap_reach >= tap_spacing fails \(13\.995 against 14\)"),
    ("max_fingers      = 8        # greatest finger count of one device\n", "", r"\[devices\] has no max_fingers"),
    ("max_fingers      = 8", "max_fingers      = 0", r"\[devices\] max_fingers = 0 is not a count of one or more"),
    ("max_fingers      = 8", "max_fingers      = -2", r"\[devices\] max_fingers = -2 is not a count of one or more"),
    ("max_fingers      = 8", "max_fingers      = 8.0", r"\[devices\] max_fingers = 8\.0 is not a whole number"),
    ("max_fingers      = 8", 'max_fingers      = "8"', r"\[devices\] max_fingers = '8' is not a whole number"),
    ('rail_layer       = "met1"', 'rail_layer       = "met2"', r"rail_layer = 'met2' cannot be drawn \(met1: "),
    ('pin_layer        = "li1"', 'pin_layer        = "met1"', r"pin_layer = 'met1' cannot be drawn \(li1: "),
    # each kit rule that only a check reads, set just past what the row gives
    ('"m1.1"       = 0.14', '"m1.1"       = 0.485', r"rail_width >= m1\.1 fails .* breaks m1\.1"),
    ('"m1.4"       = 0.03', '"m1.4"       = 0.16', r"breaks m1\.4"),
    ('"m1.5"       = 0.06', '"m1.5"       = 0.16', r"breaks m1\.5"),
    ('"ct.2"       = 0.19', '"ct.2"       = 0.315', r"site_width - ct\.1 >= ct\.2 fails \(0\.31 against 0\.315\)"),
    ('"nwell.1"    = 0.84', '"nwell.1"    = 1.96', r"height - nwell_bottom >= nwell\.1 fails \(1\.955 against 1\.96\)"),
    ('"npc.1"      = 0.27', '"npc.1"      = 0.375', r"npc_top - npc_bottom >= npc\.1 fails \(0\.37 against 0\.375\)"),
    ('"difftap.10" = 0.18', '"difftap.10" = 0.32', r"breaks difftap\.10"),
    ('"difftap.11" = 0.13', '"difftap.11" = 0.51', r"nwell_bottom - ptap_top >= difftap\.11 fails \(0\.505 against 0\.51\)"),
    ('"nsd.10b"    = 0.07011', '"nsd.10b"    = 0.0944', r"breaks nsd\.10b"),
    ("[checks.tap_area]", "[checks.tap_place]", r"unknown checks entries tap_place"),
    ('[derived.poly_pitch]\nvalue = 0.36\nfrom  = "poly.1a + poly.2"', '[derived.poly_pitch]\nvalue = 0.36',
     r"\[derived\.poly_pitch\] needs exactly value and from"),
    ('rule  = "npc.1"\n', '', r"\[checks\.npc_width\] needs exactly rule and holds"),
    ('rule  = "npc.1"', 'rule  = 1', r"\[checks\.npc_width\] rule and holds must be text"),
]


@pytest.mark.parametrize("old, new, words", REFUSED, ids=[" ".join((new or f"no {old}").split()) for old, new, _ in REFUSED])
def test_bad_entry_is_refused(tmp_path, old, new, words):
    with pytest.raises(RuleError, match=words):
        rule_table.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ('"m1.1"       = 0.14', '"m1.1"       = 0.48'),
    ('"ct.2"       = 0.19', '"ct.2"       = 0.31'),
    ('"nwell.1"    = 0.84', '"nwell.1"    = 1.955'),
    ('"nsd.10b"    = 0.07011', '"nsd.10b"    = 0.09435'),
    ("tap_reach_um     = 15.0", "tap_reach_um     = 14.0"),
    ("nfet_drawable_um = 0.36", "nfet_drawable_um = 0.42"),
    ("met1_x_offset_um = 0.185", "met1_x_offset_um = 0"),
    ("max_fingers      = 8", "max_fingers      = 1"),
])
def test_a_check_at_its_limit_holds(tmp_path, old, new):
    assert rule_table.load(variant(tmp_path, old, new))


def test_every_entry_is_read():
    """Each entry is used by a derived formula, a check, or the code that draws with it."""
    table = rule_table.tomllib.loads(TEXT)
    formulas = " ".join([entry["from"] for entry in table["derived"].values()]
                        + [entry["holds"] for entry in table["checks"].values()])
    used = set(re.findall(r"[A-Za-z][\w.]*\w", formulas))
    source = "\n".join(path.read_text() for path in (rule_table.ROOT / "ogtop").rglob("*.py"))
    source = source.replace("{row}fet", "nfet") + source.replace("{row}fet", "pfet")
    quoted = set(re.findall(r"[\"']([\w.]+)[\"']", source))
    unread = [key for section in ("row", "tracks", "devices", "kit") for key in table[section]
              if key not in quoted and key.removesuffix("_um") not in used]
    assert not unread


def test_no_template_number_is_typed_in_the_generator():
    """Lengths of the row template live in the rule table only.

    The characterisation and the study are no part of the generator, and their percentages (50 % and 80 %
    thresholds, 100 %) would read as lengths.
    """
    package = rule_table.ROOT / "ogtop"
    source = "\n".join(path.read_text() for path in package.rglob("*.py")
                       if not path.is_relative_to(package / "charlib") and not path.is_relative_to(package / "study"))
    numbers = {round(value * 1000) for value in (rule_table.load().derived | rule_table.load().kit).values()}
    typed = {int(word) for word in re.findall(r"(?<![\w.])\d{2,5}(?![\w.])", source)}
    assert not (typed & numbers - {1000}), typed & numbers
