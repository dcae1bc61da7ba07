# ------------------------------------------------------------------
# test_pareto.py    Pareto routines on worked cases and moocore
# ------------------------------------------------------------------
"""The expected values of the small cases were worked out on paper.

The dominance definition and worked example 1 are those of "A Multi-Objective
Optimisation Approach to the Sizing of Resource-Efficient Integrated
Circuits" (M. W. Blesken, Paderborn 2012), section 1.1.3.
"""
import math

import moocore
import numpy as np
import pytest

from ogtop.study import StudyError
from ogtop.study import pareto

# ------------------------------------------------------------------
# Pairs of vectors
# ------------------------------------------------------------------

# better, worse: the first dominates the second
DOMINATING = [
    ((1.0, 2.0), (2.0, 3.0)),          # better in every objective
    ((1.0, 2.0), (1.0, 3.0)),          # equal in one objective
    ((0.0, 0.0, 0.0), (0.0, 0.0, 1e-12)),
    ((-3.0,), (2.0,)),                 # one objective
]

# neither dominates the other
INCOMPARABLE = [
    ((1.0, 3.0), (2.0, 2.0)),
    ((0.0, 5.0, 1.0), (1.0, 5.0, 0.0)),
]

EQUAL = [(1.0, 2.0), (4.0, 4.0, 4.0), (7.0,)]


@pytest.mark.parametrize("better, worse", DOMINATING)
def test_dominance_of_unequal_vectors(better, worse):
    assert pareto.dominates(better, worse), "a dominates b"
    assert not pareto.dominates(worse, better), "b does not dominate a"


@pytest.mark.parametrize("first, second", INCOMPARABLE)
def test_incomparable_vectors(first, second):
    assert not pareto.dominates(first, second)
    assert not pareto.dominates(second, first)


@pytest.mark.parametrize("vector", EQUAL)
def test_equal_vectors_never_dominate(vector):
    assert not pareto.dominates(vector, list(vector))


def pairs():
    """Every pair in both orders, with the index of the better one (None when neither is)."""
    for better, worse in DOMINATING:
        yield (better, worse), 0
        yield (worse, better), 1
    for first, second in INCOMPARABLE:
        yield (first, second), None
        yield (second, first), None
    for vector in EQUAL:
        yield (vector, vector), None


@pytest.mark.parametrize("pair, best", list(pairs()))
def test_picks_on_pairs(pair, best):
    first, second = pair
    equal = first == second

    if best is None:
        assert pareto.nondominated(pair) == [0, 1]
        assert pareto.fronts(pair) == [[0, 1]]
    else:
        assert pareto.nondominated(pair) == [best]
        assert pareto.fronts(pair) == [[best], [1 - best]]

    # One point in the archive and one in the population, N = 1
    covered = best == 0 or equal
    strengths, fitness = pareto.strength([first], [second])
    assert strengths == [0.5 if covered else 0.0]
    assert fitness == [1.5 if covered else 1.0]

    # Both members are equally central, so the lower index represents them
    assert pareto.cluster(pair, 1) == [0]
    assert pareto.cluster(pair, 2) == [0, 1]


# ------------------------------------------------------------------
# Worked cases
# ------------------------------------------------------------------

# p2 and p6 are dominated by p1, p5 by every other point, and p4 repeats p1
POINTS = [(1, 5), (2, 3), (3, 4), (4, 1), (2, 3), (5, 5), (4, 4)]


def test_nondominated_worked_case():
    assert pareto.nondominated(POINTS) == [0, 1, 3, 4]


def test_fronts_worked_case():
    # Without the first front p2 dominates p6 and p5, and p6 dominates p5
    assert pareto.fronts(POINTS) == [[0, 1, 3, 4], [2], [6], [5]]


def test_strength_worked_case():
    """N = 5, so a strength is the count of covered population members over 6.

    a0 = (1, 5) covers (5, 5)                      s = 1/6
    a1 = (2, 3) covers (3, 4) (2, 3) (5, 5) (4, 4)   s = 4/6
    a2 = (4, 1) covers (5, 5) (4, 4)               s = 2/6

    (2, 3) is equal to a1, which covers it, so its fitness is 1 + 4/6.
    (0, 6) is covered by no archive member and gets the least fitness, 1.
    """
    archive = [(1, 5), (2, 3), (4, 1)]
    population = [(3, 4), (2, 3), (5, 5), (4, 4), (0, 6)]
    strengths, fitness = pareto.strength(archive, population)
    assert strengths == pytest.approx([1 / 6, 4 / 6, 2 / 6], rel=1e-15)
    assert fitness == pytest.approx([10 / 6, 10 / 6, 13 / 6, 12 / 6, 1.0], rel=1e-15)
    assert max(strengths) < min(fitness)


def test_strength_of_empty_sets():
    assert pareto.strength([], [(1, 2), (3, 4)]) == ([], [1.0, 1.0])
    assert pareto.strength([(1, 2)], []) == ([0.0], [])


# Points on a line at x = 0, 1, 3, 10, 11 and 20
LINE = [(0, 0), (1, 0), (3, 0), (10, 0), (11, 0), (20, 0)]


@pytest.mark.parametrize("count, kept", [
    (7, [0, 1, 2, 3, 4, 5]),
    (6, [0, 1, 2, 3, 4, 5]),
    (5, [0, 2, 3, 4, 5]),
    (3, [1, 3, 5]),
    (2, [2, 5]),
    (1, [2]),
])
def test_cluster_worked_case(count, kept):
    """Merges in order, with average distances between clusters.

    {0} {1} at 1 ties {3} {4} at 1, and the lower indices merge first.
    {3} {4} at 1.
    {0,1} {2} at (3 + 2) / 2 = 2.5.
    {0,1,2} {3,4} at 55 / 6 = 9.17, ahead of {3,4} {5} at 9.5. Complete
    linkage would take {3,4} {5} here (10 against 11) and keep 1 and 4.

    Representatives by summed distance to the other members:
    {0,1} ties and keeps 0. {0,1,2} sums 4, 3, 5 and keeps 1.
    {0,1,2,3,4} sums 25, 22, 20, 27, 30 and keeps 2.
    All six sum 45, 41, 37, 37, 39, 75, and the tie keeps 2.
    """
    assert pareto.cluster(LINE, count) == kept


@pytest.mark.parametrize("points, kept", [
    ([(0, 0), (1, 0), (5, 0)], [0, 2]),     # 0 and 1 lie closest and merge, and the lower index represents them
    ([(0, 0), (4, 0), (5, 0)], [0, 1]),     # 1 and 2 lie closest
    ([(5, 0), (1, 0), (0, 0)], [0, 1]),
    ([(5, 0), (4, 0), (0, 0)], [0, 2]),
])
def test_cluster_merges_the_closer_pair_in_either_order(points, kept):
    assert pareto.cluster(points, 2) == kept


@pytest.mark.parametrize("points, kept", [
    ([(1, 0), (0, 0), (3, 0)], [0]),        # summed distances 3, 4, 5
    ([(0, 0), (3, 0), (1, 0)], [2]),        # summed distances 4, 5, 3
])
def test_cluster_keeps_the_most_central_member_in_either_order(points, kept):
    assert pareto.cluster(points, 1) == kept


def test_cluster_breaks_a_tie_between_merged_clusters_by_index():
    """The points at x = 0 and 1 (indices 0 and 3) merge first, then those at 10 and 11 (indices 1 and 2), and the
    last merge joins both pairs. Summed distances are 22 at x = 0, 20 at 1, 20 at 10 and 22 at 11, so indices 3
    and 1 tie and index 1 represents the cluster."""
    assert pareto.cluster([(0, 0), (10, 0), (11, 0), (1, 0)], 1) == [1]


def test_every_routine_takes_an_empty_set():
    assert pareto.nondominated([]) == []
    assert pareto.fronts([]) == []
    assert pareto.cluster([], 1) == []
    assert pareto.strength([], []) == ([], [])


def test_every_routine_takes_a_single_point():
    assert pareto.nondominated([(1, 2)]) == [0]
    assert pareto.fronts([(1, 2)]) == [[0]]
    assert pareto.cluster([(1, 2)], 1) == [0]
    assert pareto.strength([(1, 2)], [(1, 2)]) == ([0.5], [1.5])


def test_cluster_of_duplicates():
    points = [(1, 1), (1, 1), (5, 5)]
    assert pareto.cluster(points, 2) == [0, 2]
    assert pareto.cluster(points, 3) == [0, 1, 2]


# ------------------------------------------------------------------
# Second implementation
# ------------------------------------------------------------------

def random_points(count=500, width=3, seed=1):
    return np.random.default_rng(seed).random((count, width))


def test_nondominated_matches_moocore():
    points = random_points()
    expected = np.flatnonzero(moocore.is_nondominated(points, keep_weakly=True)).tolist()
    assert 1 < len(expected) < len(points)
    assert pareto.nondominated(points) == expected


def test_nondominated_across_sweep_blocks_with_a_tie_in_the_last_objective():
    """(1, 5) dominates (2, 5). The points between them, each of a greater first objective and a lower second, fill
    all but one place of a block of the sweep, so the sweep must take the first objective ahead of the last."""
    filler = [(10 + index, 4 - index / 1000) for index in range(pareto.SWEEP - 1)]
    assert pareto.nondominated([(2, 5)] + filler + [(1, 5)]) == list(range(1, pareto.SWEEP + 1))


def test_nondominated_matches_moocore_with_ties():
    # Integer points about the plane x + y + z = 18 give a wide front with many duplicates
    generator = np.random.default_rng(2)
    pair = generator.integers(0, 10, (2000, 2))
    third = 18 - pair.sum(axis=1) + generator.integers(0, 3, 2000)
    points = np.column_stack([pair, third]).astype(float)
    expected = np.flatnonzero(moocore.is_nondominated(points, keep_weakly=True)).tolist()
    assert len(set(map(tuple, points[expected]))) < len(expected) < len(points)
    assert pareto.nondominated(points) == expected


@pytest.mark.parametrize("width", [2, 3, 5])
def test_fronts_match_moocore(width):
    points = np.round(random_points(count=400, width=width, seed=width) * 10)
    rank = moocore.pareto_rank(points)
    expected = [np.flatnonzero(rank == level).tolist() for level in range(rank.max() + 1)]
    assert pareto.fronts(points) == expected


# ------------------------------------------------------------------
# Worked example 1 of the thesis
# ------------------------------------------------------------------

def test_worked_example_one():
    """f1 = 2x^2 - 16x + 34 and f2 = x^4 - 12x^3 + 46x^2 - 60x + 29 on [0, 6], Pareto set [4, 5]."""
    grid = np.linspace(0.0, 6.0, 6001)
    step = grid[1] - grid[0]
    f1 = 2 * grid**2 - 16 * grid + 34
    f2 = grid**4 - 12 * grid**3 + 46 * grid**2 - 60 * grid + 29
    kept = grid[pareto.nondominated(np.column_stack([f1, f2]))]

    # Within one step of [4, 5]
    assert kept.min() >= 4.0 - step
    assert kept.max() <= 5.0 + step

    # Covering [4, 5] without gaps
    assert kept.min() <= 4.0 + step
    assert kept.max() >= 5.0 - step
    assert np.diff(kept).max() <= step * (1 + 1e-9)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_check_returns_tuples_of_floats():
    rows = pareto.check(np.array([[1, 2], [3, 4]]), names=["area", "delay"])
    assert rows == [(1.0, 2.0), (3.0, 4.0)]
    assert all(type(value) is float for row in rows for value in row)
    assert pareto.check([]) == []


@pytest.mark.parametrize("points, words", [
    ([(1, 2), (3, math.nan)], r"point 1, objective 1: nan is not finite"),
    ([(1, math.inf)], r"point 0, objective 1: inf is not finite"),
    ([(1, 2), (3, 4), (5, 6, 7)], r"point 2 has 3 objective values, point 0 has 2"),
    ([(1, 2), ()], r"point 1 has 0 objective values"),
    ([()], r"point 0 has no objective values"),
    ([(1, "2")], r"point 0, objective 1: '2' is not a number"),
    ([(1, True)], r"point 0, objective 1: True is not a number"),
    ([(1, 2), 3], r"point 1 is not a sequence"),
    ("12", r"points must be a sequence"),
    (12, r"points must be a sequence of objective vectors, not int"),
    ([(1, 2), "12"], r"point 1 is not a sequence of objective values"),
])
def test_bad_points(points, words):
    with pytest.raises(StudyError, match=words):
        pareto.check(points)


@pytest.mark.parametrize("names, words", [
    ([], r"list of objective names is empty"),
    (["area", ""], r"objective name 1 is empty"),
    (["area", "  "], r"objective name 1 is empty"),
    (["area", 3], r"objective name 1 is not a string"),
    (["area", "area"], r"objective name 'area' is given twice"),
    ("area", r"objective names must be a sequence"),
    (3, r"objective names must be a sequence of strings, not 3"),
    (["area", "delay", "leakage"], r"point 0 has 2 objective values for 3 objective names"),
    (["area"], r"point 0 has 2 objective values for 1 objective names"),
])
def test_bad_names(names, words):
    with pytest.raises(StudyError, match=words):
        pareto.check([(1, 2)], names=names)


def test_bad_input_to_each_routine():
    with pytest.raises(StudyError, match="is not finite"):
        pareto.dominates((1, math.nan), (1, 2))
    with pytest.raises(StudyError, match="point 1 has 3 objective values"):
        pareto.dominates((1, 2), (1, 2, 3))
    with pytest.raises(StudyError, match="point 1 has 1 objective values"):
        pareto.nondominated([(1, 2), (1,)])
    with pytest.raises(StudyError, match="point 0, objective 0"):
        pareto.fronts([(math.nan, 1)])
    with pytest.raises(StudyError, match="archive points have 2 objectives, population points have 3"):
        pareto.strength([(1, 2)], [(1, 2, 3)])


@pytest.mark.parametrize("count, words", [
    (0, "at least 1"),
    (-2, "at least 1"),
    (1.5, "must be an integer"),
    (True, "must be an integer"),
])
def test_bad_cluster_count(count, words):
    with pytest.raises(StudyError, match=words):
        pareto.cluster(LINE, count)
