# ------------------------------------------------------------------
# objectives.py     Objectives of one sizing point and their spread
# ------------------------------------------------------------------
import math
import re
import string
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

from .. import ROOT
from . import StudyError
from . import criteria as study_criteria

TEMPLATE = ROOT / "study" / "benches" / "spread.sp"

NAMES = ("t_pd", "energy", "p_stat", "noise_margin")
PORTS = ("A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y")

# B1 and B2 of each non-controlling side state, with A2 high
SIDES = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}

# Transient: the largest step was chosen against a 1 ps step in bench/evaluation.py
LARGEST_STEP = 10e-12
LEAD         = 100e-12     # quiet input before the rising ramp
HALF_WINDOW  = 1e-9        # from each input edge to the next
WIDEN        = 3           # windows tried, each twice the last
SETTLED      = 0.02        # largest distance from a rail at the end of a half window, share of VDD

# Transfer curve: a coarse sweep, refined around every copy's slope -1 points
COARSE_SWEEP  = 20e-3
FINE_SWEEP    = 5e-3
REFINE_MARGIN = 1.5        # coarse steps each side of the outermost copies' points

OBJECTIVE_KEYS = {"late_input": str, "load_fF": float, "ramp_ps": float, "delay_pct": float, "judged_at": str,
                  "also_at": str}


# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Setup:
    load:        float     # F
    ramp:        float     # s, 0 to 100 %
    delay_share: float     # of VDD
    judged_at:   str
    also_at:     str
    samples:     int
    k_sigma:     float
    seed:        int


def setup(path=study_criteria.CRITERIA):
    """Bench and spread settings of the study's criteria file."""
    path = Path(path)
    spread = study_criteria.load(path)
    table = tomllib.loads(path.read_text(encoding="utf-8"))
    section = table.get("objectives")
    if not isinstance(section, dict):
        raise StudyError(f"{path}: no [objectives] table")
    for key, kind in OBJECTIVE_KEYS.items():
        value = section.get(key)
        if value is None:
            raise StudyError(f"{path}: [objectives] {key} is missing")
        number = kind is float and isinstance(value, (int, float)) and not isinstance(value, bool)
        if not (number or (kind is str and isinstance(value, str))):
            raise StudyError(f"{path}: [objectives] {key} = {value!r} must be "
                             f"{'a number' if kind is float else 'a string'}")
    if section["late_input"] != "A1":
        raise StudyError(f"{path}: [objectives] late_input = {section['late_input']!r}, but the bench switches A1")
    for key in ("load_fF", "ramp_ps"):
        if not section[key] > 0:
            raise StudyError(f"{path}: [objectives] {key} = {section[key]} must be positive")
    if not 0 < section["delay_pct"] < 100:
        raise StudyError(f"{path}: [objectives] delay_pct = {section['delay_pct']} must lie between 0 and 100")
    if spread.samples < 2:
        raise StudyError(f"{path}: [spread] samples = {spread.samples} gives no sample standard deviation")
    return Setup(load=section["load_fF"] * 1e-15, ramp=section["ramp_ps"] * 1e-12,
                 delay_share=section["delay_pct"] / 100, judged_at=section["judged_at"], also_at=section["also_at"],
                 samples=spread.samples, k_sigma=spread.k_sigma, seed=spread.seed)


# ------------------------------------------------------------------
# Judged values
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Spread:
    nominal: float
    mean:    float
    sigma:   float
    judged:  float


def judge(values, k_sigma, maximised=False):
    """Mean, sample standard deviation (ddof=1) and the judged value, mean + k sigma of a minimised objective or
    mean - k sigma of a maximised one, in that order. This applies the design centering of section 2.5 of the
    thesis, A Multi-Objective Optimisation Approach to the Sizing of Resource-Efficient Integrated Circuits, to
    every objective."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StudyError(f"{values.size} samples give no sample standard deviation")
    if not np.all(np.isfinite(values)):
        raise StudyError(f"samples {values.tolist()} are not all finite")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean - k_sigma * sigma if maximised else mean + k_sigma * sigma


@dataclass(frozen=True)
class Figures:
    """The four objectives of one point at one corner: t_pd in s, energy in J, p_stat in W, noise_margin in V."""

    point:        tuple
    corner:       str
    side:         str
    seed:         int
    t_pd:         Spread
    energy:       Spread
    p_stat:       Spread
    noise_margin: Spread

    def judged(self):
        """The minimised objectives as the searches take them, with NM turned into -NM."""
        return (self.t_pd.judged, self.energy.judged, self.p_stat.judged, -self.noise_margin.judged)


def spreads(samples, nominal, k_sigma):
    """Spread of each objective from the per-copy samples and the nominal run's values."""
    found = {}
    for name in NAMES:
        mean, sigma, judged = judge(samples[name], k_sigma, maximised=name == "noise_margin")
        found[name] = Spread(float(nominal[name]) if nominal else None, mean, sigma, judged)
    return found


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def subcircuit(netlist, cell):
    """Ports and width parameters, with their defaults, of one subcircuit of a netlist."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise StudyError(f"{netlist}: cannot be read ({error})") from None
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            assignments = re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(words[2 + len(ports):]))
            break
    else:
        raise StudyError(f"{netlist}: no subcircuit {cell}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise StudyError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    parameters = {}
    for name, value in assignments:
        try:
            parameters[name] = float(value)
        except ValueError:
            raise StudyError(f"{netlist}: {cell} parameter {name} = {value} is not a number") from None
    return [port.upper() for port in ports], parameters


def width_rows(netlist, cell, models):
    """Rows ("n" or "p") of the devices whose whole w is each width parameter, by parameter. models maps a device
    model to its row."""
    _, parameters = subcircuit(netlist, cell)
    names = {name.lower(): name for name in parameters}
    models = {model.lower(): row for model, row in models.items()}
    rows = {}
    inside = False
    for line in re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            row = next((models[word.lower()] for word in words[1:] if word.lower() in models), None)
            width = re.search(r"(?:^|\s)w\s*=\s*[{'\"]?\s*(\w+)\s*[}'\"]?(?:\s|$)", line, re.I)
            if row and width and width.group(1).lower() in names:
                rows.setdefault(names[width.group(1).lower()], set()).add(row)
    return {name: tuple(sorted(found)) for name, found in rows.items()}


def deck(netlist, cell, corner, models, section, copies, widths, load, seed=None):
    """Text of the Monte Carlo deck: copies of the cell on shared inputs, each with its own supply, input ammeter and
    load, drawing their mismatch in index order. A seed writes `.option seed`, which a resident deck must leave out
    because the option would reseed every reset and override setseed."""
    ports, _ = subcircuit(netlist, cell)
    head, _, tail = TEMPLATE.read_text().partition("\n.end\n")
    lines = tail.splitlines()
    block = "\n".join(lines[max(index for index, line in enumerate(lines) if line.startswith("* ---")) + 1:])
    vdd = f"{corner.vdd:.6g}"
    assignments = " ".join(f"{name}={{{name}}}" for name in widths).lower()
    written = []
    for index in range(copies):
        nets = {"A1": f"a1_{index}", "A2": "a2", "B1": "b1", "B2": "b2", "VGND": "0", "VNB": "0",
                "VPB": f"vpwr{index}", "VPWR": f"vpwr{index}", "Y": f"y{index}"}
        written.append(string.Template(block).substitute(
            index=index, vdd=vdd, ports=" ".join(nets[port] for port in ports), cell=cell, assignments=assignments,
            load=f"{load:.6e}"))
    parameters = " ".join(f"{name}={value:.12g}" for name, value in widths.items()).lower()
    return string.Template(head + "\n.end\n").substitute(
        cell=cell, corner=corner.name, count=copies, section=section, models=Path(models).resolve(),
        netlist=Path(netlist).resolve(), seed=f".option seed={seed}" if seed is not None else "* seed set by setseed",
        temp=f"{corner.temp:g}", parameters=f".param {parameters}" if widths else "* no width parameters", vdd=vdd,
        copies="\n".join(written))


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------
def crossing(time, wave, level, rising, after):
    """First time at or after 'after' at which the wave crosses the level in the given direction, linearly
    interpolated, or None."""
    time, wave = _trace(time, wave, "time", "wave")
    above = wave >= level if rising else wave <= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) + 1

    # interpolated times are compared with 'after', because a sample past it can end a step that crossed before it
    share = (level - wave[steps - 1]) / (wave[steps] - wave[steps - 1])
    times = time[steps - 1] + share * (time[steps] - time[steps - 1])
    times = times[times >= after]
    return float(times[0]) if times.size else None


def integral(time, values):
    time, values = _trace(time, values, "time", "values")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def settled(wave, vdd):
    return min(abs(wave), abs(wave - vdd)) <= SETTLED * vdd


@dataclass(frozen=True)
class Edges:
    """Per-copy figures of one rise and one fall of A1, in s and J. t_pd is max(tPLH, tPHL), equation 1.1 of the
    thesis (section 1.1.2)."""

    rise_delay: np.ndarray     # output edge after A1 rose
    fall_delay: np.ndarray     # output edge after A1 fell
    energy:     np.ndarray

    @property
    def t_pd(self):
        return np.maximum(self.rise_delay, self.fall_delay)


def edges(time, source, outputs, supplies, inputs, vdd, back, static, delay_share):
    """Delays and energy of every copy from one transient: A1 rises from the start and falls at 'back'.

    outputs, supplies and inputs hold one row per copy: Y, the current of its VPWR source and that of its A1 ammeter.
    static holds each copy's static power in W with A1 low and with A1 high. The energy is E_dyn + E_in of the
    thesis (section 1.1.2): the energy drawn from VPWR over the window less this static power, plus VDD times the
    charge that the source delivers while A1 rises.
    """
    time, source = _trace(time, source, "time", "A1")
    outputs = _table(outputs, "Y waves", width=len(time))
    supplies = _table(supplies, "VPWR currents", shape=outputs.shape)
    inputs = _table(inputs, "A1 currents", shape=outputs.shape)
    static = _table(static, "static powers", shape=(len(outputs), 2))

    level = delay_share * vdd
    rose = crossing(time, source, level, True, time[0])
    fell = crossing(time, source, level, False, back)
    if rose is None or fell is None:
        raise StudyError("the input did not cross its delay threshold on both edges")
    rise_delay, fall_delay, energy = [], [], []
    for index, output in enumerate(outputs):
        middle = np.interp(back, time, output)
        if not (settled(output[0], vdd) and settled(middle, vdd) and settled(output[-1], vdd)):
            raise StudyError(f"copy {index}: Y did not settle within {SETTLED:.0%} of a rail in its window")
        if abs(middle - output[0]) < (1 - 2 * SETTLED) * vdd or abs(output[-1] - middle) < (1 - 2 * SETTLED) * vdd:
            raise StudyError(f"copy {index}: Y did not switch on both edges of A1")
        first = crossing(time, output, level, middle > output[0], rose)
        second = crossing(time, output, level, output[-1] > middle, fell)
        if first is None or second is None or first > back:
            raise StudyError(f"copy {index}: Y did not cross {delay_share:.0%} of VDD after both edges of A1")
        rise_delay.append(first - rose)
        fall_delay.append(second - fell)

        # static power by the state of A1 at its delay threshold
        high = fell - rose
        leak = static[index][0] * (time[-1] - time[0] - high) + static[index][1] * high
        rising = time <= back
        charge = integral(time[rising], inputs[index][rising])
        energy.append(integral(time, -supplies[index]) * vdd - leak + vdd * charge)
    return Edges(np.array(rise_delay), np.array(fall_delay), np.array(energy))


def static_power(currents, vdd):
    """VDD times the supply current of every copy, averaged over its states; currents has one row per copy and one
    column per state, as ngspice gives the current of a VPWR source (negative when drawn)."""
    return -vdd * np.mean(_table(currents, "supply currents"), axis=1)


def unity_gain(sweep, output, first=True):
    """Input voltage at which the transfer curve's slope falls through -1 (first=True, V_IL) or last rises back
    through -1 (first=False, V_IH), from differences between neighbouring sweep points, or None."""
    sweep, output = _trace(sweep, output, "sweep", "output", rising=True)
    slope = np.diff(output) / np.diff(sweep)
    middle = (sweep[1:] + sweep[:-1]) / 2
    steep = slope < -1
    if first:
        steps = np.flatnonzero(steep[1:] & ~steep[:-1])
        k = steps[0] if steps.size else None
    else:
        steps = np.flatnonzero(~steep[1:] & steep[:-1])
        k = steps[-1] if steps.size else None
    if k is None:
        return None
    share = (-1 - slope[k]) / (slope[k + 1] - slope[k])
    return float(middle[k] + share * (middle[k + 1] - middle[k]))


@dataclass(frozen=True)
class Margins:
    """Per-copy points of the transfer curve, in V."""

    v_il: np.ndarray
    v_ih: np.ndarray
    v_oh: np.ndarray
    v_ol: np.ndarray

    @property
    def high(self):
        return self.v_oh - self.v_ih

    @property
    def low(self):
        return self.v_il - self.v_ol

    @property
    def noise_margin(self):
        return np.minimum(self.high, self.low)


def margins(low_sweep, low_outputs, high_sweep, high_outputs):
    """V_IL from the sweep around the low-input slope -1 points and V_IH from the one around the high-input points.

    NM = min(NM_H, NM_L) follows equation 1.3 of the thesis (section 1.1.2). V_OH and V_OL are the outputs at V_IL
    and at V_IH, the points of unity gain, because the symmetry condition U_OL = U_dd - U_OH that the thesis cites
    in section 1.2 has meaning only for them.
    """
    low_outputs = _table(low_outputs, "Y waves of the low sweep", width=len(low_sweep))
    high_outputs = _table(high_outputs, "Y waves of the high sweep", width=len(high_sweep))
    if len(low_outputs) != len(high_outputs):
        raise StudyError(f"{len(low_outputs)} copies on the low sweep and {len(high_outputs)} on the high sweep")
    found = {name: [] for name in ("v_il", "v_ih", "v_oh", "v_ol")}
    for index, (low, high) in enumerate(zip(low_outputs, high_outputs)):
        v_il, v_ih = unity_gain(low_sweep, low, first=True), unity_gain(high_sweep, high, first=False)
        if v_il is None or v_ih is None:
            raise StudyError(f"copy {index}: the refined transfer curve has no slope -1 point at its "
                             f"{'low' if v_il is None else 'high'} end")
        if not v_il < v_ih:
            raise StudyError(f"copy {index}: V_IL = {v_il:.4f} V lies above V_IH = {v_ih:.4f} V")
        found["v_il"].append(v_il)
        found["v_ih"].append(v_ih)
        found["v_oh"].append(float(np.interp(v_il, low_sweep, low)))
        found["v_ol"].append(float(np.interp(v_ih, high_sweep, high)))
    return Margins(**{name: np.array(values) for name, values in found.items()})


def windows(sweep, outputs, step, vdd):
    """Input ranges, one around every copy's V_IL and one around every V_IH, that a finer sweep must cover."""
    for name, value in (("fine step", step), ("VDD", vdd)):
        if isinstance(value, bool) or not isinstance(value, Real) or not (math.isfinite(value) and value > 0):
            raise StudyError(f"{name} {value!r} must be a positive number")
    outputs = _table(outputs, "Y waves", width=len(sweep))
    ranges = []
    for first in (True, False):
        points = []
        for index, output in enumerate(outputs):
            if not output[0] - output[-1] >= (1 - 2 * SETTLED) * vdd:
                raise StudyError(f"copy {index}: Y does not fall from high to low as A1 rises")
            point = unity_gain(sweep, output, first)
            if point is None:
                raise StudyError(f"copy {index}: the transfer curve has no slope -1 point")
            points.append(point)
        spacing = float(np.max(np.diff(sweep)))
        low = max(0.0, min(points) - REFINE_MARGIN * spacing)
        high = min(vdd, max(points) + REFINE_MARGIN * spacing)
        ranges.append((math.floor(low / step) * step, math.ceil(high / step) * step))
    return ranges


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------
def _trace(axis, values, axis_name, name, rising=False):
    """The axis and the values as float arrays of one length, finite, and the axis in order (rising strictly with
    rising set)."""
    try:
        axis, values = np.asarray(axis, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StudyError(f"{axis_name} or {name} is not a row of numbers") from None
    if axis.ndim != 1 or values.ndim != 1:
        raise StudyError(f"{axis_name} and {name} must each be one row of values")
    if len(values) != len(axis):
        raise StudyError(f"{name} has {len(values)} points and {axis_name} has {len(axis)}")
    if len(axis) < 2:
        raise StudyError(f"{axis_name} has {len(axis)} points, and a trace needs at least 2")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise StudyError(f"{axis_name} or {name} holds a value that is not finite")
    steps = np.diff(axis)
    if rising and np.any(steps <= 0):
        raise StudyError(f"{axis_name} does not rise from point to point")
    if np.any(steps < 0):
        raise StudyError(f"{axis_name} runs backwards")
    return axis, values


def _table(values, name, shape=None, width=None):
    """The values as a finite float table of one or more rows and columns, of the given shape or row length."""
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StudyError(f"{name} are not a table of numbers") from None
    if shape is not None and table.shape != shape:
        raise StudyError(f"{name} hold {table.shape} values, not {shape}")
    if table.ndim != 2 or not table.size or (width is not None and table.shape[1] != width):
        rows = "one or more values" if width is None else f"{width} values"
        raise StudyError(f"{name} hold {table.shape} values, not rows of {rows} for one or more copies")
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{name} hold a value that is not finite")
    return table
