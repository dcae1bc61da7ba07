# ------------------------------------------------------------------
# test_objectives.py  Objectives, spread and the resident ngspice
# ------------------------------------------------------------------
import math
import pickle
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ogtop import rules as rule_table
from ogtop.study import StudyError, objectives, resident
from ogtop.study.evaluate import Evaluator

from conftest import edited_criteria as edited

HERE     = Path(__file__).resolve().parent
ROOT     = HERE.parents[1]
CASES    = HERE / "cases"
STANDINS = CASES / "standins.spice"
MODELS   = CASES / "models.lib"
CRITERIA = ROOT / "study" / "criteria.toml"
TOPOLOGY = ROOT / "study" / "topologies" / "a22oi_out.spice"
LIBRARY  = ROOT / "cells" / "ogtop__a22oi_1.spice"

TYPICAL = "tt_025C_1v80"
SLOW    = "ss_100C_1v60"
VDD     = 1.8
RAMP    = 100e-12
LINE    = 40e-12
LOAD    = 10e-15

# W_n1, W_n and W_p, each within its row's floor and largest finger
SIZES  = (0.74, 0.74, 1.12)
OTHERS = [(0.6, 0.7, 1.4), (0.745, 0.5, 0.8), (0.45, 0.65, 1.3)]


def standin(cell, folder, **options):
    return resident.Resident(STANDINS, cell, resident.corner(TYPICAL), folder, models=MODELS, **options)


@pytest.fixture
def standins(tmp_path):
    opened = []

    def start(cell, **options):
        opened.append(standin(cell, tmp_path / f"{cell}-{len(opened)}", **options))
        return opened[-1]

    yield start
    for session in opened:
        session.close()


@pytest.fixture(scope="module")
def a22oi(tmp_path_factory):
    """A factory of the module's one resident a22oi_out at ss, started again only if a test ended it."""
    folder = tmp_path_factory.mktemp("a22oi")
    held = []

    def session():
        if not held or not held[-1].alive:
            held.append(resident.Resident(TOPOLOGY, "a22oi_out", resident.corner(SLOW), folder / str(len(held))))
        return held[-1]

    yield session
    for opened in held:
        opened.close()


# ------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------
# The line delays A1 by 40 ps and the side state sets the threshold th of the stand-in's inverter, so the output
# edge after A1 rises comes 40 ps + (th - 0.5) x 100 ps after the input's 50 % point, and the one after it falls
# 40 ps + (0.5 - th) x 100 ps after.
@pytest.mark.parametrize("cell, thresholds", [
    ("delay_b2", {"00": 0.6, "01": 0.8, "10": 0.3}),
    ("delay_b1", {"00": 0.6, "01": 0.25, "10": 0.85}),
])
def test_delay_is_the_later_of_the_two_output_edges(standins, cell, thresholds):
    session = standins(cell)
    for side, threshold in thresholds.items():
        session.move((), 1)
        session.apply(side)
        edges = session.edges(np.zeros((session.copies, 2)))
        after_rise, after_fall = LINE + (threshold - 0.5) * RAMP, LINE + (0.5 - threshold) * RAMP
        assert edges.rise_delay == pytest.approx(after_rise, abs=1e-12), side
        assert edges.fall_delay == pytest.approx(after_fall, abs=1e-12), side
        assert edges.t_pd == pytest.approx(max(after_rise, after_fall), abs=1e-12), side


@pytest.mark.parametrize("cell, slowest, delays", [
    ("delay_b2", "01", {"00": 50e-12, "01": 70e-12, "10": 60e-12}),
    ("delay_b1", "10", {"00": 50e-12, "01": 65e-12, "10": 75e-12}),
])
def test_the_slowest_side_state_has_the_greatest_delay(standins, cell, slowest, delays):
    chosen, found = standins(cell).slowest(())
    assert chosen == slowest
    assert found == pytest.approx(delays, abs=1e-12)


# ------------------------------------------------------------------
# Energy and static power
# ------------------------------------------------------------------
def test_energy_is_c_v_squared_of_load_and_input_less_leakage(standins):
    """The switched inverter draws C V^2 from VPWR for its 10 fF load over one rise and one fall, and the source
    delivers 5 fF x VDD to A1 while it rises. Its static paths draw 0.66 pJ or more over the 2.1 ns window, over
    ten times the answer, and differ with A1 and with B2, so leakage of the wrong state, the input's falling edge
    or a half C V^2 fail."""
    session = standins("switched")
    expected = (LOAD + 5e-15) * VDD ** 2
    for side in objectives.SIDES:
        samples = session.samples((), side)
        assert samples["energy"] == pytest.approx(np.full(session.copies, expected), rel=1e-4, abs=0), side


def test_static_power_averages_the_sixteen_input_states(standins):
    """Current from VPWR is VDD / 20k always, VDD / 10k with A1 high, VDD / 41k with B2 high and VDD / 82k with A2
    and B1 both high (each switch adds 1 kOhm)."""
    session = standins("switched")
    session.move((), 1)
    currents = session.states()
    for column in range(16):
        a1, a2, b2, b1 = (column >> bit & 1 for bit in range(4))
        drawn = VDD * (1 / 20e3 + a1 / 10e3 + b2 / 41e3 + a2 * b1 / 82e3)
        assert -currents[:, column] == pytest.approx(np.full(session.copies, drawn), rel=1e-6), column
    average = VDD ** 2 * (1 / 20e3 + 1 / 20e3 + 1 / 82e3 + 1 / 328e3)
    assert objectives.static_power(currents, VDD) == pytest.approx(np.full(session.copies, average), rel=1e-6)


# ------------------------------------------------------------------
# Noise margin
# ------------------------------------------------------------------
def curve_points(below, above, vdd=VDD):
    """V_IL, V_IH, V_OH and V_OL of VDD/2 (1 - tanh((x - VDD/2) / w)), whose slope is -VDD / (2 w cosh^2)."""
    reach_low, reach_high = math.acosh(math.sqrt(vdd / (2 * below))), math.acosh(math.sqrt(vdd / (2 * above)))
    v_il, v_ih = vdd / 2 - below * reach_low, vdd / 2 + above * reach_high
    return v_il, v_ih, vdd / 2 * (1 + math.tanh(reach_low)), vdd / 2 * (1 - math.tanh(reach_high))


@pytest.mark.parametrize("cell, widths, smaller", [
    ("curve_high", (0.1, 0.2), "high"),
    ("curve_low", (0.2, 0.1), "low"),
])
def test_noise_margin_is_the_smaller_margin_at_slope_minus_one(standins, cell, widths, smaller):
    v_il, v_ih, v_oh, v_ol = curve_points(*widths)
    high, low = v_oh - v_ih, v_il - v_ol
    assert (high < low) == (smaller == "high")
    session = standins(cell)
    session.move((), 1)
    session.apply("00")
    found = session.transfer()
    for name, value in (("v_il", v_il), ("v_ih", v_ih), ("v_oh", v_oh), ("v_ol", v_ol)):
        assert getattr(found, name) == pytest.approx(np.full(session.copies, value), abs=0.5e-3), name
    assert found.noise_margin == pytest.approx(np.full(session.copies, min(high, low)), abs=0.5e-3)
    assert session.samples((), "00")["noise_margin"] == pytest.approx(found.noise_margin, abs=1e-12)


# ------------------------------------------------------------------
# Judged values
# ------------------------------------------------------------------
def test_judged_value_is_mean_plus_or_minus_three_sample_sigmas():
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    sigma = math.sqrt(6.0)  # sum of squares 42 over n - 1 = 7
    assert objectives.judge(values, 3.0) == pytest.approx((4.5, sigma, 4.5 + 3 * sigma))
    assert objectives.judge(values, 3.0, maximised=True) == pytest.approx((4.5, sigma, 4.5 - 3 * sigma))

    samples = {name: values for name in objectives.NAMES}
    spreads = objectives.spreads(samples, {name: 4.0 for name in objectives.NAMES}, 3.0)
    figures = objectives.Figures((1.0,), TYPICAL, "00", 1, **spreads)
    assert figures.judged() == pytest.approx((4.5 + 3 * sigma,) * 3 + (-(4.5 - 3 * sigma),))
    assert figures.noise_margin.nominal == 4.0


def test_one_sample_has_no_sigma():
    with pytest.raises(StudyError, match="no sample standard deviation"):
        objectives.judge([1.0], 3.0)


# ------------------------------------------------------------------
# Resident a22oi_out
# ------------------------------------------------------------------
def test_a_point_gives_the_same_figures_first_and_after_other_points(a22oi):
    session = a22oi()
    first = session.samples(SIZES, "10")
    for point in OTHERS:
        session.samples(point, "10")
    again = session.samples(SIZES, "10")
    for name in objectives.NAMES:
        assert np.array_equal(first[name], again[name]), name
        assert len(set(first[name].tolist())) == session.copies, name


def test_the_resident_agrees_with_a_fresh_deck(a22oi, tmp_path):
    point = OTHERS[0]
    held = a22oi().samples(point, "10")
    fresh = resident.Resident(TOPOLOGY, "a22oi_out", resident.corner(SLOW), tmp_path, fresh=(point, 1))
    try:
        alone = fresh.samples(point, "10", 1)
        with pytest.raises(StudyError, match="a fresh deck holds one point"):
            fresh.move(SIZES, 1)
    finally:
        fresh.close()
    assert "\n.option seed=1\n" in (tmp_path / "bench.sp").read_text()
    for name in objectives.NAMES:
        assert alone[name] == pytest.approx(held[name], rel=1e-6, abs=0), name


def test_other_seeds_draw_other_batches_and_keep_them(a22oi):
    session = a22oi()
    first, second = session.samples(SIZES, "10", 1), session.samples(SIZES, "10", 2)
    session.samples(OTHERS[1], "10", 2)
    again = session.samples(SIZES, "10", 2)
    assert not np.array_equal(first["t_pd"], second["t_pd"])
    for name in objectives.NAMES:
        assert np.array_equal(second[name], again[name]), name


def test_the_library_cell_as_a_fixed_netlist_matches_the_topology_without_mismatch(tmp_path):
    """ngspice draws mismatch in another order for literal widths than for widths given as expressions, so the two
    netlists share no draws and are compared on the nominal section."""
    found = []
    for netlist, cell, point in ((LIBRARY, "ogtop__a22oi_1", ()), (TOPOLOGY, "a22oi_out", SIZES)):
        session = resident.Resident(netlist, cell, resident.corner(SLOW), tmp_path / cell, mismatch=False)
        try:
            assert session.copies == 1 and session.section == "ss"
            found.append(session.nominal(point, "10"))
        finally:
            session.close()
    for name in objectives.NAMES:
        assert found[0][name] == pytest.approx(found[1][name], rel=1e-9, abs=0), name
        assert found[0][name] > 0, name


def test_a_width_below_the_floor_is_refused_before_ngspice_and_keeps_the_session(a22oi):
    session = a22oi()
    with pytest.raises(StudyError, match=r"a22oi_out at ss_100C_1v60, point W_n1=0.2 W_n=0.74 W_p=1.12: "
                                         r"W_n1 = 0.2 um is below the 0.42 um nfet floor"):
        session.samples((0.2, 0.74, 1.12), "10")
    with pytest.raises(StudyError, match=r"a22oi_out at ss_100C_1v60, point W_n1=nan W_n=0.74 W_p=1.12: "
                                         r"W_n1 = nan is not a finite width"):
        session.slowest((math.nan, 0.74, 1.12))
    assert session.alive


def test_the_floor_itself_reaches_ngspice(a22oi):
    """The reset after alterparam binds the models again, and ngspice refuses a width of no bin there."""
    devices = rule_table.load().devices
    session = a22oi()
    session.move((devices["nfet_min_width_um"], devices["nfet_min_width_um"], devices["pfet_min_width_um"]), 1)
    session.move(SIZES, 1)
    assert session.alive


# ------------------------------------------------------------------
# Objective of the evaluation cache
# ------------------------------------------------------------------
def test_the_objective_runs_in_a_process_pool_with_one_session_a_worker(tmp_path):
    """The parent's own session must stay its own when the pool forks a worker."""
    objective = resident.Objective(STANDINS, "loaded", "00", folder=tmp_path, models=MODELS)
    assert pickle.loads(pickle.dumps(objective)).key(TYPICAL) == objective.key(TYPICAL)
    points = [(2.0,), (5.0,), (8.0,)]
    try:
        first = objective(points[0], TYPICAL, 1)
        with ProcessPoolExecutor(max_workers=1) as pool:
            with Evaluator(objective, 0.5, 4, 10, corner=TYPICAL, seed=1, executor=pool) as evaluator:
                values = evaluator.evaluate(points)
        assert objective(points[0], TYPICAL, 1) == first
    finally:
        objective.close()
    assert values[0] == pytest.approx(first, rel=1e-12, abs=0)
    for (capacitance,), judged in zip(points, values):
        assert judged[1] == pytest.approx((LOAD + capacitance * 1e-15) * VDD ** 2, rel=1e-4, abs=0)
    folders = [folder for folder in tmp_path.iterdir() if folder.is_dir()]
    assert len(folders) == 2
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_the_copy_count_comes_from_the_criteria(tmp_path):
    path = tmp_path / "criteria.toml"
    path.write_text(edited("samples", "3"))
    session = standin("switched", tmp_path / "run", criteria=path)
    try:
        samples = session.samples((), "00")
    finally:
        session.close()
    assert session.copies == 3
    assert all(values.size == 3 for values in samples.values())
    assert (tmp_path / "run" / "bench.sp").read_text().count("\nx2 ") == 1


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------
def test_a_failed_measurement_names_the_point_and_the_cause(standins):
    session = standins("stuck")
    with pytest.raises(StudyError, match=r"stuck at tt_025C_1v80, point R=1, seed 1: copy 0: Y did not switch"):
        session.samples((1.0,), "00")
    assert not session.alive


def test_an_ngspice_error_names_the_cell(tmp_path):
    with pytest.raises(StudyError, match=r"broken at tt_025C_1v80: ngspice: Error: unknown subckt"):
        standin("broken", tmp_path)


def test_a_missing_model_file_fails(tmp_path):
    models = resident.kit_models(kit="nokit")
    assert "nokit" in str(models)
    with pytest.raises(StudyError, match=r"models file .*nokit.* is missing"):
        resident.Resident(TOPOLOGY, "a22oi_out", resident.corner(SLOW), tmp_path, models=models)


def test_a_missing_model_section_fails_and_names_the_point(tmp_path):
    with pytest.raises(StudyError, match=r"models file .*models.lib has no section ss_mm"):
        resident.Resident(STANDINS, "switched", resident.corner(SLOW), tmp_path, models=MODELS)
    objective = resident.Objective(STANDINS, "loaded", "00", folder=tmp_path, models=MODELS)
    with pytest.raises(StudyError, match=r"loaded at ss_100C_1v60, point C_in=5: models file .* no section ss_mm"):
        objective((5.0,), SLOW, 1)


def test_a_models_folder_is_named_as_a_folder(tmp_path):
    with pytest.raises(StudyError, match=rf"models file {tmp_path} is a folder, not a models file"):
        resident.Resident(STANDINS, "switched", resident.corner(TYPICAL), tmp_path / "run", models=tmp_path)
    assert not (tmp_path / "run").exists()


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(StudyError, match="no corner 'ff_000C_1v95'"):
        resident.corner("ff_000C_1v95")
    objective = resident.Objective(STANDINS, "loaded", "00", folder=tmp_path, models=MODELS)
    with pytest.raises(StudyError, match="no corner 'ff_000C_1v95'"):
        objective((5.0,), "ff_000C_1v95", 1)


def test_an_unknown_side_state_or_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="side state '11'"):
        resident.Objective(STANDINS, "loaded", "11")
    with pytest.raises(StudyError, match="no subcircuit nosuch"):
        standin("nosuch", tmp_path)


@pytest.mark.parametrize("text, says", [
    (CRITERIA.read_text().replace("[spread]", "[spread", 1), "criteria.toml"),
    (CRITERIA.read_text().replace("[objectives]", "[objective_list]", 1), r"no \[objectives\] table"),
    (edited("late_input", '"B1"'), "the bench switches A1"),
    (edited("load_fF", '"ten"'), "load_fF = 'ten' must be a number"),
    (edited("samples", "1"), "no sample standard deviation"),
    (edited("ramp_ps", "inf"), r"\[objectives\] ramp_ps = inf is not a finite number"),
])
def test_a_garbled_criteria_file_fails(tmp_path, text, says):
    path = tmp_path / "criteria.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=says):
        objectives.setup(path)
    with pytest.raises(StudyError, match=says):
        standin("switched", tmp_path / "run", criteria=path)
