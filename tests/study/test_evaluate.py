# ------------------------------------------------------------------
# test_evaluate.py  Evaluation cache shared by the searches
# ------------------------------------------------------------------
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from ogtop.study import StudyError
from ogtop.study.evaluate import Evaluator, Inline


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, point, corner, seed):
        with self.lock:
            self.calls.append((point, corner, seed))
        return self.function(point, corner, seed)


def plane(point, corner, seed):
    return (sum(point), seed + len(corner))


def delayed(point, corner, seed):
    # later points end first, so completion order differs from submission order
    time.sleep(0.002 * max(0.0, 5 - point[0]))
    return (point[0] ** 2, -point[0])


def evaluator(function=plane, budget=100, **options):
    return Evaluator(function, 0.001, 2, budget, corner="ss", seed=1, executor=options.pop("executor", Inline()),
                     **options)


# ------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------
def test_a_point_evaluated_twice_counts_once():
    objective = Counted(plane)
    cache = evaluator(objective)
    first = cache.evaluate([(0.1, 0.2)])
    second = cache.evaluate([(0.1, 0.2), (0.1, 0.2)])
    assert first == [second[0]] and second[0] == second[1]
    assert cache.count == 1 and len(objective.calls) == 1


def test_points_on_one_grid_point_count_once():
    objective = Counted(plane)
    cache = evaluator(objective)
    cache.evaluate([(0.1004, 0.2), (0.0996, 0.2)])
    assert cache.count == 1
    assert objective.calls == [((0.1, 0.2), "ss", 1)]


def test_another_corner_or_seed_counts_again():
    objective = Counted(plane)
    cache = evaluator(objective)
    cache.evaluate([(0.1, 0.2)])
    cache.evaluate([(0.1, 0.2)], corner="tt")
    cache.evaluate([(0.1, 0.2)], seed=2)
    cache.evaluate([(0.1, 0.2)], corner="tt", seed=2)
    assert cache.count == 4
    assert [call[1:] for call in objective.calls] == [("ss", 1), ("tt", 1), ("ss", 2), ("tt", 2)]
    assert cache.cost([(0.1, 0.2)], corner="ff") == 1 and cache.cost([(0.1, 0.2)], corner="tt") == 0


def test_records_hold_one_corner_in_order():
    cache = evaluator()
    cache.evaluate([(0.3, 0.0), (0.1, 0.0)])
    cache.evaluate([(0.2, 0.0)], corner="tt")
    assert [point for point, _ in cache.records()] == [(0.3, 0.0), (0.1, 0.0)]
    assert [point for point, _ in cache.records(corner="tt")] == [(0.2, 0.0)]


def test_records_hold_one_seed():
    cache = evaluator()
    cache.evaluate([(0.3, 0.0)])
    cache.evaluate([(0.4, 0.0)], seed=2)
    assert [point for point, _ in cache.records()] == [(0.3, 0.0)]
    assert cache.records(seed=2) == [((0.4, 0.0), (0.4, 2.0 + 2))]


def test_grid_points_are_passed_without_float_noise():
    objective = Counted(plane)
    cache = Evaluator(objective, 0.1, 2, 10, executor=Inline())
    cache.evaluate([(0.30000000000000004, 0.7)])
    assert objective.calls[0][0] == (0.3, 0.7)
    assert cache.steps((0.3, 0.7)) == (3, 7)


def test_the_default_corner_is_empty_and_the_default_seed_0():
    objective = Counted(plane)
    cache = Evaluator(objective, 0.1, 2, 10, executor=Inline())
    assert cache.evaluate([(0.1, 0.2)]) == [(0.30000000000000004, 0.0)]
    assert objective.calls == [((0.1, 0.2), "", 0)]


def test_every_grid_point_is_its_decimal_value():
    """Each count times the step is passed on as the float nearest the decimal product, so 5123 x 0.1 is 512.3 and
    40964 x 0.1 is 4096.4."""
    tenth = Evaluator(plane, 0.1, 2, 10, executor=Inline())
    assert tenth.point((5123,)) == (512.3,) and tenth.point((40964, 3)) == (4096.4, 0.3)
    assert [count for count in range(100_000) if tenth.point((count,)) != (float(f"{count}e-1"),)] == []
    fine = Evaluator(plane, 0.005, 2, 10, executor=Inline())
    assert [count for count in range(0, 200_000, 7) if fine.point((count,)) != (float(f"{5 * count}e-3"),)] == []


def test_a_grid_of_one_step_a_dimension():
    cache = Evaluator(plane, (0.1, 0.5), 2, 10, executor=Inline())
    assert cache.spacing(2) == [0.1, 0.5]
    assert cache.steps((0.31, 1.4)) == (3, 3) and cache.point((3, 3)) == (0.3, 1.5)
    with pytest.raises(StudyError, match="the grid has 2 steps for points of 3 coordinates"):
        cache.steps((0.1, 0.5, 0.5))


@pytest.mark.parametrize("grid", [0.0, -0.1, True, "0.1", [], [0.1, 0.0], [0.1, math.nan]])
def test_a_bad_grid_fails(grid):
    with pytest.raises(StudyError, match="grid steps must be positive numbers"):
        Evaluator(plane, grid, 2, 10)


@pytest.mark.parametrize("objectives", [0, -1, 1.5, True, "2"])
def test_the_objective_count_is_a_whole_number(objectives):
    with pytest.raises(StudyError, match="objective count must be a whole number of at least 1"):
        Evaluator(plane, 0.1, objectives, 10)


@pytest.mark.parametrize("point, told", [
    ((0.1, math.nan), r"point \(0\.1, nan\) must have finite coordinates"),
    ((0.1, math.inf), r"must have finite coordinates"),
    ((), r"point \(\) must have finite coordinates"),
    ((True, 0.5), r"point \(True, 0\.5\) must have numbers for coordinates"),
    ("0.1", r"point '0\.1' is not a sequence of coordinates"),
    (0.1, r"point 0\.1 is not a sequence of coordinates"),
])
def test_a_bad_point_fails(point, told):
    with pytest.raises(StudyError, match=told):
        evaluator().evaluate([point])


def test_points_of_a_fine_grid_keep_their_value():
    cache = Evaluator(plane, 1e-13, 2, 10, executor=Inline())
    assert cache.point((3, 7)) == (3e-13, 7e-13)
    assert cache.steps(cache.point((3, 7))) == (3, 7)


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------
def test_a_batch_past_the_budget_is_refused_before_any_call():
    objective = Counted(plane)
    cache = evaluator(objective, budget=2)
    with pytest.raises(StudyError, match="evaluation budget of 2 exceeded: 3 new points asked for at ss, 2 evaluations"):
        cache.evaluate([(0.1, 0.0), (0.2, 0.0), (0.3, 0.0)])
    assert cache.count == 0 and objective.calls == []


def test_a_batch_exactly_at_the_budget_runs_and_cached_points_stay_free():
    cache = evaluator(budget=2)
    cache.evaluate([(0.1, 0.0), (0.2, 0.0), (0.1, 0.0)])
    assert cache.count == 2 and cache.remaining == 0
    assert cache.evaluate([(0.2, 0.0)]) == [(0.2, 1.0 + 2)]
    with pytest.raises(StudyError, match="evaluation budget of 2 exceeded"):
        cache.evaluate([(0.3, 0.0)])


def test_the_fitting_run_counts_only_new_points():
    cache = evaluator(budget=3)
    cache.evaluate([(0.1, 0.0)])
    points = [(0.1, 0.0), (0.2, 0.0), (0.2, 0.0), (0.1, 0.0), (0.3, 0.0), (0.4, 0.0)]
    assert cache.fitting(points) == 5
    assert cache.fitting(points, room=1) == 4
    assert cache.fitting(points, room=0) == 1
    assert cache.fitting(points, corner="tt") == 4


@pytest.mark.parametrize("budget", [1.5, 60.0, -1, True, "10"])
def test_the_budget_is_a_count(budget):
    with pytest.raises(StudyError, match="evaluation budget must be a count of evaluations"):
        evaluator(budget=budget)


# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------
def broken(point, corner, seed):
    if point[0] > 0.15:
        raise RuntimeError("ngspice stopped")
    return (1.0, 2.0)


def test_a_failing_objective_names_the_point():
    cache = evaluator(broken)
    with pytest.raises(StudyError, match=r"objective failed at point \(0\.2, 0\.0\), corner 'ss', seed 1: "
                                         r"RuntimeError: ngspice stopped"):
        cache.evaluate([(0.1, 0.0), (0.2, 0.0), (0.3, 0.0)])


@pytest.mark.parametrize("values, told", [
    ((1.0, math.nan), "gave nan for objective 1"),
    ((math.inf, 1.0), "gave inf for objective 0"),
    ((1.0,), "gave 1 values, not 2"),
    ((1.0, 2.0, 3.0), "gave 3 values, not 2"),
    ((1.0, "fast"), "gave 'fast' for objective 1, not a number"),
    ((True, 1.0), "gave True for objective 0, not a number"),
    (None, "gave None, not a sequence of 2 numbers"),
    ("12", "gave '12', not a sequence of 2 numbers"),
])
def test_a_bad_result_names_the_point(values, told):
    cache = evaluator(lambda point, corner, seed: values)
    with pytest.raises(StudyError, match=rf"objective at point \(0\.5, 0\.25\), corner 'ss', seed 1 {told}"):
        cache.evaluate([(0.5, 0.25)])
    assert cache.records() == []


# ------------------------------------------------------------------
# Executors
# ------------------------------------------------------------------
def test_results_do_not_depend_on_the_number_of_workers():
    points = [(value / 10, 0.0) for value in range(10)] * 2
    found = []
    for workers in (1, 4):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            cache = evaluator(delayed, executor=pool)
            found.append((cache.evaluate(points), cache.records(), cache.count))
    assert found[0] == found[1]
    assert found[0][2] == 10


def test_closing_without_a_pool_of_its_own_does_nothing():
    cache = Evaluator(plane, 0.001, 2, 10)
    cache.close()
    cache.close()
    with Evaluator(plane, 0.001, 2, 10):
        pass


def test_a_given_executor_stays_open_after_close():
    with ThreadPoolExecutor(max_workers=1) as pool:
        with Evaluator(plane, 0.001, 2, 10, executor=pool) as cache:
            cache.evaluate([(0.1, 0.2)])
        assert pool.submit(sum, (1, 2)).result() == 3


def test_the_default_executor_is_a_process_pool():
    with Evaluator(plane, 0.001, 2, 10, corner="tt", seed=3, workers=1) as cache:
        assert cache.evaluate([(0.1, 0.2), (0.3, 0.4)]) == [pytest.approx((0.3, 5.0)), pytest.approx((0.7, 5.0))]
        assert cache.count == 2
