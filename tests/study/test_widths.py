# ------------------------------------------------------------------
# test_widths.py    Points refused before they reach ngspice
# ------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from ogtop import rules as rule_table
from ogtop.study import StudyError, resident
from ogtop.study.evaluate import Evaluator

HERE     = Path(__file__).resolve().parent
ROOT     = HERE.parents[1]
STANDINS = HERE / "cases" / "standins.spice"
MODELS   = HERE / "cases" / "models.lib"
TOPOLOGY = ROOT / "study" / "topologies" / "a22oi_out.spice"

SLOW  = "ss_100C_1v60"
SIZES = (0.74, 0.74, 1.12)

RULES   = rule_table.load()
N_FLOOR = RULES.devices["nfet_min_width_um"]
P_FLOOR = RULES.devices["pfet_min_width_um"]
N_LARGE = RULES.derived["nfet_max_finger"]
P_LARGE = RULES.derived["pfet_max_finger"]
FINGERS = RULES.devices["max_fingers"]
GRID    = RULES.grid / 1000       # um


@pytest.fixture
def sizing():
    return resident.Sizing.of(TOPOLOGY, "a22oi_out")


def test_each_width_parameter_takes_the_limits_of_its_row(sizing):
    assert list(sizing.defaults) == ["W_n1", "W_n", "W_p"]
    assert sizing.limits == {"W_n1": ((N_FLOOR, N_LARGE, FINGERS, "n"),), "W_n": ((N_FLOOR, N_LARGE, FINGERS, "n"),),
                             "W_p": ((P_FLOOR, P_LARGE, FINGERS, "p"),)}
    assert resident.Sizing.of(STANDINS, "loaded").limits == {}


# ------------------------------------------------------------------
# Each limit and one grid step past it
# ------------------------------------------------------------------
def test_the_floor_and_the_largest_finger_are_accepted(sizing):
    assert sizing.widths((N_FLOOR, N_FLOOR, P_FLOOR)) == {"W_n1": N_FLOOR, "W_n": N_FLOOR, "W_p": P_FLOOR}
    assert sizing.widths((N_LARGE, N_LARGE, P_LARGE)) == {"W_n1": N_LARGE, "W_n": N_LARGE, "W_p": P_LARGE}
    assert sizing.widths((84 * GRID, 149 * GRID, 288 * GRID))  # 0.42, 0.745 and 1.44 as grid sums


def test_widths_that_fold_into_fingers_are_accepted(sizing):
    """Two nfet fingers at the floor make 0.84 um, and eight of the largest 5.96 um for the nfet and 11.52 um for
    the pfet; 1.445 um is two pfet fingers of 0.7225 um, off the grid, so the step past the largest is two grid
    steps, 1.45 um as two of 0.725 um."""
    assert sizing.widths((2 * N_FLOOR, FINGERS * N_LARGE, P_LARGE + 2 * GRID))
    assert sizing.widths((N_FLOOR, N_FLOOR, FINGERS * P_LARGE))


@pytest.mark.parametrize("position, value, says", [
    (0, N_FLOOR - GRID, rf"W_n1 = 0.415 um is below the {N_FLOOR:g} um nfet floor \(nfet_min_width_um of "
                        r"rules/row.toml\)"),
    (1, N_FLOOR - GRID, r"W_n = 0.415 um is below the 0.42 um nfet floor"),
    (2, P_FLOOR - GRID, rf"W_p = 0.415 um is below the {P_FLOOR:g} um pfet floor"),
    (0, N_LARGE + GRID, r"W_n1 = 0.75 um cannot be folded into equal nfet fingers of 0.42 to 0.745 um "
                        r"\(rules/row.toml\)"),
    (1, 2 * N_FLOOR - GRID, r"W_n = 0.835 um cannot be folded into equal nfet fingers"),
    (1, FINGERS * N_LARGE + GRID, r"W_n = 5.965 um is above the 5.96 um of 8 nfet fingers of 0.745 um "
                                  r"\(max_fingers and nfet_max_finger of rules/row.toml\)"),
    (2, FINGERS * P_LARGE + GRID, r"W_p = 11.525 um is above the 11.52 um of 8 pfet fingers of 1.44 um"),
])
def test_one_grid_step_past_a_limit_is_refused(sizing, position, value, says):
    point = list(SIZES)
    point[position] = value
    with pytest.raises(StudyError, match=says):
        sizing.widths(point)


@pytest.mark.parametrize("point, says", [
    ((math.nan, 0.74, 1.12), r"W_n1 = nan is not a finite width"),
    ((0.74, math.inf, 1.12), r"W_n = inf is not a finite width"),
    ((0.74, 0.74, -math.inf), r"W_p = -inf is not a finite width"),
    ((0.74, "0.74", 1.12), r"W_n = '0.74' is not a number"),
    ((0.74, 0.74, None), r"W_p = None is not a number"),
    ((True, 0.74, 1.12), r"W_n1 = True is not a number"),
    ((0.74, 0.74), r"a point of 2 widths for the 3 parameters W_n1, W_n, W_p"),
    ((0.74, 0.74, 1.12, 1.12), r"a point of 4 widths for the 3 parameters"),
    (0.74, r"a point must be a sequence of widths"),
    ("0.74", r"a point must be a sequence of widths"),
])
def test_a_point_that_is_no_count_of_finite_numbers_is_refused(sizing, point, says):
    with pytest.raises(StudyError, match=says):
        sizing.widths(point)


# ------------------------------------------------------------------
# The objective of the evaluation cache
# ------------------------------------------------------------------
@pytest.mark.parametrize("point, label, says", [
    ((N_FLOOR - GRID, 0.74, 1.12), r"W_n1=0.415 W_n=0.74 W_p=1.12", r"W_n1 = 0.415 um is below the 0.42 um nfet floor"),
    ((N_LARGE + GRID, 0.74, 1.12), r"W_n1=0.75 W_n=0.74 W_p=1.12", r"W_n1 = 0.75 um cannot be folded"),
    ((math.nan, 0.74, 1.12), r"W_n1=nan W_n=0.74 W_p=1.12", r"W_n1 = nan is not a finite width"),
    ((0.74, 0.74), r"\(0.74, 0.74\)", r"a point of 2 widths"),
])
def test_the_objective_names_the_cell_and_the_point_and_starts_no_ngspice(tmp_path, point, label, says):
    objective = resident.Objective(TOPOLOGY, "a22oi_out", "10", folder=tmp_path)
    with pytest.raises(StudyError, match=rf"^a22oi_out at {SLOW}, point {label}: {says}"):
        objective(point, SLOW, 1)
    assert not any(key[:2] == (objective.netlist, objective.cell) for key in resident.SESSIONS)
    assert list(tmp_path.iterdir()) == []


def test_the_objective_refuses_a_seed_that_is_no_whole_number(tmp_path):
    objective = resident.Objective(TOPOLOGY, "a22oi_out", "10", folder=tmp_path)
    with pytest.raises(StudyError, match=rf"a22oi_out at {SLOW}, point W_n1=0.74 W_n=0.74 W_p=1.12: seed 1.5 is not "
                                         r"a whole number"):
        objective(SIZES, SLOW, 1.5)
    assert list(tmp_path.iterdir()) == []


def test_the_evaluator_names_a_point_of_no_numbers():
    with Evaluator(lambda point, corner, seed: (0.0,), GRID, 1, 10) as evaluator:
        with pytest.raises(StudyError, match=r"point \(0.74, 'wide'\) must have numbers for coordinates"):
            evaluator.evaluate([(0.74, "wide")])
        with pytest.raises(StudyError, match=r"point None is not a sequence of coordinates"):
            evaluator.evaluate([None])


def test_a_fresh_deck_of_a_point_below_the_floor_starts_no_ngspice(tmp_path):
    with pytest.raises(StudyError, match=rf"a22oi_out at {SLOW}, point W_n1=0.415 W_n=0.74 W_p=1.12: W_n1 = 0.415 um"):
        resident.Resident(TOPOLOGY, "a22oi_out", resident.corner(SLOW), tmp_path / "run",
                          fresh=((N_FLOOR - GRID, 0.74, 1.12), 1))
    assert not (tmp_path / "run").exists()
