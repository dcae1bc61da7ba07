# ------------------------------------------------------------------
# test_liberty.py   Liberty writer on runs written for the test
# ------------------------------------------------------------------
import json
import re
import shutil
import subprocess

import pytest

from ogtop.charlib import CharlibError, liberty
from ogtop.charlib.verilog import grid, read_liberty

from conftest import CASES

# The hidden_power entries of these records were written by running characterise.hidden_power on the extracted
# netlists at tt and rounding to four significant figures.
GOOD = CASES / "charlib" / "tt_025C_1v80"
CHAIN = CASES / "charlib" / "chain.v"
NAMES = ["ogtop__a22oi_1", "ogtop__fill_1", "ogtop__inv_1", "ogtop__nand2_1", "ogtop__tap_1"]


def records():
    return {path.stem: json.loads(path.read_text()) for path in sorted(GOOD.glob("*.json"))}


def runs(folder, changed=None):
    """The good runs, in a folder of their own, with records replaced by name."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in (records() | (changed or {})).items():
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1))
    return folder


def written(tmp_path, changed=None, name="ogtop_tt_025C_1v80.lib"):
    path = tmp_path / "lib" / name
    liberty.build(runs(tmp_path / "runs", changed), path)
    return path


def cells(path):
    return {group.args[0]: group for group in read_liberty(path).children("cell")}


def pin(cell, name):
    return next(group for group in cell.children("pin") if group.args == [name])


def table(group, key):
    return grid(group.children(key)[0], "test", key)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    path = tmp_path_factory.mktemp("good") / "ogtop_tt_025C_1v80.lib"
    liberty.build(GOOD, path)
    return path


# ------------------------------------------------------------------
# Good runs
# ------------------------------------------------------------------
def test_cells_are_written_in_name_order(good):
    assert list(cells(good)) == NAMES


def test_header_carries_units_thresholds_and_corner(good):
    library = read_liberty(good)
    assert library.args == ["ogtop_tt_025C_1v80"]
    expected = {"delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW",
                "default_operating_conditions": "tt_025C_1v80"}
    assert {key: library.simple[key] for key in expected} == expected
    for edge in ("rise", "fall"):
        assert float(library.simple[f"input_threshold_pct_{edge}"]) == 50
        assert float(library.simple[f"output_threshold_pct_{edge}"]) == 50
        assert float(library.simple[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(library.simple[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(library.simple["slew_derate_from_library"]) == 1
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert (float(library.simple["nom_voltage"]), float(library.simple["nom_temperature"])) == (1.8, 25)
    conditions = library.children("operating_conditions")
    assert [group.args for group in conditions] == [["tt_025C_1v80"]]
    assert float(conditions[0].simple["voltage"]) == 1.8
    voltages = {name: float(value) for name, value in library.complex["voltage_map"]}
    assert voltages == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}


def test_every_table_size_has_its_template(good):
    library = read_liberty(good)
    delays = {group.args[0] for group in library.children("lu_table_template")}
    powers = {group.args[0] for group in library.children("power_lut_template")}
    assert delays == {"delay_7x7", "delay_8x7"} and powers == {"power_7x7", "power_8x7", "power_inputs_7"}
    for cell in cells(good).values():
        for output in cell.children("pin"):
            if output.simple["direction"] != "output":
                continue
            for timing in output.children("timing") + output.children("internal_power"):
                for group in timing.groups:
                    slews, loads, _ = grid(group, "test", group.kind)
                    kind = "delay" if timing.kind == "timing" else "power"
                    assert group.args == [f"{kind}_{len(slews)}x{len(loads)}"]
    inputs = next(group for group in library.children("power_lut_template") if group.args == ["power_inputs_7"])
    assert inputs.simple == {"variable_1": "input_transition_time"}
    assert inputs.complex == {"index_1": [["1, 2, 3, 4, 5, 6, 7"]]}


def test_table_value_reads_back_as_in_the_run(good):
    arc = records()["ogtop__nand2_1"]["arcs"][1]
    timing = next(group for group in pin(cells(good)["ogtop__nand2_1"], "Y").children("timing")
                  if group.simple["related_pin"] == "B")
    slews, loads, values = table(timing, "cell_rise")
    assert (slews, loads) == (arc["slews_ns"], arc["loads_pf"])
    assert len(slews) == 8 and values[5][4] == arc["cell_rise"][5][4]
    power = next(group for group in pin(cells(good)["ogtop__nand2_1"], "Y").children("internal_power")
                 if group.simple["related_pin"] == "B")
    assert table(power, "fall_power")[2] == arc["fall_power_pj"]


def test_when_arcs_keep_their_condition(good):
    a22oi = pin(cells(good)["ogtop__a22oi_1"], "Y")
    for kind in ("timing", "internal_power"):
        whens = [group.simple.get("when") for group in a22oi.children(kind) if group.simple["related_pin"] == "A1"]
        assert whens == ["A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]
    assert all("when" not in group.simple for group in a22oi.children("timing")
               if group.simple["related_pin"] != "A1")


def test_leakage_is_the_mean_of_the_input_states(good):
    nand2 = cells(good)["ogtop__nand2_1"]
    states = records()["ogtop__nand2_1"]["leakage_nw"]
    groups = nand2.children("leakage_power")
    assert [(group.simple["when"], float(group.simple["value"])) for group in groups] == \
        [(state["when"], state["value"]) for state in states]
    mean = sum(state["value"] for state in states) / len(states)
    assert float(nand2.simple["cell_leakage_power"]) == pytest.approx(mean, abs=1e-10)
    assert "/* mean over the 4 input states below" in good.read_text()


def test_pins_and_pg_pins(good):
    record = records()["ogtop__nand2_1"]
    nand2 = cells(good)["ogtop__nand2_1"]
    assert float(nand2.simple["area"]) == record["area_um2"]
    assert {group.args[0]: (group.simple["pg_type"], group.simple["voltage_name"]) for group in
            nand2.children("pg_pin")} == {name: (kind, name) for name, kind in record["pg_pins"].items()}
    for name in ("A", "B", "Y"):
        group = pin(nand2, name)
        assert group.simple["direction"] == record["pins"][name]["direction"]
        assert (group.simple["related_power_pin"], group.simple["related_ground_pin"]) == ("VPWR", "VGND")
    assert pin(nand2, "Y").simple["function"] == "!(A&B)"
    assert [group.simple["timing_sense"] for group in pin(nand2, "Y").children("timing")] == ["negative_unate"] * 2


def test_capacitance_is_the_greater_of_rise_and_fall(good):
    nand2 = cells(good)["ogtop__nand2_1"]
    for name, (rise, fall) in {"A": (0.0021, 0.00205), "B": (0.00215, 0.0022)}.items():
        group = pin(nand2, name)
        assert (float(group.simple["rise_capacitance"]), float(group.simple["fall_capacitance"])) == (rise, fall)
        assert float(group.simple["capacitance"]) == max(rise, fall)


@pytest.mark.parametrize("rise, fall", [(0.0031, 0.0027), (0.0027, 0.0031)])
def test_capacitance_takes_the_greater_in_either_order(tmp_path, rise, fall):
    inv = records()["ogtop__inv_1"]
    inv["pins"]["A"] |= {"rise_capacitance_pf": rise, "fall_capacitance_pf": fall}
    assert float(pin(cells(written(tmp_path, {"ogtop__inv_1": inv}))["ogtop__inv_1"], "A").simple["capacitance"]) \
        == 0.0031


@pytest.mark.parametrize("largest", [0, 1])
def test_max_capacitance_is_the_largest_load_of_any_arc(tmp_path, largest):
    nand2 = records()["ogtop__nand2_1"]
    for index, arc in enumerate(nand2["arcs"]):
        arc["loads_pf"][-1] = 0.31 if index == largest else 0.17
    output = pin(cells(written(tmp_path, {"ogtop__nand2_1": nand2}))["ogtop__nand2_1"], "Y")
    assert float(output.simple["max_capacitance"]) == 0.31


def test_good_case_max_capacitance(good):
    assert float(pin(cells(good)["ogtop__nand2_1"], "Y").simple["max_capacitance"]) == 0.2
    assert float(pin(cells(good)["ogtop__inv_1"], "Y").simple["max_capacitance"]) == 0.1666


@pytest.mark.parametrize("name", ["ogtop__tap_1", "ogtop__fill_1"])
def test_tap_and_fill_are_kept_out_of_synthesis(good, name):
    cell = cells(good)[name]
    assert cell.simple == {"area": "1.2512000000", "dont_touch": "true", "dont_use": "true"}
    assert [group.kind for group in cell.groups] == ["pg_pin"] * 4


# ------------------------------------------------------------------
# Hidden power
# ------------------------------------------------------------------
def curve(group, key):
    """index_1 and values of a one-dimensional table."""
    table = group.children(key)
    assert len(table) == 1 and table[0].args == ["power_inputs_7"]
    assert set(table[0].complex) == {"index_1", "values"}
    return [[float(value) for value in table[0].complex[name][0][0].split(",")] for name in ("index_1", "values")]


def test_an_input_with_hidden_power_has_one_group_of_both_edges(good):
    entry = records()["ogtop__nand2_1"]["pins"]["A"]["hidden_power"]
    groups = pin(cells(good)["ogtop__nand2_1"], "A").children("internal_power")
    assert len(groups) == 1 and groups[0].simple == {} and groups[0].args == []
    assert [group.kind for group in groups[0].groups] == ["fall_power", "rise_power"]
    assert curve(groups[0], "rise_power") == [entry["slews_ns"], entry["rise_power_pj"]]
    assert curve(groups[0], "fall_power") == [entry["slews_ns"], entry["fall_power_pj"]]
    assert "/* internal energy in pJ of an edge that leaves Y unchanged, taken at !B */" in good.read_text()


def test_a_side_state_of_level_1_is_written(tmp_path):
    """With A2 low, A1 leaves Y high whatever B1 is, so B1 = 1 is a side state of A1 as well as B1 = 0."""
    a22oi = records()["ogtop__a22oi_1"]
    hidden(a22oi, "A1")["side_state"] = {"A2": 0, "B1": 1, "B2": 0}
    path = written(tmp_path, {"ogtop__a22oi_1": a22oi})
    assert "/* internal energy in pJ of an edge that leaves Y unchanged, taken at !A2&B1&!B2 */" in path.read_text()
    assert len(pin(cells(path)["ogtop__a22oi_1"], "A1").children("internal_power")) == 1


def test_an_input_without_hidden_power_has_no_group(good, tmp_path):
    assert pin(cells(good)["ogtop__inv_1"], "A").children("internal_power") == []
    nand2 = records()["ogtop__nand2_1"]
    nand2["pins"]["B"]["hidden_power"] = None
    changed = cells(written(tmp_path, {"ogtop__nand2_1": nand2}))["ogtop__nand2_1"]
    assert pin(changed, "B").children("internal_power") == []
    assert len(pin(changed, "A").children("internal_power")) == 1


def without_hidden_power():
    changed = records()
    for record in changed.values():
        for entry in record.get("pins", {}).values():
            if entry["direction"] == "input":
                entry["hidden_power"] = None
    return changed


def test_no_input_template_without_hidden_power(tmp_path):
    path = written(tmp_path, without_hidden_power())
    assert "power_inputs" not in path.read_text()
    assert {group.args[0] for group in read_liberty(path).children("power_lut_template")} == {"power_7x7",
                                                                                             "power_8x7"}


def test_same_runs_give_the_same_bytes(tmp_path, good):
    liberty.build(GOOD, tmp_path / "again.lib")
    assert (tmp_path / "again.lib").read_bytes() == good.read_bytes()


def test_key_order_of_a_run_does_not_matter(tmp_path):
    nand2 = records()["ogtop__nand2_1"]
    reordered = {key: nand2[key] for key in reversed(list(nand2))}
    reordered["pins"] = dict(reversed(list(nand2["pins"].items())))
    reordered["pg_pins"] = dict(reversed(list(nand2["pg_pins"].items())))
    reordered["arcs"] = list(reversed(nand2["arcs"]))
    first = written(tmp_path, name="first.lib")
    second = written(tmp_path, {"ogtop__nand2_1": reordered}, name="second.lib")
    assert first.read_bytes() == second.read_bytes()


def test_banner_names_the_command_and_the_runs(good):
    assert good.read_text().splitlines()[:4] == [
        "/* " + "-" * 66,
        " * ogtop_tt_025C_1v80.lib  generated by python -m ogtop.charlib.liberty",
        " *                         from tests/cases/charlib/tt_025C_1v80; do not edit",
        " * " + "-" * 66 + " */"]


# ------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------
# Ten decimals put the step at 1e-10, so -0.4e-10 rounds to zero and -0.6e-10 does not.
@pytest.mark.parametrize("value, text", [
    (-0.0, "0.0000000000"), (-0.4e-10, "0.0000000000"), (0.4e-10, "0.0000000000"), (-0.6e-10, "-0.0000000001"),
    (0.6e-10, "0.0000000001"), (-12.5, "-12.5000000000"), (-0.003038, "-0.0030380000")])
def test_a_value_that_rounds_to_zero_carries_no_sign(value, text):
    assert liberty.number(value) == text


def test_a_hidden_power_that_rounds_to_negative_zero_is_written_as_zero(tmp_path):
    a22oi = records()["ogtop__a22oi_1"]
    hidden(a22oi, "A1")["rise_power_pj"][:2] = [-0.4e-10, -0.6e-10]
    group = pin(cells(written(tmp_path, {"ogtop__a22oi_1": a22oi}))["ogtop__a22oi_1"], "A1").children(
        "internal_power")[0]
    values = group.children("rise_power")[0].complex["values"][0][0].split(", ")
    assert values[:3] == ["0.0000000000", "-0.0000000001", "-0.0030370000"]


# ------------------------------------------------------------------
# Garbled runs
# ------------------------------------------------------------------
def arc(record, index=0):
    return record["arcs"][index]


def drop_last(rows):
    return [row[:-1] for row in rows]


def fewer_loads(record):
    for each in record["arcs"]:
        each["loads_pf"] = each["loads_pf"][:6]
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power_pj", "fall_power_pj"):
            each[key] = drop_last(each[key])


def hidden(record, name="A"):
    return record["pins"][name]["hidden_power"]


def swap_slews(record):
    slews = arc(record)["slews_ns"]
    slews[2], slews[3] = slews[3], slews[2]


ARC = r"arcs\[0\] \(A to Y\) "

# change to the nand2_1 run, the message after the file's name
GARBLED = {
    "ragged rows": (lambda run: arc(run)["cell_rise"][2].pop(), ARC + r"cell_rise has ragged rows of 6, 7 values"),
    "row count": (lambda run: arc(run)["cell_fall"].pop(), ARC + r"cell_fall has 6 rows for 7 slews"),
    "column count": (lambda run: arc(run).update(rise_transition=drop_last(arc(run)["rise_transition"])),
                     ARC + r"rise_transition has 6 columns for 7 loads"),
    "not a number": (lambda run: arc(run)["cell_rise"][1].__setitem__(3, "0.04"),
                     ARC + r"cell_rise\[1\]\[3\] is not a number: '0\.04'"),
    "NaN": (lambda run: arc(run)["fall_power_pj"][0].__setitem__(0, float("nan")),
            ARC + r"fall_power_pj\[0\]\[0\] is nan, not a finite number"),
    "infinity": (lambda run: arc(run)["loads_pf"].__setitem__(6, float("inf")),
                 ARC + r"loads_pf\[6\] is inf, not a finite number"),
    "negative delay": (lambda run: arc(run)["cell_fall"][0].__setitem__(0, -0.002),
                       ARC + r"cell_fall\[0\]\[0\] is negative: -0\.002"),
    "negative transition": (lambda run: arc(run)["fall_transition"][6].__setitem__(6, -0.1),
                            ARC + r"fall_transition\[6\]\[6\] is negative: -0\.1"),
    "slews not ascending": (swap_slews, ARC + r"slews_ns is not ascending at index 3: 0\.122 then 0\.053"),
    "repeated load": (lambda run: arc(run)["loads_pf"].__setitem__(1, 0.0005),
                      ARC + r"loads_pf is not ascending at index 1: 0\.0005 then 0\.0005"),
    "fewer than 7": (fewer_loads, ARC + r"loads_pf has 6 points, fewer than 7"),
    "missing area": (lambda run: run.pop("area_um2"), r"the record has no 'area_um2'"),
    "missing table": (lambda run: arc(run).pop("rise_power_pj"), ARC + r"has no 'rise_power_pj'"),
    "missing capacitance": (lambda run: run["pins"]["B"].pop("fall_capacitance_pf"),
                            r"pin B has no 'fall_capacitance_pf'"),
    "missing corner vdd": (lambda run: run["corner"].pop("vdd"), r"corner has no 'vdd'"),
    "related pin is the output": (lambda run: arc(run).update(related_pin="Y"),
                                  r"arcs\[0\] related_pin Y is not an input of the cell"),
    "related pin is unknown": (lambda run: arc(run, 1).update(related_pin="C"),
                               r"arcs\[1\] related_pin C is not an input of the cell"),
    "when names an output": (lambda run: arc(run).update(when="B&Y"),
                             ARC + r"when 'B&Y' names Y, which are not inputs of the cell"),
    "leakage state missing": (lambda run: run["leakage_nw"].pop(), r"leakage_nw has 3 states, not the 4 of 2 inputs"),
    "unknown timing sense": (lambda run: arc(run).update(timing_sense="negative"),
                             ARC + r"timing_sense 'negative' is none of positive_unate, negative_unate, non_unate"),
    "arc given twice": (lambda run: run["arcs"].append(arc(run)), r"the arc A to Y is given twice"),
    "missing hidden power": (lambda run: run["pins"]["A"].pop("hidden_power"), r"pin A has no 'hidden_power'"),
    "hidden power not an object": (lambda run: run["pins"]["A"].update(hidden_power=[0.004]),
                                   r"pin A hidden_power is neither an object nor null"),
    "hidden power value missing": (lambda run: hidden(run)["rise_power_pj"].pop(),
                                   r"pin A hidden_power rise_power_pj has 6 values for 7 slews"),
    "hidden power value added": (lambda run: hidden(run)["fall_power_pj"].append(0.0043),
                                 r"pin A hidden_power fall_power_pj has 8 values for 7 slews"),
    "hidden power edge missing": (lambda run: hidden(run).pop("fall_power_pj"),
                                  r"pin A hidden_power has no 'fall_power_pj'"),
    "hidden power not a number": (lambda run: hidden(run)["fall_power_pj"].__setitem__(2, "0.0043"),
                                  r"pin A hidden_power fall_power_pj\[2\] is not a number: '0\.0043'"),
    "hidden power slews short": (lambda run: hidden(run)["slews_ns"].pop(),
                                 r"pin A hidden_power slews_ns has 6 points, fewer than 7"),
    "hidden power side state missing": (lambda run: hidden(run).pop("side_state"),
                                        r"pin A hidden_power has no 'side_state'"),
    "hidden power side state of the pin": (lambda run: hidden(run).update(side_state={"A": 0}),
                                           r"pin A hidden_power side_state is not a level, 0 or 1, of each other "
                                           r"input \(B\)"),
    "hidden power side state not a level": (lambda run: hidden(run).update(side_state={"B": True}),
                                            r"pin A hidden_power side_state is not a level, 0 or 1, of each other "
                                            r"input \(B\)"),
    "hidden power side state of level 2": (lambda run: hidden(run).update(side_state={"B": 2}),
                                           r"pin A hidden_power side_state is not a level, 0 or 1, of each other "
                                           r"input \(B\)"),
}


@pytest.mark.parametrize("change, words", GARBLED.values(), ids=GARBLED)
def test_garbled_run_fails_with_its_cause(tmp_path, change, words):
    nand2 = records()["ogtop__nand2_1"]
    change(nand2)
    folder = runs(tmp_path / "runs", {"ogtop__nand2_1": nand2})
    path = folder / "ogtop__nand2_1.json"
    with pytest.raises(CharlibError, match=re.escape(f"{path}: ") + words + "$"):
        liberty.build(folder, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_two_files_of_one_cell_fail(tmp_path):
    folder = runs(tmp_path / "runs")
    shutil.copy(folder / "ogtop__nand2_1.json", folder / "ogtop__nand2_1_again.json")
    with pytest.raises(CharlibError, match=re.escape(f"{folder / 'ogtop__nand2_1_again.json'}: ogtop__nand2_1 is "
                                                     f"given by {folder / 'ogtop__nand2_1.json'} already")):
        liberty.load(folder)


def test_cells_of_two_corners_fail(tmp_path):
    inv = records()["ogtop__inv_1"]
    inv["corner"] = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
    folder = runs(tmp_path / "runs", {"ogtop__inv_1": inv})
    with pytest.raises(CharlibError, match=re.escape(f"{folder / 'ogtop__inv_1.json'}: corner ") +
                       r"ss_100C_1v60 \(ss, 1\.6 V, 100 C\) differs from tt_025C_1v80 \(tt, 1\.8 V, 25 C\) "
                       r"of .*ogtop__a22oi_1\.json$"):
        liberty.load(folder)


def test_a_file_that_is_not_json_fails(tmp_path):
    folder = runs(tmp_path / "runs")
    path = folder / "ogtop__inv_1.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(CharlibError, match=re.escape(f"{path}: is not JSON (")):
        liberty.load(folder)


def test_an_unreadable_file_fails(tmp_path):
    folder = runs(tmp_path / "runs")
    (folder / "ogtop__or2_1.json").mkdir()
    with pytest.raises(CharlibError, match=re.escape(f"{folder / 'ogtop__or2_1.json'}: cannot be read (")):
        liberty.load(folder)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(CharlibError, match=re.escape(f"{tmp_path / 'none'}: no such folder")):
        liberty.load(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    with pytest.raises(CharlibError, match=re.escape(f"{tmp_path / 'empty'}: holds no CELL.json")):
        liberty.load(tmp_path / "empty")


def test_command_prints_one_error_and_keeps_the_earlier_library(tmp_path, capsys):
    nand2 = records()["ogtop__nand2_1"]
    arc(nand2)["cell_rise"].pop()
    folder = runs(tmp_path / "runs", {"ogtop__nand2_1": nand2})
    out = tmp_path / "lib" / "ogtop_tt_025C_1v80.lib"
    out.parent.mkdir()
    out.write_text("earlier\n")
    assert liberty.main([str(folder), "--out", str(out)]) == 1
    printed = capsys.readouterr()
    path = folder / "ogtop__nand2_1.json"
    assert printed.err == f"error: {path}: arcs[0] (A to Y) cell_rise has 6 rows for 7 slews\n"
    assert out.read_text() == "earlier\n"
    assert [path.name for path in out.parent.iterdir()] == [out.name]


def test_command_writes_the_library(tmp_path, capsys, good):
    out = tmp_path / "new" / "lib" / "ogtop_tt_025C_1v80.lib"
    assert liberty.main([str(GOOD), "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"{out}: 5 cells at tt_025C_1v80\n"
    assert cells(out).keys() == cells(good).keys()


# ------------------------------------------------------------------
# Runs against the cells of the library
# ------------------------------------------------------------------
def test_logic_cells_are_told_from_tap_and_fill_by_name(tmp_path):
    for name in ("ogtop__tap_2", "ogtop__fill_4", "ogtop__xor2_1", "ogtop__tapered_1"):
        (tmp_path / f"{name}.spice").touch()
    assert liberty.library_cells(tmp_path) == (
        ["ogtop__fill_4", "ogtop__tap_2", "ogtop__tapered_1", "ogtop__xor2_1"], ["ogtop__tapered_1", "ogtop__xor2_1"])


def test_a_library_without_netlists_fails(tmp_path):
    with pytest.raises(CharlibError, match=re.escape(f"{tmp_path}: holds no cell netlist")):
        liberty.load(GOOD, tmp_path)


@pytest.mark.parametrize("left_out", [["ogtop__inv_1"], ["ogtop__a22oi_1", "ogtop__inv_1"]])
def test_a_missing_logic_cell_fails_and_keeps_the_earlier_library(tmp_path, capsys, left_out):
    folder = runs(tmp_path / "runs")
    for name in left_out:
        (folder / f"{name}.json").unlink()
    out = tmp_path / "lib" / "ogtop_tt_025C_1v80.lib"
    out.parent.mkdir()
    out.write_text("earlier\n")
    assert liberty.main([str(folder), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"error: {folder}: holds no record of the library's {', '.join(left_out)}\n"
    assert out.read_text() == "earlier\n" and list(out.parent.iterdir()) == [out]


def test_tap_and_fill_may_be_left_out(tmp_path):
    folder = runs(tmp_path / "runs")
    for name in ("ogtop__tap_1", "ogtop__fill_1"):
        (folder / f"{name}.json").unlink()
    found, _ = liberty.load(folder)
    assert [cell["name"] for cell in found] == ["ogtop__a22oi_1", "ogtop__inv_1", "ogtop__nand2_1"]


def test_a_record_of_no_library_cell_fails(tmp_path, capsys):
    or2 = records()["ogtop__nand2_1"] | {"cell": "ogtop__or2_1"}
    folder = runs(tmp_path / "runs", {"ogtop__or2_1": or2})
    out = tmp_path / "ogtop_tt_025C_1v80.lib"
    assert liberty.main([str(folder), "--out", str(out)]) == 1
    assert capsys.readouterr().err == (f"error: {folder / 'ogtop__or2_1.json'}: ogtop__or2_1 is no cell of the "
                                       f"library, which has no cells/ogtop__or2_1.spice\n")
    assert not out.exists()


# ------------------------------------------------------------------
# OpenSTA and Yosys
# ------------------------------------------------------------------
def tool(command):
    """The output of a tool, which must finish cleanly and print no warning."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    run = subprocess.run(command, capture_output=True, text=True, timeout=300)
    printed = run.stdout + run.stderr
    assert run.returncode == 0, printed
    assert not re.search(r"warning|error", printed, re.IGNORECASE), printed
    return printed


def test_opensta_reads_the_library_and_times_a_chain(tmp_path):
    path = tmp_path / "ogtop_tt_025C_1v80.lib"
    liberty.build(GOOD, path)
    script = tmp_path / "check.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"read_verilog {CHAIN}\n"
                      "link_design chain\n"
                      "set_input_transition 0.05 [all_inputs]\n"
                      "set_load 0.005 [all_outputs]\n"
                      "report_checks -unconstrained\n"
                      "puts \"cells: [llength [get_lib_cells ogtop_tt_025C_1v80/*]]\"\n")
    printed = tool(["sta", "-no_init", "-exit", str(script)])
    assert "cells: 5" in printed
    assert re.search(r"\^ third/Y \(ogtop__a22oi_1\)", printed) and "data arrival time" in printed, printed


def internal_power(tmp_path, path):
    script = tmp_path / f"{path.stem}.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"read_verilog {CHAIN}\n"
                      "link_design chain\n"
                      "set_input_transition 0.05 [all_inputs]\n"
                      "set_load 0.005 [all_outputs]\n"
                      "report_power\n")
    printed = tool(["sta", "-no_init", "-exit", str(script)])
    total = re.search(r"^Total\s+(\S+)", printed, re.M)
    assert total, printed
    return float(total[1])


def test_opensta_counts_the_hidden_power(tmp_path):
    plain = internal_power(tmp_path, written(tmp_path, without_hidden_power(), name="plain.lib"))
    hidden = internal_power(tmp_path, written(tmp_path, name="hidden.lib"))
    assert hidden > plain > 0


def test_yosys_reads_the_library(tmp_path):
    path = tmp_path / "ogtop_tt_025C_1v80.lib"
    liberty.build(GOOD, path)
    printed = tool(["yosys", "-p", f"read_liberty -lib {path}"])
    assert "Imported 5 cell types from liberty file." in printed
