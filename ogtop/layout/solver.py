# ------------------------------------------------------------------
# solver.py         CP-SAT solvers with a limit by count
# ------------------------------------------------------------------
from ortools.sat.python import cp_model

# Every solve stops after a count of deterministic time, which gives the same
# answer on any machine and load, where seconds would not.
LIMITS = {
    "place":    30.0,  # far above any placement solve seen, so a width is proven least
    "arrange":   0.2,  # net spans and gate packing of a try, which need no proof
    "settle":    2.0,  # the same for a try that routed, repeated with its ordering held
    "cover":    30.0,  # least rectangle cover of a LEF pin or obstruction
    "route":     0.5,  # a route found, or proven absent, by propagation alone
    "route presolved": 4.0,  # the same with presolve where the first is open; past it the try is undecided
    "screen":    1.0,  # one net routed alone among every terminal
    "improve":   2.0,  # licons and pin crossings of a found route; past it the route is found, not least
    "touch up":  0.15, # each of the two for a sized variant drawn in its stored ordering
    "shorten":   0.3,  # the li1 length of a found route, which is not proven least
}

# Probing at the root costs routing models more than it prunes. A variant's short improvement moves
# further without the linear relaxation.
PARAMETERS = {kind: {"cp_model_probing_level": 0}
              for kind in ("route", "route presolved", "screen", "improve", "touch up", "shorten")}
PARAMETERS["touch up"]["linearization_level"] = 0

SETTLED = (cp_model.OPTIMAL, cp_model.INFEASIBLE)


def solver(kind="place", **parameters):
    """One worker, a fixed seed and the limit of its kind, with any further parameters."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = LIMITS[kind]
    for key, value in (PARAMETERS.get(kind, {}) | parameters).items():
        setattr(solver.parameters, key, value)
    return solver


def reached_limit(status):
    """Whether a solve ended at its limit rather than with a proof."""
    return status in (cp_model.FEASIBLE, cp_model.UNKNOWN)
