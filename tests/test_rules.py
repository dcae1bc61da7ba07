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


def test_contacted_pitch_by_hand(rules):
    # poly 0.15, two licon-to-gate spaces of 0.055 and a licon of 0.17
    assert rules.nm("contacted_pitch") == 150 + 2 * 55 + 170


def test_row_halves_by_hand(rules):
    # gate contacts on li1 track 3 at 0.185 + 3 x 0.37 = 1.295 um
    assert rules.nm("gate_y") == 1295
    assert rules.nm("nfet_max_finger") == 1295 - 85 - 190 - 275
    assert rules.nm("pfet_max_finger") == 3330 - 275 - (1295 + 85 + 190)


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
    with pytest.raises(RuleError, match="site_width_um"):
        rule_table.load(path)


def test_negative_length_fails(tmp_path):
    path = variant(tmp_path, '"poly.2"     = 0.21', '"poly.2"     = -0.21')
    with pytest.raises(RuleError, match="poly.2"):
        rule_table.load(path)


def test_garbled_toml_fails(tmp_path):
    path = variant(tmp_path, "[row]", "[row")
    with pytest.raises(RuleError):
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


def test_no_template_number_is_typed_in_the_generator():
    """Lengths of the row template live in the rule table only."""
    source = "\n".join(path.read_text() for path in (rule_table.ROOT / "ogtop").rglob("*.py"))
    numbers = {round(value * 1000) for value in (rule_table.load().derived | rule_table.load().kit).values()}
    typed = {int(word) for word in re.findall(r"(?<![\w.])\d{2,5}(?![\w.])", source)}
    assert not (typed & numbers - {1000}), typed & numbers
