# ------------------------------------------------------------------
# test_charlib.py   Characterisation: logic, grid, picks and benches
# ------------------------------------------------------------------
import itertools
import json
import os
from pathlib import Path

import numpy as np
import pytest

from ogtop import netlist
from ogtop.charlib import CharlibError, bench, characterise, logic
from ogtop.charlib.__main__ import corners, main
from ogtop.errors import OgtopError
from ogtop.layout.common import models
from ogtop.netlist import Device

from conftest import CASES, ROOT

PDK = os.environ.get("PDK_ROOT", "")
NETLISTS = CASES / "charlib" / "netlists"


def table_of(inputs, rule):
    return {values: rule(*values) for values in itertools.product((0, 1), repeat=len(inputs))}


# ------------------------------------------------------------------
# Function and side states
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, inputs, function", [
    ("ogtop__inv_1", ["A"], "!A"),
    ("ogtop__nand2_1", ["A", "B"], "!(A&B)"),
    ("ogtop__a22oi_1", ["A1", "A2", "B1", "B2"], "!((A1&A2)|(B1&B2))"),
])
def test_function_from_the_transistors(rules, name, inputs, function):
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice", models(rules))
    assert logic.function(logic.truth_table(circuit.devices, inputs, "Y", name), inputs) == function


def test_buffer_and_exclusive_or_functions():
    assert logic.function(table_of(["A"], lambda a: a), ["A"]) == "A"
    assert logic.function(table_of(["A", "B"], lambda a, b: a ^ b), ["A", "B"]) == "(!A&B)|(A&!B)"


def test_a22oi_has_three_side_states_a_pin():
    inputs = ["A1", "A2", "B1", "B2"]
    table = table_of(inputs, lambda a1, a2, b1, b2: 1 - ((a1 & a2) | (b1 & b2)))
    states, sense = logic.side_states(table, inputs, "A1", "ogtop__a22oi_1")
    assert sense == "negative_unate"
    assert states == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]
    assert logic.when(states[1]) == "A2&!B1&B2"


def test_a_pin_the_output_ignores_is_refused():
    with pytest.raises(CharlibError, match=r"^case\.spice: ogtop__case_1: the output does not depend on B$"):
        logic.side_states(table_of(["A", "B"], lambda a, b: 1 - a), ["A", "B"], "B", "ogtop__case_1", "case.spice")


def test_a_floating_output_is_refused():
    devices = [Device("M0", "n", "Y", "A", "VGND", "VNB", 0.74, 0.15, 1)]
    with pytest.raises(CharlibError, match=r"^case\.spice: ogtop__case_1: Y floats at \{'A': 0\}$"):
        logic.truth_table(devices, ["A"], "Y", "ogtop__case_1", "case.spice")


def test_an_output_on_both_rails_is_refused():
    devices = [Device("M0", "n", "Y", "A", "VGND", "VNB", 0.74, 0.15, 1),
               Device("M1", "p", "Y", "B", "VPWR", "VPB", 1.12, 0.15, 2)]
    with pytest.raises(CharlibError, match=r"^case\.spice: ogtop__case_1: Y reaches both rails at "
                                           r"\{'A': 1, 'B': 0\}$"):
        logic.evaluate(devices, ["A", "B"], (1, 0), "ogtop__case_1", "case.spice")


def test_a_cell_without_a_netlist_is_named_alone():
    with pytest.raises(CharlibError, match=r"^ogtop__case_1: the output does not depend on B$"):
        logic.side_states(table_of(["A", "B"], lambda a, b: a), ["A", "B"], "B", "ogtop__case_1")


# ------------------------------------------------------------------
# Grid, side-state pick and bends
# ------------------------------------------------------------------
def test_grid_is_geometric_with_seven_points():
    slews = characterise.geometric(0.01, 1.5, 7)
    assert len(slews) == 7 and slews[0] == 0.01 and slews[-1] == 1.5
    assert all(later / earlier == pytest.approx(150 ** (1 / 6), rel=1e-3) for earlier, later in zip(slews, slews[1:]))


def test_search_points_are_the_corners_and_the_middle():
    assert characterise.search_points(7, 7) == [(0, 0), (3, 3), (6, 6)]


@pytest.mark.parametrize("delays, slowest", [
    ([[1, 2, 3], [1, 2, 4]], 1),
    ([[1, 2, 4], [1, 2, 3]], 0),
    ([[1, 2, 3], [1, 2, 3]], 0),
    ([[3, 1, 1], [1, 2, 3], [2, 2, 1]], 1),
])
def test_slowest_side_state(delays, slowest):
    assert characterise.slowest(delays, "ogtop__case_1: A to Y rise") == slowest


def test_a_delay_that_is_no_number_is_refused():
    with pytest.raises(CharlibError, match=r"^ogtop__case_1: A to Y rise: side state 1 has a delay that is not a "
                                           r"number$"):
        characterise.slowest([[1, 2, 3], [1, float("nan"), 3]], "ogtop__case_1: A to Y rise")


@pytest.mark.parametrize("error, added", [(0.0203, False), (0.0206, True)])
def test_a_bend_just_past_two_percent_is_added(error, added):
    """Midpoint of 1 and 4 ns is 2 ns; the straight line gives 200 ps there, and the simulation strays above it
    by error. Two percent of the simulated value is passed once error / (1 + error) > 0.02, above 2.041 %."""
    axis, others = [1.0, 4.0], [0.0]
    table = {(0, 0): (100e-12, 100e-12), (1, 0): (400e-12, 400e-12)}
    straight = 100e-12 + 300e-12 * (2.0 - 1.0) / 3.0
    simulated = straight * (1 + error)
    found = characterise.bends(axis, others, lambda i, j: table[i, j], lambda value, j: (simulated, straight))
    assert found == ([2.0] if added else [])


def test_a_small_bend_under_one_picosecond_is_left():
    axis, others = [1.0, 4.0], [0.0]
    table = {(0, 0): (1e-12, 1e-12), (1, 0): (2e-12, 2e-12)}
    found = characterise.bends(axis, others, lambda i, j: table[i, j], lambda value, j: (1.8e-12, 1.33e-12))
    assert found == []


def test_the_worst_bends_are_kept():
    """Four midpoints stray by 5, 9, 7 and 3 ps; the worst three are added, in order of the axis."""
    axis = [1.0, 4.0, 16.0, 64.0, 256.0]
    strays = {2.0: 5e-12, 8.0: 9e-12, 32.0: 7e-12, 128.0: 3e-12}
    found = characterise.bends(axis, [0.0], lambda i, j: (0.0, 0.0), lambda value, j: (strays[value], 0.0))
    assert characterise.BEND_INSERTS == 3
    assert found == [2.0, 8.0, 32.0]


# ------------------------------------------------------------------
# Measurement of one edge, against a hand calculation
# ------------------------------------------------------------------
def ramp(time, start, length, low, high):
    return np.clip(low + (high - low) * (time - start) / length, min(low, high), max(low, high))


@pytest.mark.parametrize("rising_input", [True, False])
def test_edge_measurement_by_hand(rising_input):
    """Input ramps over 100 ps from 10 ps, output over 200 ps from 60 ps in the other sense.

    Input 50 % at 60 ps; output 50 % at 160 ps, so the delay is 100 ps; output 20 % to 80 % takes 120 ps.
    A supply current of 1 uA for the whole 1 ns at 1.8 V gives 1.8 fJ, less 0.5 fJ of static power.
    The input source's current of 2 uA over 0.5 ns is 1 fC of charge.
    """
    vdd, time = 1.8, np.linspace(0, 1e-9, 10001)
    low, high = (0.0, vdd) if rising_input else (vdd, 0.0)
    source = ramp(time, 10e-12, 100e-12, low, high)
    output = ramp(time, 60e-12, 200e-12, high, low)
    supply = np.full_like(time, -1e-6)
    drive = np.where(time < 0.5e-9, -2e-6 if rising_input else 2e-6, 0.0)
    edge, direction = bench.measure((time, source, output, supply, drive), vdd, rising_input, 0.5e-6, "case", "A")
    assert direction == ("fall" if rising_input else "rise")
    assert edge.delay == pytest.approx(100e-12, rel=1e-3, abs=0)
    assert edge.slew == pytest.approx(120e-12, rel=1e-3, abs=0)
    assert edge.energy == pytest.approx(1.8e-15 - 0.5e-15, rel=1e-3, abs=0)
    assert edge.charge == pytest.approx(1e-15, rel=1e-3, abs=0)
    assert edge.input_rising == rising_input


def test_an_output_that_does_not_switch_fails():
    time = np.linspace(0, 1e-9, 101)
    flat = np.full_like(time, 1.8)
    window = (time, ramp(time, 0, 1e-10, 0, 1.8), flat, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(CharlibError, match="did not switch"):
        bench.measure(window, 1.8, True, 0.0, "case", "A")


def test_a_threshold_not_crossed_fails():
    """The output starts at 10 % and falls, so it never crosses 20 % on its way down."""
    time = np.linspace(0, 1e-9, 101)
    output = np.where(time < 5e-10, 1.8, 0.0)
    output[0] = 0.18
    window = (time, ramp(time, 0, 1e-10, 0, 1.8), output, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(CharlibError):
        bench.measure(window, 1.8, True, 0.0, "case", "A")


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_a_missing_extracted_netlist_fails(rules, tmp_path):
    corner = corners()[0]
    with pytest.raises(CharlibError, match="signoff extract writes it"):
        characterise.characterise("ogtop__inv_1", ROOT / "cells" / "ogtop__inv_1.spice", tmp_path / "gone.spice",
                                  ROOT / "lef" / "ogtop__inv_1.lef", corner, tmp_path / "run", PDK, models(rules))


def test_missing_models_fail(rules, tmp_path):
    corner = corners()[0]
    with pytest.raises(CharlibError, match="is missing"):
        bench.Session("ogtop__inv_1", ROOT / "cells" / "ogtop__inv_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                      ["A"], "Y", corner, tmp_path / "run", tmp_path / "nokit")


def test_a_cell_without_transistors_that_is_no_tap_or_fill_fails(rules, tmp_path):
    netlist = NETLISTS / "ogtop__spare_1.spice"
    with pytest.raises(CharlibError, match=f"^{netlist}: ogtop__spare_1 holds no transistor and is named as neither "
                                           f"a tap nor a fill cell$"):
        characterise.characterise("ogtop__spare_1", netlist, tmp_path / "gone.spice", ROOT / "lef" / "ogtop__tap_1.lef",
                                  corners()[0], tmp_path / "run", PDK, models(rules))


def test_a_floating_output_names_the_netlist(rules, tmp_path):
    netlist = NETLISTS / "ogtop__pulldown_1.spice"
    with pytest.raises(CharlibError, match=f"^{netlist}: ogtop__pulldown_1: Y floats at {{'A': 0}}$"):
        characterise.characterise("ogtop__pulldown_1", netlist, tmp_path / "gone.spice",
                                  ROOT / "lef" / "ogtop__inv_1.lef", corners()[0], tmp_path / "run", PDK,
                                  models(rules))


def test_an_unknown_corner_fails(capsys):
    assert main(["cells/ogtop__inv_1.spice", "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_the_corners_are_the_specification_s():
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners()] == [
        ("tt_025C_1v80", "tt", 1.8, 25), ("ss_100C_1v60", "ss", 1.6, 100)]


# ------------------------------------------------------------------
# One simulation against C V^2
# ------------------------------------------------------------------
def test_inv_1_charges_a_large_load_with_c_v_squared(tmp_path):
    """A rising output draws C V^2 from VPWR for the load, here 0.1 pF at 1.8 V, or 0.324 pJ, plus the cell's
    own energy of about 1% of that. A falling output draws almost nothing, so swapped edges or a half C V^2
    fail."""
    corner = corners()[0]
    session = bench.Session("ogtop__inv_1", ROOT / "build" / "extracted" / "ogtop__inv_1.spice",
                            ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], "Y", corner, tmp_path, PDK)
    try:
        edges = session.edges("A", {}, 100e-12, 0.1e-12, (0.0, 0.0))
        with pytest.raises(CharlibError, match="ngspice: Error: no such device"):
            session.command("alter @nosuch[w] = 1")
    finally:
        session.close()
    load_energy = 0.1e-12 * 1.8 ** 2
    assert edges["rise"].energy == pytest.approx(load_energy, rel=0.05, abs=0)
    assert abs(edges["fall"].energy) < 0.05 * load_energy


# ------------------------------------------------------------------
# Command line, with a stand-in for the runs
# ------------------------------------------------------------------
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def stand_in(monkeypatch, failing=None):
    """Runs that record their cell, netlist and corner instead of simulating; the failing one raises."""
    calls = []

    def run(cell, schematic, extracted, lef, corner, folder, pdk_root, models, pins=None):
        calls.append((cell, Path(schematic), corner.name))
        if (cell, corner.name) == failing:
            raise CharlibError(f"{extracted} is missing; signoff extract writes it")
        return {"cell": cell, "corner": corner.name, "netlist": str(schematic)}

    monkeypatch.setattr("ogtop.charlib.__main__.characterise", run)
    return calls


def contents(folder):
    return {path.relative_to(folder): path.read_text() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_the_given_netlist_is_characterised(monkeypatch, tmp_path, capsys):
    calls = stand_in(monkeypatch)
    buffer, inverter = NETLISTS / "ogtop__buf_1.spice", ROOT / "cells" / "ogtop__inv_1.spice"
    assert main([str(inverter), str(buffer), "--out", str(tmp_path), "--jobs", "1"]) == 0
    assert calls == [("ogtop__buf_1", buffer, corner) for corner in CORNERS] + \
        [("ogtop__inv_1", inverter, corner) for corner in CORNERS]
    record = json.loads((tmp_path / "ss_100C_1v60" / "ogtop__buf_1.json").read_text())
    assert record == {"cell": "ogtop__buf_1", "corner": "ss_100C_1v60", "netlist": str(buffer)}
    assert sorted(map(str, contents(tmp_path))) == [f"{corner}/{cell}.json" for corner in sorted(CORNERS)
                                                    for cell in ("ogtop__buf_1", "ogtop__inv_1")]
    assert "ogtop__buf_1 at tt_025C_1v80: " in capsys.readouterr().out


def test_a_failed_run_publishes_no_record(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, failing=("ogtop__nand2_1", "ss_100C_1v60"))
    earlier = tmp_path / "tt_025C_1v80" / "ogtop__inv_1.json"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    before = contents(tmp_path)
    cells = [str(ROOT / "cells" / f"{name}.spice") for name in ("ogtop__inv_1", "ogtop__nand2_1")]
    assert main([*cells, "--out", str(tmp_path)]) == 1
    extracted = ROOT / "build" / "extracted" / "ogtop__nand2_1.spice"
    assert capsys.readouterr().err == (f"error: ogtop__nand2_1 at ss_100C_1v60: {extracted} is missing; "
                                       f"signoff extract writes it\n")
    assert contents(tmp_path) == before
    assert [path.name for path in tmp_path.iterdir()] == ["tt_025C_1v80"]


def test_a_missing_netlist_is_refused_before_any_run(monkeypatch, tmp_path, capsys):
    calls = stand_in(monkeypatch)
    missing = tmp_path / "ogtop__gone_1.spice"
    assert main([str(ROOT / "cells" / "ogtop__inv_1.spice"), str(missing), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"error: {missing}: no such netlist\n"
    assert calls == [] and not (tmp_path / "out").exists()


def test_a_cell_given_twice_is_refused(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch)
    copy = tmp_path / "ogtop__inv_1.spice"
    copy.write_text((ROOT / "cells" / "ogtop__inv_1.spice").read_text())
    assert main([str(ROOT / "cells" / "ogtop__inv_1.spice"), str(copy), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == (f"error: {copy}: ogtop__inv_1 is given by "
                                       f"{ROOT / 'cells' / 'ogtop__inv_1.spice'} already\n")


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_a_job_count_below_one_is_refused(capsys, jobs):
    with pytest.raises(SystemExit) as exit:
        main([str(ROOT / "cells" / "ogtop__inv_1.spice"), "--jobs", jobs])
    assert exit.value.code == 2
    printed = capsys.readouterr()
    assert printed.err.splitlines()[-1] == (f"python -m ogtop.charlib: error: argument --jobs: {jobs} is not a count "
                                            f"of one or more")
    assert "Traceback" not in printed.err and not printed.out


# ------------------------------------------------------------------
# Corners of the limits file
# ------------------------------------------------------------------
def test_the_corners_are_read_from_the_limits_file():
    assert [(corner.name, corner.process) for corner in corners()] == [("tt_025C_1v80", "tt"), ("ss_100C_1v60", "ss")]


@pytest.mark.parametrize("text, says", [
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\ntemp = 25\n', r"corner 1 lacks vdd, or it is not a number"),
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = 7\nvdd = 1.8\ntemp = 25\n', r"corner 1 lacks process, or it is not a name"),
    ('kind = "cells"\n', r"no \[\[corner\]\] table"),
    ('[[corner]\n', r"limits.toml: "),
])
def test_a_garbled_limits_file_names_the_file_and_corner(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(OgtopError, match=says):
        corners(path)


def test_a_missing_limits_file_is_named(tmp_path):
    with pytest.raises(OgtopError, match=r"absent.toml: cannot be read"):
        corners(tmp_path / "absent.toml")
