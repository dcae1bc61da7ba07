# ------------------------------------------------------------------
# test_gaio.py      Box-subdivision sampler with continuation
# ------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ogtop.study import StudyError
from ogtop.study.evaluate import Evaluator, Inline
from ogtop.study.gaio import BudgetError, _neighbours, _Run, depths, finest, forecast, search

# Worked example 1 of the thesis, section 1.1.3, whose Pareto set is [4, 5]
LOWER, UPPER = [0.0], [6.0]
PARETO = (4.0, 5.0)


def example(point, corner, seed):
    x = point[0]
    return (2 * x ** 2 - 16 * x + 34, x ** 4 - 12 * x ** 3 + 46 * x ** 2 - 60 * x + 29)


def traded(point, corner, seed):
    # every point is non-dominated, so no box is ever dropped
    return (point[0], -point[0])


def lower_half(point, corner, seed):
    # Pareto set on the half y <= 0.5, of two dimensions where the forecast counts one
    x, y = point
    return (x, -x + 10 * max(0.0, y - 0.5))


def segment(point, corner, seed):
    # Pareto set on the segment y = 0.45, 0.2 <= x <= 0.8
    x, y = point
    return ((x - 0.2) ** 2 + (y - 0.45) ** 2, (x - 0.8) ** 2 + (y - 0.45) ** 2)


def evaluator(function=example, budget=10_000, **options):
    return Evaluator(function, 0.001, 2, budget, executor=options.pop("executor", Inline()), **options)


def covers(result, low, high):
    intervals = sorted(zip(result.lower[:, 0], result.upper[:, 0]))
    reach = intervals[0][0]
    if reach > low:
        return False
    for start, end in intervals:
        if start > reach + 1e-12:
            return False
        reach = max(reach, end)
    return reach >= high


# ------------------------------------------------------------------
# Depth
# ------------------------------------------------------------------
@pytest.mark.parametrize("ratio, depth", [(7.9, 3), (8.0, 3), (8.1, 4), (1.0, 0), (0.5, 0), (1.01, 1)])
def test_depth_around_a_power_of_two(ratio, depth):
    assert depths([6.0], [6.0 / ratio]) == (depth,)


def test_depth_at_a_power_of_two_is_exact_in_floats():
    assert depths([6.0], [0.75]) == (3,)
    assert depths([6.0], [math.nextafter(0.75, 0.0)]) == (4,)
    assert depths([6.0], [math.nextafter(0.75, 1.0)]) == (3,)


def test_depth_is_found_per_dimension():
    assert depths([1.0, 2.0, 0.3], [0.125, 0.1, 0.3]) == (3, 5, 0)


# ------------------------------------------------------------------
# Forecast
# ------------------------------------------------------------------
def test_forecast_of_the_worked_example_is_equation_6_2():
    # n = k - 1 = 1, so the sum of equation 6.1 is 2^(l + 1) - 1, and every box of the last level is kept
    expected = forecast([6.0], [6.0 / 64], 2)
    assert expected.depths == (6,) and expected.levels == 6
    assert expected.sampling == 2 ** 7 - 1 and expected.continuation == 0
    assert expected.total == 127


def test_forecast_of_three_widths_at_an_eighth():
    assert forecast([1.0] * 3, [0.125] * 3, 4).total == 1023


def test_forecast_of_six_widths_at_an_eighth():
    # 19 levels of 2^(i / 2) boxes, worked out on paper as (2^9.5 - 1) / (2^0.5 - 1) = 1745.66
    # continuation around 512 boxes of a three-dimensional set: 2 * 3 * 512 + 2 * 3 * 512^(2/3) = 3456
    expected = forecast([1.0] * 6, [0.125] * 6, 4)
    assert expected.sampling == pytest.approx((2 ** 9.5 - 1) / (2 ** 0.5 - 1))
    assert expected.continuation == pytest.approx(3456)
    assert expected.total == 5202


def test_forecast_charges_each_level_its_own_samples():
    # boxes 1, 2, 4 at levels 0, 1, 2, with 4, 2 and then 1 sample point a box
    assert forecast([6.0], [1.5], 2, samples=[4, 2, 1]).sampling == 4 + 4 + 4
    assert forecast([6.0], [1.5], 2, samples=3).total == 3 * 7


def test_forecast_of_a_single_objective():
    """One objective has a point for its Pareto set (d = 0), so one box a level over the levels 0 to 2 and the two
    face neighbours of the last box, 3 + 2."""
    expected = forecast([1.0], [0.25], 1)
    assert (expected.sampling, expected.continuation, expected.total) == (3, 2, 5)


def test_finest_eps_in_every_dimension():
    # 127 evaluations at depth 6 and 63 at depth 5
    assert finest([6.0], [6.0 / 64], 2, 1, 126) == ((6.0 / 32,), None, True)
    assert finest([6.0], [6.0 / 64], 2, 1, 127) == ((6.0 / 64,), None, True)
    assert finest([6.0], [6.0 / 64], 2, 1, 0) is None


def test_finest_eps_is_the_requested_eps_when_it_fits():
    eps, scale, uniform = finest([1.0, 1.0], [0.125, 0.25], 3, 1, 10**6)
    assert not uniform and scale == 1.0 and eps == pytest.approx((0.125, 0.25), rel=1e-9)
    assert finest([1.0, 2.0], [0.25, 0.25], 3, 1, 10**6) == ((0.25, 0.25), None, True)


def test_finest_eps_scaled():
    eps, scale, uniform = finest([1.0, 1.0], [0.125, 0.25], 3, 1, 40)
    assert not uniform and scale == pytest.approx(2.0)
    assert depths([1.0, 1.0], eps) == (2, 1)
    assert forecast([1.0, 1.0], eps, 3).total <= 40 < forecast([1.0, 1.0], [0.125, 0.25], 3).total


# ------------------------------------------------------------------
# Refusal
# ------------------------------------------------------------------
def test_an_over_budget_run_is_refused_with_its_forecast_and_the_eps_that_fits():
    cache = evaluator(budget=126)
    with pytest.raises(BudgetError, match=r"forecast of 127 evaluations .* exceeds the budget of 126\. The finest "
                                          r"resolution that fits is eps = 0\.1875 in every dimension, forecast 63"):
        search(cache, LOWER, UPPER, 6.0 / 64)
    assert cache.count == 0


def test_a_run_just_within_budget_is_accepted():
    cache = evaluator(budget=127)
    result = search(cache, LOWER, UPPER, 6.0 / 64)
    assert result.depth_reached == result.depth_required == (6,)
    assert result.complete and result.evaluations == cache.count <= 127


def test_a_search_budget_below_the_cache_budget_is_refused():
    with pytest.raises(BudgetError, match="exceeds the budget of 100") as refusal:
        search(evaluator(), LOWER, UPPER, 6.0 / 64, budget=100)
    assert refusal.value.forecast.total == 127 and refusal.value.eps == (0.1875,)


def test_unequal_eps_are_refused_with_a_scaled_eps():
    cache = Evaluator(traded, 0.001, 2, 20, executor=Inline())
    with pytest.raises(BudgetError, match=r"eps = \(0\.25, 0\.5\), the requested eps scaled by 2, forecast 13"):
        search(cache, [0.0, 0.0], [1.0, 1.0], [0.125, 0.25])


def test_a_budget_below_one_box_leaves_no_eps():
    with pytest.raises(BudgetError, match="no eps fits because the unbisected box alone needs 3 evaluations"):
        search(evaluator(budget=2), LOWER, UPPER, 6.0 / 64, samples=3)


def test_a_run_past_its_forecast_stops_at_the_budget_and_says_so():
    # the forecast counts 2^(i / 2) boxes a level here, but every box of this objective is kept
    cache = Evaluator(traded, 0.001, 2, 45, executor=Inline())
    result = search(cache, [0.0, 0.0], [1.0, 1.0], 0.125)
    assert result.forecast.total == 43
    assert result.depth_required == (3, 3) and result.depth_reached == (2, 2)
    assert not result.complete and result.evaluations == cache.count == 1 + 2 + 4 + 8 + 16


def test_a_run_stopped_short_of_its_depth_has_no_continuation():
    """The forecast of 43 counts 2^(i / 2) boxes a level, but the sampler keeps 1, 2, 4, 6, 10 and 16 boxes over
    the first six levels, 39 evaluations, and cannot test the 32 of the last. The 4 evaluations left are not
    spent on neighbours of boxes short of the full depth."""
    cache = evaluator(lower_half, budget=43)
    result = search(cache, [0.0, 0.0], [1.0, 1.0], 0.125, seed=1)
    assert result.forecast.total == 43 and result.depth_reached == (3, 2)
    assert result.evaluations == cache.count == 39
    assert (result.rings, result.neighbours, result.continuation) == (0, 0, 0)


def test_the_continuation_stops_at_the_budget():
    unlimited = search(evaluator(segment), [0.0, 0.0], [1.0, 1.0], 1 / 16, rings=None)
    assert unlimited.forecast.total == 87 and unlimited.evaluations == 96 and unlimited.complete
    cache = evaluator(segment, budget=87)
    result = search(cache, [0.0, 0.0], [1.0, 1.0], 1 / 16, rings=None)
    assert result.depth_reached == result.depth_required == (4, 4)
    assert result.evaluations == cache.count == 87
    assert result.tested < result.neighbours and not result.complete


# ------------------------------------------------------------------
# Worked example
# ------------------------------------------------------------------
def test_kept_boxes_cover_the_pareto_set_within_one_box():
    result = search(evaluator(), LOWER, UPPER, 6.0 / 64, seed=1)
    width = 6.0 / 64
    assert covers(result, *PARETO)
    assert result.lower.min() >= PARETO[0] - width and result.upper.max() <= PARETO[1] + width
    assert np.all(result.upper - result.lower == width)
    kept = result.points[result.kept, 0]
    assert kept.min() >= PARETO[0] - width and kept.max() <= PARETO[1] + width
    assert len(result.points) == result.evaluations == len(result.values)


def test_sample_points_lie_on_the_grid_inside_their_box():
    result = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=3, seed=2)
    steps = result.points[:, 0] / 0.001
    assert np.allclose(steps, np.rint(steps), atol=1e-6)
    for low, high in zip(result.lower[:, 0], result.upper[:, 0]):
        inside = result.points[result.kept, 0]
        assert np.any((inside >= low) & (inside <= high))


def test_the_continuation_recovers_boxes_lost_by_sampling():
    # with two samples a box and this seed the sampler loses the boxes around x = 5 at depth 5
    alone = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=2, seed=1, continuation=False)
    assert not covers(alone, *PARETO)
    once = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=2, seed=1)
    assert once.rings == 1 and once.recovered == 1
    rings = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=2, seed=1, rings=None)
    assert rings.recovered == 2 and covers(rings, *PARETO)
    assert rings.tested == rings.neighbours and rings.complete


def test_the_result_does_not_depend_on_the_executor():
    first = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=2, seed=5)
    with ThreadPoolExecutor(max_workers=3) as pool:
        second = search(evaluator(executor=pool), LOWER, UPPER, 6.0 / 64, samples=2, seed=5)
    assert np.array_equal(first.lower, second.lower) and np.array_equal(first.values, second.values)
    assert first.kept == second.kept and first.evaluations == second.evaluations


def test_each_level_draws_its_own_sample_count():
    """Every box of this objective is kept, so the levels test 1, 2 and 4 boxes with 3, 2 and 1 samples each, and
    no neighbour is left for the continuation. The point evaluated before the run is not counted in it."""
    cache = Evaluator(traded, 0.001, 2, 100, executor=Inline())
    cache.evaluate([(5.0,)])
    result = search(cache, [0.0], [1.0], 0.25, samples=[3, 2, 1])
    assert [level.tested for level in result.levels] == [1, 2, 4]
    assert [level.evaluations for level in result.levels] == [3, 4, 4]
    assert result.neighbours == result.continuation == 0 and result.evaluations == 11 and cache.count == 12


def test_a_continuation_of_two_samples_a_box_takes_whole_boxes():
    """The run needs 184 evaluations and its continuation tests 30 boxes with 2 samples each before its last ring.
    A budget of 175 leaves room for 28 of them, and the last evaluation stays unused."""
    cache = evaluator(segment, budget=175)
    result = search(cache, [0.0, 0.0], [1.0, 1.0], 1 / 16, samples=2, rings=None)
    assert result.evaluations == cache.count == 174
    assert result.tested == 28 and result.neighbours == 30 and result.continuation == 56


def test_without_continuation_no_neighbour_is_tested():
    result = search(evaluator(), LOWER, UPPER, 6.0 / 64, samples=2, seed=1, continuation=False)
    assert (result.rings, result.neighbours, result.tested, result.recovered, result.continuation) == (0, 0, 0, 0, 0)
    assert sum(level.evaluations for level in result.levels) == result.evaluations


def test_a_box_away_from_the_origin():
    """The worked example moved by 1, so its Pareto set is [5, 6] in the box [1, 7]."""
    def moved(point, corner, seed):
        return example((point[0] - 1.0,), corner, seed)

    result = search(evaluator(moved), [1.0], [7.0], 6.0 / 64, seed=1)
    assert np.all(result.upper - result.lower == 6.0 / 64)
    assert result.lower.min() >= 5.0 - 6.0 / 64 and result.upper.max() <= 6.0 + 6.0 / 64
    assert covers(result, 5.0, 6.0)


def test_a_box_of_one_grid_point_samples_that_point():
    """On a 0.3 grid each quarter of [0, 1] holds one grid point, 0, 0.3, 0.6 or 0.9, and a sample must not be moved
    to a neighbour's point."""
    result = search(Evaluator(traded, 0.3, 2, 100, executor=Inline()), [0.0], [1.0], 0.25, samples=3, seed=4)
    kept = result.points[result.kept, 0]
    assert len(result.lower) == 4 and sorted(kept) == [0.0, 0.3, 0.6, 0.9]
    for low, high in zip(result.lower[:, 0], result.upper[:, 0]):
        assert np.sum((kept >= low) & (kept <= high)) == 1, (low, high)


def test_kept_boxes_are_listed_in_order():
    result = search(evaluator(), LOWER, UPPER, 6.0 / 64, seed=1)
    assert np.all(np.diff(result.lower[:, 0]) > 0)


def test_levels_report_the_boxes_tested_and_kept():
    result = search(evaluator(), LOWER, UPPER, 6.0 / 64, seed=1)
    assert [level.dimension for level in result.levels] == [None, 0, 0, 0, 0, 0, 0]
    assert all(level.kept <= level.tested for level in result.levels)
    assert sum(level.evaluations for level in result.levels) + result.continuation == result.evaluations


def test_bisection_takes_the_dimensions_in_turn():
    cache = Evaluator(traded, 0.001, 2, 1000, executor=Inline())
    result = search(cache, [0.0, 0.0], [1.0, 1.0], [0.25, 0.125], continuation=False)
    assert [level.dimension for level in result.levels[1:]] == [0, 1, 0, 1, 1]


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
@pytest.mark.parametrize("options, told", [
    ({"samples": 0}, "sample points per box"),
    ({"samples": [2, True]}, "sample points per box"),
])
def test_bad_sample_counts_fail(options, told):
    with pytest.raises(StudyError, match=told):
        search(evaluator(), LOWER, UPPER, 6.0 / 64, **options)


def test_a_box_of_no_width_fails():
    with pytest.raises(StudyError, match="must exceed its lower bound"):
        search(evaluator(), [1.0], [1.0], 0.1)


@pytest.mark.parametrize("options, told", [
    ({"samples": []}, "sample points per box"),
    ({"rings": 0}, "continuation rings must be a whole number of at least 1 or None, not 0"),
    ({"rings": True}, "continuation rings"),
    ({"rings": 1.5}, "continuation rings"),
])
def test_bad_sample_lists_and_rings_fail(options, told):
    with pytest.raises(StudyError, match=told):
        search(evaluator(), LOWER, UPPER, 6.0 / 64, **options)


@pytest.mark.parametrize("lower, upper", [([0.0, 1.0], [1.0, 0.5]), ([1.0, 0.0], [0.5, 1.0])])
def test_a_box_of_no_width_in_one_dimension_fails(lower, upper):
    with pytest.raises(StudyError, match="must exceed its lower bound"):
        search(evaluator(), lower, upper, 0.1)


@pytest.mark.parametrize("lower, upper", [
    ([0.0, -math.inf], [1.0, 1.0]),
    ([0.0, 0.0], [1.0, math.inf]),
    ([0.0, math.nan], [1.0, 1.0]),
    ([], []),
])
def test_bounds_that_are_not_finite_fail(lower, upper):
    with pytest.raises(StudyError, match="box bounds must be finite"):
        search(evaluator(), lower, upper, 0.1)


@pytest.mark.parametrize("eps, told", [
    (0.0, r"eps must be finite and positive in every dimension, not \(0\.0, 0\.0\)"),
    ([0.1, -0.1], r"eps must be finite and positive in every dimension"),
    ([0.1, math.inf], r"eps must be finite and positive in every dimension"),
    ([0.1], r"eps has 1 values for 2 dimensions"),
    ([], r"eps must be finite and positive in every dimension, not \(\)"),
])
def test_bad_eps_fail(eps, told):
    with pytest.raises(StudyError, match=told):
        search(evaluator(), [0.0, 0.0], [1.0, 1.0], eps)


def test_a_forecast_of_no_dimensions_fails():
    with pytest.raises(StudyError, match=r"box edge must be finite and positive in every dimension, not \(\)"):
        forecast([], [], 2)


def test_bounds_of_unequal_length_fail():
    with pytest.raises(StudyError, match="box bounds have 2 and 1 coordinates"):
        search(evaluator(), [0.0, 0.0], [1.0], 0.1)


# ------------------------------------------------------------------
# Sample points and neighbours
# ------------------------------------------------------------------
# On the 0.005 grid, 0.035 / 0.005 is 7.000000000000001 and 0.145 / 0.005
# is 28.999999999999996 in floats.
@pytest.mark.parametrize("drawn, low, high, snapped", [
    (0.0355, 0.035, 0.06, 0.035),     # low edge on a grid point
    (0.1445, 0.12, 0.145, 0.145),     # high edge on a grid point
    (0.0312, 0.031, 0.05, 0.035),     # nearest grid point 0.03 lies below the box
    (0.0438, 0.03, 0.044, 0.04),      # nearest grid point 0.045 lies above the box
    (0.0385, 0.034, 0.039, 0.035),    # the box holds 0.035 alone
    (0.0324, 0.031, 0.034, 0.03),     # the box holds no grid point, so the nearest is taken
])
def test_a_sample_snaps_to_a_grid_point_of_its_box(drawn, low, high, snapped):
    run = _Run(Evaluator(traded, 0.005, 2, 10, executor=Inline()), np.array([0.0]), np.array([1.0]), 0, 10)
    assert run._snap(np.array([drawn]), np.array([low]), np.array([high])) == (snapped,)


def test_the_samples_of_each_box_stay_in_it():
    """On a 0.3 grid each quarter of [0, 1] holds one grid point."""
    run = _Run(Evaluator(traded, 0.3, 2, 100, executor=Inline()), np.array([0.0]), np.array([1.0]), 4, 100)
    drawn = run.draw([(0,), (1,), (2,), (3,)], [2], 3)
    assert drawn == {(0,): [(0.0,)] * 3, (1,): [(0.3,)] * 3, (2,): [(0.6,)] * 3, (3,): [(0.9,)] * 3}


@pytest.mark.parametrize("box, expected", [
    ((0, 1), {(1, 1), (0, 0)}),             # on the low edge of dimension 0 and the high edge of dimension 1
    ((1, 0), {(0, 0), (2, 0), (1, 1)}),
    ((3, 1), {(2, 1), (3, 0)}),             # on the high edge of dimension 0
    ((0, 0), {(1, 0), (0, 1)}),
])
def test_face_neighbours_stay_inside_the_box(box, expected):
    neighbours = list(_neighbours(box, (2, 1)))
    assert len(neighbours) == len(expected) and set(neighbours) == expected


# ------------------------------------------------------------------
# Forecast against a run with four objectives
# ------------------------------------------------------------------
def dtlz2(point, corner, seed):
    """DTLZ2 with four objectives: the last variable sets the distance g, the first three the angles."""
    x = np.asarray(point)
    g = float(np.sum((x[3:] - 0.5) ** 2))
    angles = x[:3] * math.pi / 2
    radius = 1 + g
    return (radius * math.cos(angles[0]) * math.cos(angles[1]) * math.cos(angles[2]),
            radius * math.cos(angles[0]) * math.cos(angles[1]) * math.sin(angles[2]),
            radius * math.cos(angles[0]) * math.sin(angles[1]),
            radius * math.sin(angles[0]))


@pytest.mark.xfail(strict=True, reason="listed miss (plan:study:gaio_forecast): with four objectives in four variables at eps = L/8 the sampler "
                                       "made 2051 evaluations against the 1262 that equation 6.1 forecasts for its "
                                       "levels, because it tests both halves of every kept box and four objectives "
                                       "drop few boxes")
def test_the_forecast_bounds_a_four_objective_run():
    lower, upper, eps = [0.0] * 4, [1.0] * 4, 1 / 8
    expected = forecast([1.0] * 4, [eps] * 4, 4).sampling
    result = search(Evaluator(dtlz2, 1e-6, 4, 100_000, executor=Inline()), lower, upper, eps, seed=1,
                    budget=100_000, continuation=False)
    assert result.evaluations <= expected, (result.evaluations, expected)
