# ------------------------------------------------------------------
# evaluate.py       Evaluation cache shared by the searches
# ------------------------------------------------------------------
import math
from concurrent.futures import Executor, Future, ProcessPoolExecutor
from decimal import Decimal
from numbers import Integral, Real

from . import StudyError


class Inline(Executor):
    """Runs each call at once in the calling process."""

    def submit(self, function, /, *args, **kwargs):
        future = Future()
        try:
            future.set_result(function(*args, **kwargs))
        except Exception as error:
            future.set_exception(error)
        return future


class Evaluator:
    """Objective values of grid points, each computed once per corner and seed.

    The objective is called as objective(point, corner, seed) with the point as a tuple of floats on the grid, and
    must return one float per objective. It must be a pure function of its arguments, and a process pool needs it
    to be picklable (a function at module level).
    """

    def __init__(self, objective, grid, objectives, budget, *, corner="", seed=0, executor=None, workers=None):
        if isinstance(objectives, bool) or not isinstance(objectives, Integral) or objectives < 1:
            raise StudyError(f"objective count must be a whole number of at least 1, not {objectives!r}")
        if isinstance(budget, bool) or not isinstance(budget, Integral) or budget < 0:
            raise StudyError(f"evaluation budget must be a count of evaluations, not {budget!r}")
        self.objective = objective
        self.grid = _grid(grid)
        self.objectives = int(objectives)
        self.budget = int(budget)
        self.corner = corner
        self.seed = seed
        self.count = 0
        self._executor = executor
        self._workers = workers
        self._owned = executor is None
        self._cache = {}

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()

    def close(self):
        if self._owned and self._executor is not None:
            self._executor.shutdown()
            self._executor = None

    @property
    def remaining(self):
        return self.budget - self.count

    # ------------------------------------------------------------------
    # Grid
    # ------------------------------------------------------------------
    def spacing(self, dimensions):
        """Grid step of each of the given number of dimensions."""
        if len(self.grid) == 1:
            return self.grid * dimensions
        if len(self.grid) != dimensions:
            raise StudyError(f"the grid has {len(self.grid)} steps for points of {dimensions} coordinates")
        return self.grid

    def steps(self, point):
        """The grid point nearest to the point, as whole numbers of grid steps."""
        coordinates = _coordinates(point)
        spacing = self.spacing(len(coordinates))
        return tuple(int(round(value / step)) for value, step in zip(coordinates, spacing))

    def point(self, steps):
        # decimal product of the count and the step as written, so that 3 x 0.1 is passed on as 0.3 at any magnitude
        spacing = self.spacing(len(steps))
        return tuple(float(int(count) * Decimal(repr(step))) for count, step in zip(steps, spacing))

    # ------------------------------------------------------------------
    # Evaluation
    # ------------------------------------------------------------------
    def cost(self, points, corner=None, seed=None):
        """Evaluations that these points would add to the count."""
        return len(self._fresh([self.steps(point) for point in points], *self._case(corner, seed)))

    def fitting(self, points, room=None, corner=None, seed=None):
        """Length of the longest leading run of the points whose new evaluations fit in room (default: the rest of the
        budget)."""
        corner, seed = self._case(corner, seed)
        room = self.remaining if room is None else room
        fresh = set()
        for index, point in enumerate(points):
            key = self.steps(point)
            if (key, corner, seed) not in self._cache and key not in fresh:
                if len(fresh) == room:
                    return index
                fresh.add(key)
        return len(points)

    def evaluate(self, points, corner=None, seed=None):
        """Objective values of the points, in their order, as tuples of floats.

        Points already known are taken from the cache and do not count. The whole batch is refused before any
        call when its new points exceed the remaining budget.
        """
        corner, seed = self._case(corner, seed)
        keys = [self.steps(point) for point in points]
        fresh = self._fresh(keys, corner, seed)
        if len(fresh) > self.remaining:
            raise StudyError(f"evaluation budget of {self.budget} exceeded: {len(fresh)} new points asked for at "
                             f"{corner or 'the default corner'}, {self.remaining} evaluations remain")

        if fresh:
            executor = self._pool()
            futures = [executor.submit(self.objective, self.point(key), corner, seed) for key in fresh]
            self.count += len(futures)

            # Results are stored in the order of submission, so the cache never depends on which worker ends first
            for key, future in zip(fresh, futures):
                try:
                    values = future.result()
                except Exception as error:
                    _cancel(futures)
                    raise StudyError(f"objective failed at point {self.point(key)}, corner {corner!r}, seed {seed}: "
                                     f"{type(error).__name__}: {error}") from None
                try:
                    self._cache[(key, corner, seed)] = self._check(values)
                except StudyError as error:
                    _cancel(futures)
                    raise StudyError(f"objective at point {self.point(key)}, corner {corner!r}, seed {seed} "
                                     f"{error}") from None
        return [self._cache[(key, corner, seed)] for key in keys]

    def records(self, corner=None, seed=None):
        """Every point known at the corner and seed, with its values, in the order of evaluation."""
        corner, seed = self._case(corner, seed)
        return [(self.point(key), values) for (key, at, drawn), values in self._cache.items()
                if at == corner and drawn == seed]

    def _case(self, corner, seed):
        return (self.corner if corner is None else corner, self.seed if seed is None else seed)

    def _fresh(self, keys, corner, seed):
        fresh = {}
        for key in keys:
            if (key, corner, seed) not in self._cache:
                fresh.setdefault(key)
        return list(fresh)

    def _pool(self):
        if self._executor is None:
            self._executor = ProcessPoolExecutor(max_workers=self._workers)
        return self._executor

    def _check(self, values):
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
            raise StudyError(f"gave {values!r}, not a sequence of {self.objectives} numbers")
        if len(values) != self.objectives:
            raise StudyError(f"gave {len(values)} values, not {self.objectives}")
        checked = []
        for position, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, Real):
                raise StudyError(f"gave {value!r} for objective {position}, not a number")
            if not math.isfinite(value):
                raise StudyError(f"gave {value} for objective {position}")
            checked.append(float(value))
        return tuple(checked)


def _grid(grid):
    steps = [grid] if isinstance(grid, Real) else list(grid)
    if not steps or any(isinstance(step, bool) or not isinstance(step, Real) or not step > 0 for step in steps):
        raise StudyError(f"grid steps must be positive numbers, not {grid!r}")
    return [float(step) for step in steps]


def _coordinates(point):
    try:
        given = tuple(point) if not isinstance(point, (str, bytes)) else None
    except TypeError:
        given = None
    if given is None:
        raise StudyError(f"point {point!r} is not a sequence of coordinates")
    if any(isinstance(value, bool) or not isinstance(value, Real) for value in given):
        raise StudyError(f"point {given!r} must have numbers for coordinates")
    values = [float(value) for value in given]
    if not values or not all(math.isfinite(value) for value in values):
        raise StudyError(f"point {tuple(values)} must have finite coordinates")
    return values


def _cancel(futures):
    for future in futures:
        future.cancel()
