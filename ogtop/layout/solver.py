# ------------------------------------------------------------------
# solver.py         CP-SAT solvers with a limit by count
# ------------------------------------------------------------------
from ortools.sat.python import cp_model

# Every solve stops after a count of deterministic time, which gives the same
# answer on any machine and load, where seconds would not.
LIMITS = {
    "place":   30.0,  # far above any placement solve seen, so a width is proven least
    "arrange":  2.0,  # net spans and gate packing at that width, which need no proof
    "cover":   30.0,  # least rectangle cover of a LEF pin or obstruction
    "route":    4.0,  # a route found, or proven absent; past it the try is undecided
    "improve":  2.0,  # each step of a found route's licons and pin crossings
    "shorten":  1.0,  # the li1 length of a found route, which is not proven least
}

SETTLED = (cp_model.OPTIMAL, cp_model.INFEASIBLE)


def solver(kind="place", **parameters):
    """One worker, a fixed seed and the limit of its kind, with any further parameters."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = LIMITS[kind]
    for key, value in parameters.items():
        setattr(solver.parameters, key, value)
    return solver


def reached_limit(status):
    """Whether a solve ended at its limit rather than with a proof."""
    return status in (cp_model.FEASIBLE, cp_model.UNKNOWN)
