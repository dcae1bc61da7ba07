# ------------------------------------------------------------------
# test_compare.py   Liberty comparison within the speed tolerances
# ------------------------------------------------------------------
from string import Template

import pytest

from ogtop.charlib import compare
from ogtop.charlib.compare import main

# one cell with a delay table, an energy table and a capacitance, in the form liberty.py writes
TEXT = Template("""library ("ogtop_tt") {
    time_unit : "1ns";
    cell ("ogtop__inv_1") {
        area : 4.5;
        pin ("A") {
            capacitance : $capacitance;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_1x2") {
                    index_1("0.01");
                    index_2("0.0005, 0.1");
                    values("$first, $second");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_1x2") {
                    index_1("0.01");
                    index_2("0.0005, 0.1");
                    values("$energy, 0.002");
                }
            }
        }
    }
}
""")
REFERENCE = {"capacitance": 0.002, "first": 0.02, "second": 0.5, "energy": 0.004}


def written(folder, name, **changed):
    path = folder / name
    path.write_text(TEXT.substitute(REFERENCE | changed))
    return path


def judged(tmp_path, **changed):
    differences, faults = compare.compare(written(tmp_path, "reference.lib"), written(tmp_path, "found.lib", **changed))
    assert not faults
    return {difference.where.rsplit(" / ", 1)[-1]: difference.allowed for difference in differences
            if difference.size}


# ------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------
@pytest.mark.parametrize("changed, key, allowed", [
    # 0.5 % of 0.5 ns is 2.5 ps, above the 0.5 ps floor
    ({"second": 0.5 * 1.00499}, "values [1]", True),
    ({"second": 0.5 * 1.00501}, "values [1]", False),
    # 0.5 ps is above 0.5 % of 20 ps
    ({"first": 0.02 + 0.49e-3}, "values [0]", True),
    ({"first": 0.02 + 0.51e-3}, "values [0]", False),
    # 0.05 fJ is above 0.5 % of 4 fJ
    ({"energy": 0.004 + 0.049e-3}, "values [0]", True),
    ({"energy": 0.004 - 0.051e-3}, "values [0]", False),
    # a capacitance has the share alone
    ({"capacitance": 0.002 * 1.00499}, "capacitance", True),
    ({"capacitance": 0.002 * 0.99499}, "capacitance", False),
])
def test_a_value_just_past_each_tolerance_fails(tmp_path, changed, key, allowed):
    assert judged(tmp_path, **changed) == {key: allowed}


def test_the_kind_of_each_value():
    assert compare.kind_of("cell_rise", "values") == "delay"
    assert compare.kind_of("fall_transition", "values") == "delay"
    assert compare.kind_of("rise_power", "values") == "energy"
    assert compare.kind_of("cell_rise", "index_1") == "other"
    assert compare.kind_of("pin", "capacitance") == "other"


# ------------------------------------------------------------------
# Largest difference
# ------------------------------------------------------------------
@pytest.mark.parametrize("first, second, where", [
    (0.02 + 0.3e-3, 0.5 + 0.4e-3, "values [1]"),
    (0.02 + 0.4e-3, 0.5 + 0.3e-3, "values [0]"),
])
def test_the_largest_difference_is_picked_in_either_order(tmp_path, first, second, where):
    differences, _ = compare.compare(written(tmp_path, "reference.lib"),
                                     written(tmp_path, "found.lib", first=first, second=second))
    by_size, by_share = compare.largest(differences, "delay")
    assert by_size.where.endswith(where)
    assert by_size.size == pytest.approx(0.4e-3, rel=1e-9, abs=0)
    # the share is the 20 ps point's wherever it moves by 0.3 ps or 0.4 ps
    assert by_share.where.endswith("values [0]")


def test_a_kind_with_no_value_has_no_largest():
    assert compare.largest([compare.Difference("delay", "x", 1.0, 1.0)], "energy") is None


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------
def test_a_table_of_another_size_is_a_fault(tmp_path):
    found = tmp_path / "found.lib"
    found.write_text(written(tmp_path, "wide.lib").read_text().replace('index_2("0.0005, 0.1");\n                    '
                                                                      'values("0.02, 0.5");',
                                                                      'index_2("0.0005, 0.05, 0.1");\n'
                                                                      '                    values("0.02, 0.3, 0.5");'))
    differences, faults = compare.compare(written(tmp_path, "reference.lib"), found)
    table = "library / cell ogtop__inv_1 / pin Y / timing related_pin A / cell_rise delay_1x2"
    assert faults == [f"{table} / {key}: 2 values in {tmp_path / 'reference.lib'}, 3 in {found}"
                      for key in ("index_2", "values")]


def test_a_group_in_one_file_alone_is_a_fault(tmp_path, capsys):
    found = tmp_path / "found.lib"
    found.write_text(written(tmp_path, "other.lib").read_text().replace('pin ("A")', 'pin ("B")'))
    assert main([str(written(tmp_path, "reference.lib")), str(found)]) == 1
    out = capsys.readouterr().out
    assert "fault: library / cell ogtop__inv_1 / pin A / capacitance: in " in out
    assert "fault: library / cell ogtop__inv_1 / pin B / capacitance: in " in out
    assert out.splitlines()[-1] == f"{found}: differs from {tmp_path / 'reference.lib'}"


def test_a_missing_file_fails(tmp_path, capsys):
    assert main([str(written(tmp_path, "reference.lib")), str(tmp_path / "gone.lib")]) == 1
    assert capsys.readouterr().err == f"error: {tmp_path / 'gone.lib'}: no such Liberty file\n"


def test_a_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(written(tmp_path, "whole.lib").read_text()[:200])
    assert main([str(written(tmp_path, "reference.lib")), str(garbled)]) == 1
    assert "is not closed" in capsys.readouterr().err


def test_a_value_that_is_no_number_is_a_fault(tmp_path):
    found = written(tmp_path, "found.lib", energy="x")
    _, faults = compare.compare(written(tmp_path, "reference.lib"), found)
    assert faults == ["library / cell ogtop__inv_1 / pin Y / internal_power related_pin A / rise_power power_1x2 / "
                      f"values [0]: '0.004' in {tmp_path / 'reference.lib'}, 'x' in {found}"]


def test_a_file_with_no_number_fails(tmp_path, capsys):
    empty = tmp_path / "empty.lib"
    empty.write_text('library ("ogtop_tt") {\n    delay_model : "table_lookup";\n}\n')
    assert main([str(empty), str(empty)]) == 1
    assert capsys.readouterr().err == f"error: {empty} holds no number to compare\n"


def test_files_that_agree_pass(tmp_path, capsys):
    reference = written(tmp_path, "reference.lib")
    assert main([str(reference), str(written(tmp_path, "found.lib", second=0.5 + 1e-3))]) == 0
    out = capsys.readouterr().out
    assert "delay and slew: 2 values, 0 outside tolerance" in out
    assert "  largest difference 1 ps (0.200 %) at " in out
