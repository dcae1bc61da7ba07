# ------------------------------------------------------------------
# solver.py         CP-SAT solvers with a limit by count
# ------------------------------------------------------------------
from ortools.sat.python import cp_model

# Every solve stops after this much deterministic time, a count of work
# that gives the same answer on any machine and load, where seconds would not.
# It is about ten times the longest solve of inv_1 and nand2_1 (2.5).
LIMIT = 30.0

SETTLED = (cp_model.OPTIMAL, cp_model.INFEASIBLE)


def solver(**parameters):
    """One worker, a fixed seed and the limit, with any further parameters."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = LIMIT
    for key, value in parameters.items():
        setattr(solver.parameters, key, value)
    return solver


def reached_limit(status):
    """Whether a solve ended at its limit rather than with a proof."""
    return status in (cp_model.FEASIBLE, cp_model.UNKNOWN)
