# ------------------------------------------------------------------
# resident.py       Resident ngspice that judges sizing points
# ------------------------------------------------------------------
import atexit
import contextlib
import itertools
import math
import os
import re
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from .. import ROOT
from .. import rules as rule_table
from ..charlib.__main__ import LIMITS, corners
from ..charlib.bench import MODELS
from ..ngspice import Pipe
from . import StudyError
from . import objectives
from .criteria import CRITERIA

RUNS = ROOT / "build" / "study" / "run"
KIT  = MODELS.split("/", 1)[0]


def corner(name, limits=LIMITS):
    """The specification's corner of that name."""
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise StudyError(f"no corner {name!r} in {limits}")


def kit_models(pdk_root=None, kit=KIT):
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else pdk_root
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / kit / MODELS.split("/", 1)[1]


def check_section(path, section):
    """Refuse a missing model file or section here, before ngspice starts."""
    path = Path(path)
    if path.is_dir():
        raise StudyError(f"models file {path} is a folder, not a models file")
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise StudyError(f"models file {path} is missing") from None
    except OSError as error:
        raise StudyError(f"models file {path} cannot be read ({error.strerror or error})") from None
    if section.lower() not in {name.lower() for name in re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)}:
        raise StudyError(f"models file {path} has no section {section}")


def table(path):
    """Sweep values and one row per vector of a wrdata file, whose columns come in pairs of sweep and value."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"ngspice wrote no readable {Path(path).name} ({error})") from None
    if data.shape[1] % 2 or len(data) < 2:
        raise StudyError(f"{Path(path).name} holds {data.shape} values")
    return data[:, 0], data[:, 1::2].T


# ------------------------------------------------------------------
# Width limits
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Sizing:
    """The width parameters of a cell, in netlist order, with the limits of the row of every device whose w each
    one sets. A w is the total over the fingers that the generator folds it into, so it must lie between count
    times the floor and count times the largest finger for some count up to max_fingers. A parameter of no nfet or
    pfet (a stand-in's R or C_in) has no limits."""

    defaults: dict
    limits:   dict     # parameter: ((floor, largest finger, max_fingers, row), ...)
    table:    str

    @classmethod
    def of(cls, netlist, cell, rules=None):
        rules = rule_table.load() if rules is None else rules
        _, defaults = objectives.subcircuit(netlist, cell)
        models = {rules.devices["nfet"]: "n", rules.devices["pfet"]: "p"}
        limits = {name: tuple((rules.devices[f"{row}fet_min_width_um"], rules.derived[f"{row}fet_max_finger"],
                               rules.devices["max_fingers"], row) for row in rows)
                  for name, rows in objectives.width_rows(netlist, cell, models).items()}
        path = Path(rules.path)
        table = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
        return cls(defaults, limits, table)

    def widths(self, point):
        """The point's widths by parameter, or a StudyError that gives the cause alone."""
        point = sequence(point)
        if point is None:
            raise StudyError("a point must be a sequence of widths")
        if len(point) != len(self.defaults):
            raise StudyError(f"a point of {len(point)} widths for the {len(self.defaults)} parameters "
                             f"{', '.join(self.defaults) or '(none)'}")
        widths = {}
        for name, value in zip(self.defaults, point):
            if isinstance(value, bool) or not isinstance(value, Real):
                raise StudyError(f"{name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise StudyError(f"{name} = {value} is not a finite width")
            for floor, largest, greatest, row in self.limits.get(name, ()):
                if value < floor - rule_table.TOLERANCE:
                    raise StudyError(f"{name} = {value:g} um is below the {floor:g} um {row}fet floor "
                                     f"({row}fet_min_width_um of {self.table})")
                if value > greatest * largest + rule_table.TOLERANCE:
                    raise StudyError(f"{name} = {value:g} um is above the {greatest * largest:g} um of {greatest} "
                                     f"{row}fet fingers of {largest:g} um (max_fingers and {row}fet_max_finger of "
                                     f"{self.table})")
                if not any(count * floor - rule_table.TOLERANCE <= value <= count * largest + rule_table.TOLERANCE
                           for count in range(1, greatest + 1)):
                    raise StudyError(f"{name} = {value:g} um cannot be folded into equal {row}fet fingers of "
                                     f"{floor:g} to {largest:g} um ({self.table})")
            widths[name] = float(value)
        return widths

    def label(self, point):
        """The point by parameter name, or as given when it is no count of numbers."""
        values = sequence(point)
        if values is None:
            return repr(point)
        if len(values) != len(self.defaults) or not all(isinstance(value, Real) and not isinstance(value, bool)
                                                        for value in values):
            return repr(values)
        return " ".join(f"{name}={value:g}" for name, value in zip(self.defaults, values)) if values else "fixed"


def sequence(point):
    """The point as a tuple, or None where it is a string or no sequence."""
    if isinstance(point, (str, bytes)):
        return None
    try:
        return tuple(point)
    except TypeError:
        return None


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, Integral):
        raise StudyError(f"seed {seed!r} is not a whole number")
    return int(seed)


# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------
class Resident:
    """One ngspice in pipe mode holding one cell at one corner, moved from point to point with alterparam and reset.

    With mismatch the deck holds the criteria's count of copies on the corner's _mm section, otherwise one copy on
    the plain section. setseed comes before every reset, so every point draws its mismatch from the start of the
    same stream. A fresh deck (fresh=(point, seed)) instead carries the point's widths and `.option seed`, and
    cannot move.
    """

    def __init__(self, netlist, cell, corner, folder, *, mismatch=True, models=None, criteria=CRITERIA, fresh=None,
                 step=objectives.LARGEST_STEP, coarse=objectives.COARSE_SWEEP, fine=objectives.FINE_SWEEP):
        self.netlist, self.cell, self.corner = Path(netlist), cell, corner
        self.step, self.coarse, self.fine = step, coarse, fine
        self.name = f"{cell} at {corner.name}"
        self.setup = objectives.setup(criteria)
        self.sizing = Sizing.of(netlist, cell)
        self.defaults = self.sizing.defaults
        self.mismatch = mismatch
        self.section = f"{corner.process}_mm" if mismatch else corner.process
        self.copies = self.setup.samples if mismatch else 1
        self.fresh = None if fresh is None else (tuple(self.widths(fresh[0]).values()), self._seed(fresh[1]))
        path = Path(models) if models is not None else kit_models()
        check_section(path, self.section)
        widths = self.defaults if fresh is None else self.widths(fresh[0])
        text = objectives.deck(netlist, cell, corner, path, self.section, self.copies, widths, self.setup.load,
                               None if fresh is None else self.fresh[1])
        self.owner = os.getpid()
        self.pipe = Pipe(text, folder, self.name, error=StudyError)
        self.folder = self.pipe.folder
        try:
            self.pipe.command("set numdgt=15")
        except StudyError:
            self.close()
            raise

    @property
    def alive(self):
        return self.pipe is not None

    def close(self):
        """End ngspice. A forked process holds a copy of its parent's session and only lets it go, because a quit
        from there would end the parent's ngspice."""
        if self.pipe is not None and self.owner == os.getpid():
            self.pipe.close()
        self.pipe = None

    def cpu(self):
        """CPU seconds of the running ngspice."""
        return self.pipe.cpu() if self.pipe is not None else 0.0

    # ------------------------------------------------------------------
    # Points
    # ------------------------------------------------------------------
    def widths(self, point):
        """The point's widths by parameter. A point that is not a count of finite numbers, or a width outside the
        floor and largest finger of its device's row, is refused before it reaches ngspice."""
        try:
            return self.sizing.widths(point)
        except StudyError as error:
            raise StudyError(f"{self.name}, point {self.label(point)}: {error}") from None

    def label(self, point):
        return self.sizing.label(point)

    def _seed(self, seed, point=None):
        try:
            return check_seed(seed)
        except StudyError as error:
            where = "" if point is None else f", point {self.label(point)}"
            raise StudyError(f"{self.name}{where}: {error}") from None

    def move(self, point, seed):
        widths, seed = self.widths(point), self._seed(seed, point)
        if self.fresh is not None:
            if self.fresh != (tuple(widths.values()), seed):
                raise StudyError(f"{self.name}: a fresh deck holds one point and seed")
            return
        lines = [f"alterparam {name.lower()}={value:.12g}" for name, value in widths.items()]
        self.pipe.command(*lines, f"setseed {seed}", "reset")

    @contextlib.contextmanager
    def judging(self, point, seed):
        """Move to the point, and end its evaluation on any fault with an error that names the point. A point or
        seed refused before the move leaves the session open."""
        if self.pipe is None:
            raise StudyError(f"{self.name}, point {self.label(point)}: the ngspice session is closed")
        self.widths(point)
        self._seed(seed, point)
        try:
            self.move(point, seed)
            yield
        except StudyError as error:
            self.close()
            cause = str(error).removeprefix(f"{self.name}: ")
            raise StudyError(f"{self.name}, point {self.label(point)}, seed {seed}: {cause}") from None

    def samples(self, point, side, seed=None):
        """Per-copy values of the four objectives at the point, with the side state on B1 and B2."""
        seed = self.setup.seed if seed is None else seed
        check_side(side)
        with self.judging(point, seed):
            currents = self.states()
            self.apply(side)
            edges = self.edges(self.leakage(currents, side))
            margins = self.transfer()
        return {"t_pd": edges.t_pd, "energy": edges.energy,
                "p_stat": objectives.static_power(currents, self.corner.vdd), "noise_margin": margins.noise_margin}

    def nominal(self, point, side):
        """Value of each objective, by name, in a session without mismatch."""
        if self.mismatch:
            raise StudyError(f"{self.name}: nominal values need a session on the {self.corner.process} section")
        return {name: float(values[0]) for name, values in self.samples(point, side).items()}

    def figures(self, point, side, seed=None, nominal=None):
        """Mean, sigma and judged value of each objective, with the nominal value of each by name when given."""
        seed = self.setup.seed if seed is None else seed
        found = objectives.spreads(self.samples(point, side, seed), nominal, self.setup.k_sigma)
        return objectives.Figures(tuple(float(value) for value in point), self.corner.name, side, seed, **found)

    def slowest(self, point, seed=None):
        """The side state of greatest judged t_pd at the point, with the judged t_pd of every state."""
        seed = self.setup.seed if seed is None else seed
        delays = {}
        with self.judging(point, seed):
            for side in objectives.SIDES:
                self.apply(side)
                delay = self.edges(np.zeros((self.copies, 2))).t_pd
                delays[side] = objectives.judge(delay, self.setup.k_sigma)[2] if self.copies > 1 else float(delay[0])
        return max(delays, key=delays.get), delays

    # ------------------------------------------------------------------
    # Analyses at the current point
    # ------------------------------------------------------------------
    def states(self):
        """Supply current of every copy in the 16 input states, from four DC sweeps of A1 and A2. Column
        8 B1 + 4 B2 + 2 A2 + A1 holds the state with those inputs high."""
        vdd = f"{self.corner.vdd:.6g}"
        commands = []
        for index, (b1, b2) in enumerate(itertools.product((0, 1), repeat=2)):
            commands += [f"alter vb1 dc={b1 * self.corner.vdd:.6g}", f"alter vb2 dc={b2 * self.corner.vdd:.6g}",
                         f"dc va1 0 {vdd} {vdd} va2 0 {vdd} {vdd}",
                         f"wrdata static{index}.txt {self._vectors('i(vpwr{})')}"]
        self._clear(*(f"static{index}.txt" for index in range(4)))
        self.pipe.command(*commands)
        columns = []
        for index in range(4):
            _, currents = table(self.folder / f"static{index}.txt")
            if currents.shape != (self.copies, 4):
                raise StudyError(f"a static sweep gave {currents.shape[0]} by {currents.shape[1]} currents, not "
                                 f"{self.copies} copies by 4 states")
            columns.append(currents)
        return np.concatenate(columns, axis=1)

    def leakage(self, currents, side):
        """Static power of every copy with A1 low and with A1 high, A2 high and B1 B2 in the side state."""
        b1, b2 = objectives.SIDES[side]
        base = 8 * b1 + 4 * b2
        return -self.corner.vdd * currents[:, [base + 2, base + 3]]

    def apply(self, side):
        b1, b2 = objectives.SIDES[check_side(side)]
        vdd = self.corner.vdd
        self.pipe.command(f"alter vb1 dc={b1 * vdd:.6g}", f"alter vb2 dc={b2 * vdd:.6g}")

    def edges(self, static):
        """Delays and energy of one rise and one fall of A1, in a window widened until every copy settles."""
        vdd, ramp = self.corner.vdd, self.setup.ramp
        half = objectives.HALF_WINDOW
        for attempt in range(objectives.WIDEN):
            start = objectives.LEAD
            back = start + half
            stop = back + half
            self._clear("edge.txt")
            self.pipe.command(f"alter @va1[pwl] = [ 0 0 {start:.6e} 0 {start + ramp:.6e} {vdd:.6g} {back:.6e} "
                              f"{vdd:.6g} {back + ramp:.6e} 0 {stop:.6e} 0 ]",
                              f"tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
                              f"wrdata edge.txt v(a1) {self._vectors('v(y{})')} {self._vectors('i(vpwr{})')} "
                              f"{self._vectors('i(vin{})')}")
            time, rows = table(self.folder / "edge.txt")
            if rows.shape[0] != 1 + 3 * self.copies:
                raise StudyError(f"the transient gave {rows.shape[0]} vectors, not {1 + 3 * self.copies}")
            outputs = rows[1:1 + self.copies]
            if all(objectives.settled(np.interp(back, time, output), vdd) and objectives.settled(output[-1], vdd)
                   for output in outputs):
                break
            half *= 2
        else:
            raise StudyError(f"Y did not settle within {objectives.SETTLED:.0%} of a rail in half windows up to "
                             f"{half / 2:.3g} s")
        return objectives.edges(time, rows[0], outputs, rows[1 + self.copies:1 + 2 * self.copies],
                                rows[1 + 2 * self.copies:], vdd, back, static, self.setup.delay_share)

    def transfer(self):
        """Points of the transfer curve of Y against A1 from a coarse sweep refined around every copy's slope -1
        points."""
        vdd, fine = self.corner.vdd, self.fine
        self._clear("coarse.txt", "low.txt", "high.txt")
        self.pipe.command(f"dc va1 0 {vdd:.6g} {self.coarse:.6g}", f"wrdata coarse.txt {self._vectors('v(y{})')}")
        sweep, outputs = table(self.folder / "coarse.txt")
        (low_start, low_stop), (high_start, high_stop) = objectives.windows(sweep, outputs, fine, vdd)
        self.pipe.command(f"dc va1 {low_start:.6g} {low_stop:.6g} {fine:.6g}",
                          f"wrdata low.txt {self._vectors('v(y{})')}",
                          f"dc va1 {high_start:.6g} {high_stop:.6g} {fine:.6g}",
                          f"wrdata high.txt {self._vectors('v(y{})')}")
        low_sweep, low_outputs = table(self.folder / "low.txt")
        high_sweep, high_outputs = table(self.folder / "high.txt")
        return objectives.margins(low_sweep, low_outputs, high_sweep, high_outputs)

    def _vectors(self, pattern):
        return " ".join(pattern.format(index) for index in range(self.copies))

    def _clear(self, *names):
        for name in names:
            (self.folder / name).unlink(missing_ok=True)


def check_side(side):
    if side not in objectives.SIDES:
        raise StudyError(f"side state {side!r} is not one of {', '.join(objectives.SIDES)}")
    return side


# ------------------------------------------------------------------
# Objective of the evaluation cache
# ------------------------------------------------------------------
class Objective:
    """Judged objectives of a point, called as objective(point, corner, seed) by the evaluation cache.

    A process pool unpickles the callable afresh for every call, so the resident sessions are kept in a module
    table, one for each process, cell and corner, each in its own run folder. The process id in the key keeps a
    forked worker off the sessions it inherits from its parent.
    """

    def __init__(self, netlist, cell, side, *, folder=RUNS, models=None, criteria=CRITERIA):
        self.netlist, self.cell, self.side = Path(netlist).resolve(), cell, check_side(side)
        self.folder = Path(folder).resolve()
        self.models = None if models is None else Path(models).resolve()
        self.criteria = Path(criteria).resolve()
        self.sizing = Sizing.of(self.netlist, cell)

    def __call__(self, point, corner, seed):
        try:
            self.sizing.widths(point)
            check_seed(seed)
        except StudyError as error:
            raise StudyError(f"{self.cell} at {corner}, point {self.sizing.label(point)}: {error}") from None
        try:
            session = self.resident(corner)
        except StudyError as error:
            raise StudyError(f"{self.cell} at {corner}, point {self.sizing.label(point)}: {error}") from None
        return session.figures(point, self.side, seed).judged()

    def key(self, name):
        return (self.netlist, self.cell, name, self.folder, self.models, self.criteria, os.getpid())

    def resident(self, name):
        session = SESSIONS.get(self.key(name))
        if session is None or not session.alive:
            folder = self.folder / f"{self.cell}-{name}-{os.getpid()}"
            session = Resident(self.netlist, self.cell, corner(name), folder, models=self.models,
                               criteria=self.criteria)
            SESSIONS[self.key(name)] = session
        return session

    def close(self):
        for key in [key for key in SESSIONS if key[:2] == (self.netlist, self.cell)]:
            SESSIONS.pop(key).close()


def close_sessions():
    while SESSIONS:
        SESSIONS.popitem()[1].close()


SESSIONS = {}
atexit.register(close_sessions)
