# ------------------------------------------------------------------
# test_spea.py      Evolutionary search with SPEA fitness
# ------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np
import pytest

from ogtop.study import StudyError, criteria
from ogtop.study.evaluate import Evaluator, Inline
from ogtop.study.pareto import dominates
from ogtop.study.spea import _crossover, _perturbation, _thin, _tournament, search

# Worked example 1 of the thesis, section 1.1.3, whose Pareto set is [4, 5]
LOWER, UPPER = [0.0], [6.0]
GRID = 0.01
SETTINGS = SimpleNamespace(p_crossover=0.8, p_mutation=0.1, crossover_u=(-0.5, 1.5), grid_um=0.005)


def example(point, corner, seed):
    x = point[0]
    return (2 * x ** 2 - 16 * x + 34, x ** 4 - 12 * x ** 3 + 46 * x ** 2 - 60 * x + 29)


def traded(point, corner, seed):
    # every point is non-dominated
    return (point[0], -point[0])


def evaluator(budget=2000, executor=None):
    return Evaluator(example, GRID, 2, budget, executor=executor or Inline())


def run(cache=None, **options):
    options = {"population": 20, "generations": 20, "archive": 20, "settings": SETTINGS, "grid": GRID,
               "seed": 3} | options
    return search(cache or evaluator(), LOWER, UPPER, **options)


# ------------------------------------------------------------------
# Worked example
# ------------------------------------------------------------------
def test_the_archive_lies_in_the_pareto_set_and_spreads_over_it():
    result = run()
    found = np.sort(result.archive[:, 0])
    assert len(found) == 20
    assert found.min() >= 4.0 - GRID - 1e-9 and found.max() <= 5.0 + GRID + 1e-9
    assert found.min() <= 4.1 and found.max() >= 4.9
    assert np.diff(found).max() <= 0.15


def test_the_archive_is_the_front_of_every_point_evaluated():
    result = run()
    for values in result.archive_values:
        assert not any(dominates(other, values) for other in result.values)
    assert len(result.points) == result.evaluations == len(result.values)


def test_children_lie_on_the_grid_inside_the_box():
    result = run(generations=10)
    steps = result.points[:, 0] / GRID
    assert np.allclose(steps, np.rint(steps), atol=1e-6)
    assert result.points.min() >= 0.0 and result.points.max() <= 6.0


def test_the_grid_defaults_to_the_criteria_grid():
    result = search(Evaluator(example, 0.001, 2, 500, executor=Inline()), LOWER, UPPER, population=10, generations=3,
                    settings=SETTINGS)
    steps = result.points[:, 0] / 0.005
    assert np.allclose(steps, np.rint(steps), atol=1e-6)


def test_a_search_with_every_default_runs_on_the_criteria():
    """Only the population and the generation count have no default: the settings and the grid come from the
    criteria file, and the seed is 0."""
    cache = Evaluator(example, 0.001, 2, 100, executor=Inline())
    result = search(cache, LOWER, UPPER, population=2, generations=1)
    assert result.generations == 1 and len(result.history) == 2 and len(result.archive) <= 2
    steps = result.points[:, 0] / criteria.load().grid_um
    assert np.allclose(steps, np.rint(steps), atol=1e-6)
    again = search(Evaluator(example, 0.001, 2, 100, executor=Inline()), LOWER, UPPER, population=2, generations=1,
                   settings=criteria.load(), seed=0)
    assert np.array_equal(result.points, again.points)


def test_given_settings_replace_the_criteria():
    """Without crossover or mutation every child copies a parent, so nothing past the first population is
    evaluated, and the points lie on the settings' own 0.25 grid."""
    still = SimpleNamespace(p_crossover=0.0, p_mutation=0.0, crossover_u=(-0.5, 1.5), grid_um=0.25)
    result = search(Evaluator(example, 0.001, 2, 500, executor=Inline()), LOWER, UPPER, population=6, generations=5,
                    settings=still)
    assert result.generations == 5 and result.evaluations == len(result.points) <= 6
    assert np.all(result.points[:, 0] % 0.25 == 0)


def test_a_fixed_seed_repeats_and_workers_do_not_matter():
    first = run()
    with ThreadPoolExecutor(max_workers=3) as pool:
        second = run(evaluator(executor=pool))
    assert np.array_equal(first.archive, second.archive) and np.array_equal(first.points, second.points)
    third = run(seed=4)
    assert not np.array_equal(first.points, third.points)


def test_a_given_first_population_is_snapped_and_used():
    result = run(initial=[[4.2049], [4.6], [9.0]], generations=0)
    assert result.points[:, 0].tolist() == [4.2, 4.6, 6.0]
    assert result.archive[:, 0].tolist() == [4.2, 4.6]


def test_a_first_point_below_the_box_snaps_to_its_lower_edge():
    assert run(initial=[[-1.0], [4.6]], generations=0).points[:, 0].tolist() == [0.0, 4.6]


def test_points_stay_in_a_box_off_the_grid():
    """1.2 lies between the grid points 1.0 and 1.5, so a child clipped to the box must snap up to 1.5."""
    result = search(evaluator(), [1.2], [5.8], population=20, generations=20, settings=SETTINGS, grid=0.5, seed=3)
    assert result.points.min() >= 1.5 and result.points.max() <= 5.5


def test_a_box_of_one_grid_point_holds_every_point():
    result = search(evaluator(), [0.9], [1.4], population=2, generations=1, settings=SETTINGS, grid=0.5)
    assert result.points[:, 0].tolist() == [1.0]


def test_the_first_population_spreads_over_a_box_off_the_origin():
    result = search(Evaluator(example, 0.001, 2, 100, executor=Inline()), [1.2], [5.8], population=20,
                    generations=0, settings=SETTINGS, grid=0.001)
    assert result.points.min() > 1.2 and result.points.max() < 5.8


def test_crossover_pairs_neighbouring_children():
    """With u = 1/4 every crossover gives 3/4 of one parent and 1/4 of the other. With this seed both pairs have
    two distinct parents, so four new points."""
    quarter = SimpleNamespace(p_crossover=1.0, p_mutation=0.0, crossover_u=(0.25, 0.25), grid_um=0.001)
    first = [1.0, 2.0, 4.0, 5.5]
    result = search(Evaluator(traded, 0.001, 2, 100, executor=Inline()), LOWER, UPPER, population=4, generations=1,
                    settings=quarter, seed=4, initial=[[value] for value in first])
    mixed = {0.75 * one + 0.25 * other for one in first for other in first if one != other}
    assert result.points[:4, 0].tolist() == first
    assert len(result.points) == 8 and set(result.points[4:, 0].tolist()) <= mixed


def test_an_odd_population_leaves_its_last_child_unpaired():
    quarter = SimpleNamespace(p_crossover=1.0, p_mutation=0.0, crossover_u=(0.25, 0.25), grid_um=0.001)
    result = search(Evaluator(traded, 0.001, 2, 100, executor=Inline()), LOWER, UPPER, population=5, generations=3,
                    settings=quarter, seed=4)
    assert result.generations == 3


def test_mutation_reaches_half_the_box_each_way():
    """With eta = 0 the perturbation is uniform in [-1, 1] and scaled by half the box, so children of 400 in
    [100, 700] spread over the box without being clipped to its edges."""
    shaken = SimpleNamespace(p_crossover=0.0, p_mutation=1.0, crossover_u=(0.25, 0.25), grid_um=1.0)
    result = search(Evaluator(traded, 1.0, 2, 100, executor=Inline()), [100.0], [700.0], population=20,
                    generations=1, settings=shaken, eta=0.0, initial=[[400.0]] * 20)
    children = result.points[1:, 0]
    assert len(children) > 10 and children.min() > 100.0 and children.max() < 700.0
    assert children.min() < 250.0 and children.max() > 550.0


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------
def test_the_generation_count_limits_the_run():
    result = run(generations=5)
    assert result.generations == 5 and len(result.history) == 6


def test_the_budget_limits_the_run_to_the_evaluation():
    cache = evaluator(budget=47)
    result = run(cache)
    assert result.evaluations == cache.count == 47
    assert result.generations < 20 and result.history[-1].evaluations == 47


def test_evaluations_before_the_run_are_not_counted_in_it():
    cache = evaluator(budget=48)
    cache.evaluate([(7.0,)])
    result = run(cache)
    assert result.evaluations == 47 and cache.count == 48
    assert result.history[-1].evaluations == 47


def test_a_short_first_population_ends_the_run():
    """Without crossover or mutation every child would copy a cached parent and cost nothing, so only the short
    first population ends the run."""
    result = run(evaluator(budget=5))
    assert result.generations == 0 and result.evaluations == 5 and len(result.history) == 1
    still = SimpleNamespace(p_crossover=0.0, p_mutation=0.0, crossover_u=(-0.5, 1.5), grid_um=0.005)
    assert run(evaluator(budget=5), settings=still).generations == 0


def test_a_search_budget_below_the_cache_budget():
    cache = evaluator(budget=1000)
    result = run(cache, budget=30)
    assert result.evaluations == cache.count == 30


def test_a_box_without_a_grid_point_fails():
    with pytest.raises(StudyError, match="holds no point of the grid"):
        search(evaluator(), [1.0], [6.0], population=4, generations=1, settings=SETTINGS, grid=7.0)


def test_a_box_with_no_grid_point_in_one_dimension_fails():
    with pytest.raises(StudyError, match="holds no point of the grid"):
        search(evaluator(), [1.0, 1.1], [6.0, 1.4], population=4, generations=1, settings=SETTINGS, grid=0.5)


@pytest.mark.parametrize("grid", [0.0, -0.01, True, "0.01", [0.01, 0.01], [], [math.nan]])
def test_a_bad_grid_fails(grid):
    with pytest.raises(StudyError, match="grid must be one positive step or one for each of 1 dimensions"):
        run(grid=grid)


@pytest.mark.parametrize("grid", [[0.01, 0.0], [0.0, 0.01], [0.01]])
def test_a_bad_grid_of_two_dimensions_fails(grid):
    with pytest.raises(StudyError, match="grid must be one positive step or one for each of 2 dimensions"):
        search(evaluator(), [0.0, 0.0], [6.0, 6.0], population=4, generations=1, settings=SETTINGS, grid=grid)


def test_no_room_for_a_first_population_fails():
    with pytest.raises(StudyError, match="no room for a first population of 20"):
        run(evaluator(budget=0))


@pytest.mark.parametrize("lower, upper, told", [
    ([0.0, 0.0], [1.0], "box bounds have 2 and 1 coordinates"),
    ([], [], "box bounds have 0 and 0 coordinates"),
    ([0.0, 1.0], [1.0, 0.5], "must exceed its lower bound"),
    ([0.0, -math.inf], [1.0, 1.0], "must exceed its lower bound"),
    ([1.0], [1.0], "must exceed its lower bound"),
    ([0.0, 0.0], [1.0, math.inf], "must exceed its lower bound"),
    ([0.0, math.nan], [1.0, 1.0], "must exceed its lower bound"),
])
def test_bad_bounds_fail(lower, upper, told):
    with pytest.raises(StudyError, match=told):
        search(evaluator(), lower, upper, population=4, generations=1, settings=SETTINGS, grid=GRID)


@pytest.mark.parametrize("options, told", [
    ({"population": 1}, "population must be a whole number of at least 2"),
    ({"generations": 1.5}, "generation count must be a whole number"),
    ({"archive": 0}, "archive size must be a whole number of at least 1"),
    ({"eta": -1.0}, "mutation index eta"),
    ({"eta": math.inf}, "mutation index eta"),
    ({"generations": -1}, "generation count must be a whole number of at least 0"),
])
def test_bad_options_fail(options, told):
    with pytest.raises(StudyError, match=told):
        run(**options)


# ------------------------------------------------------------------
# Operators
# ------------------------------------------------------------------
@pytest.mark.parametrize("fitness, winner", [([1.0, 2.0], 0), ([2.0, 1.0], 1), ([1.5, 1.5], 0)])
def test_the_tournament_picks_the_lower_fitness_in_either_order(fitness, winner):
    assert _tournament(fitness, 0, 1) == winner


def test_the_tournament_tie_goes_to_the_first_drawn():
    assert _tournament([1.5, 1.5], 1, 0) == 1


def test_crossover_keeps_the_mean_of_the_parents():
    one, other = np.array([1.0, 4.0]), np.array([3.0, 0.0])
    for share in (-0.5, 0.0, 0.25, 1.5):
        first, second = _crossover(one, other, share)
        assert np.allclose(first + second, one + other)
    assert np.allclose(_crossover(one, other, 0.0)[0], one)
    assert np.allclose(_crossover(one, other, -0.5)[0], [0.0, 6.0])


def test_perturbation_follows_its_power_law():
    """delta(u) = (2u)^(1 / (eta + 1)) - 1 below 0.5 and 1 - (2 (1 - u))^(1 / (eta + 1)) above: with eta = 1 the
    draws 0.25 and 0.75 give -/+ (1 - sqrt(0.5)), and with eta = 0 the law is the straight line 2u - 1."""
    assert _perturbation(np.array([0.25, 0.75]), 1.0) == pytest.approx([math.sqrt(0.5) - 1, 1 - math.sqrt(0.5)])
    assert _perturbation(np.array([0.1, 0.25, 0.9]), 0.0) == pytest.approx([-0.8, -0.5, 0.8])


def test_perturbation_is_bounded_and_centred():
    draws = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
    delta = _perturbation(draws, 20.0)
    assert delta[0] == -1.0 and delta[2] == 0.0 and delta[-1] == 1.0
    assert np.all(np.diff(delta) > 0)
    assert np.all(np.abs(_perturbation(np.linspace(0, 1, 101), 5.0)) <= 1.0)


def test_the_archive_is_thinned_on_objectives_scaled_to_their_range():
    """Scaled to their ranges of 0.1 and 100 the points are (0, 1), (0.2, 0.4) and (1, 0), so the first two lie
    closest and merge. Unscaled, the last two would. The third objective is equal everywhere and adds nothing."""
    values = [(0.1, 100.0, 7.0), (0.12, 40.0, 7.0), (0.2, 0.0, 7.0)]
    kept, kept_values = _thin([], [], [(0.0,), (1.0,), (2.0,)], values, 2)
    assert kept == [(0.0,), (2.0,)] and kept_values == [values[0], values[2]]


def test_the_archive_keeps_distinct_non_dominated_points_and_thins_them():
    points = [(0.0,), (1.0,), (2.0,), (3.0,), (0.0,)]
    values = [(0.0, 3.0), (1.0, 2.0), (2.0, 2.5), (3.0, 0.0), (0.0, 3.0)]
    kept, kept_values = _thin([], [], points, values, 5)
    assert kept == [(0.0,), (1.0,), (3.0,)]
    kept, kept_values = _thin([], [], points, values, 2)
    assert len(kept) == 2 and (1.0, 2.0) not in kept_values
