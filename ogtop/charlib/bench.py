# ------------------------------------------------------------------
# bench.py          Resident ngspice bench of one cell at one corner
# ------------------------------------------------------------------
import struct
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ngspice import Pipe
from . import CharlibError

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# driver ramp: the 20-80 % slew of a straight ramp is 0.6 of its full swing
SLEW_SHARE = 0.6

# settling: a generous drive resistance and the cell's own capacitance bound the time an edge takes
DRIVE_OHM = 25e3
SELF_FARAD = 5e-15
SETTLE_TAUS = 5
SETTLED = 0.02  # share of the swing from the rail at the end of a half window
WIDEN = 3  # windows tried, each twice the last, before an edge is refused

# time step
# The largest step is the half window over 200, which leaves a fast ramp into a large load with a few points.
# A ramp shorter than 20 such steps is therefore written as 4 equal segments, whose corners ngspice steps onto
# with a step cut to a tenth of the segment, rather than holding the step to the ramp over the whole window. More
# segments add backward-Euler steps at the corners: with 8, the rise energy of inv_1 at 0.19 ns and 100 fF moved
# 0.054 fJ from the figure of the earlier runs, whose step followed the ramp, past the 0.05 fJ allowed.
STEPS_PER_HALF = 200
RAMP_SEGMENTS  = 4
RESOLVED       = 20     # steps in a ramp that need no segments
LEAD_STEPS     = 2      # steps at the operating point before the first ramp
FINEST_STEP    = 0.5e-12
BISECTIONS     = 40     # halvings of the step around an output crossing
STOPPED        = 0.8    # share of the swing after which a run for delays alone stops


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Edge:
    """Figures of one output edge: delay and slew in s, supply energy and input charge over the edge in J and C."""

    delay: float
    slew: float
    energy: float
    charge: float
    input_rising: bool


class Session:
    """One ngspice process in pipe mode, holding one cell at one corner, with its models loaded once."""

    def __init__(self, cell, netlist, ports, inputs, output, corner, folder, pdk_root):
        self.cell, self.inputs, self.output, self.corner = cell, list(inputs), output, corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        models = Path(pdk_root) / MODELS
        if not models.exists():
            raise CharlibError(f"{models} is missing")
        if not Path(netlist).exists():
            raise CharlibError(f"{netlist} is missing; signoff extract writes it")
        lines = [f"* ogtop characterisation of {cell} at {corner.name}",
                 *(section(models, corner.process) or [f'.lib "{models}" {corner.process}']),
                 f'.include "{Path(netlist).resolve()}"',
                 f".temp {corner.temp}",
                 # KLU factors the extracted RC network in about half the time of ngspice's default solver here,
                 # with figures that agree to 5e-7
                 ".option klu",
                 f"vvpwr VPWR 0 {corner.vdd}", "vvgnd VGND 0 0", f"vvpb VPB 0 {corner.vdd}", "vvnb VNB 0 0"]
        lines += [f"vin_{name.lower()} {name} 0 pwl(0 0 1 0)" for name in self.inputs]
        lines += [f"cload {output} 0 1f", f"xdut {' '.join(ports)} {cell}", ".end"]
        self.pipe = Pipe("\n".join(lines) + "\n", self.folder, f"{cell} at {corner.name}", error=CharlibError)

        # load, ending the process on a fault
        try:
            self.command("set filetype=binary", "echo loaded")
        except CharlibError:
            self.close()
            raise

    def command(self, *lines):
        """Send commands and return what ngspice printed; any error line ends the run."""
        return self.pipe.command(*lines)

    def close(self):
        self.pipe.close()

    def cpu(self):
        return self.pipe.cpu()

    # ------------------------------------------------------------------
    # Static states
    # ------------------------------------------------------------------
    def set_levels(self, levels):
        vdd = self.corner.vdd
        return [f"alter @vin_{name.lower()}[pwl] = [ 0 {vdd * levels[name]} 1 {vdd * levels[name]} ]"
                for name in self.inputs]

    def leakage(self, levels):
        """Static power in W drawn from VPWR and VPB with the inputs at the given levels."""
        printed = self.command(*self.set_levels(levels), "op", "print i(vvpwr) i(vvpb)")
        currents = {}
        for line in printed:
            words = line.split("=")
            if len(words) == 2 and words[0].strip() in ("i(vvpwr)", "i(vvpb)"):
                currents[words[0].strip()] = float(words[1])
        if len(currents) != 2:
            raise CharlibError(f"{self.cell} at {self.corner.name}: no supply current printed for {levels}")
        return -(currents["i(vvpwr)"] + currents["i(vvpb)"]) * self.corner.vdd

    # ------------------------------------------------------------------
    # Edges
    # ------------------------------------------------------------------
    def edges(self, pin, side, slew, load, leak, rise_only=False):
        """The output edges that a rise then a fall of pin cause, with the other inputs at side, or that the rise
        alone causes.

        Returns {"rise": Edge, "fall": Edge} keyed by the output's direction. leak holds the static power in W
        with pin high and with pin low, which the energy of the edge into that state leaves out.
        """
        found = {}
        for window, rising_input, static in self.transient(pin, side, slew, load, leak, rise_only):
            edge, direction = measure(window, self.corner.vdd, rising_input, static, self.cell, pin)
            found[direction] = edge
        return found

    def delays(self, pin, side, slew, load, rise_only, rising):
        """Delays in s of the output edges of the transient that edges() runs, keyed by the output's direction,
        with the run stopped once the output of its last half has passed 80 % of its swing.

        rising tells whether that last output edge rises. The delays are those of edges() bit for bit, since
        ngspice takes the same steps up to the stop. Returns None where the output did not get that far in the
        first window, or where the stop came too soon after the 50 % crossing to take it the same way, so that
        the caller runs the whole transient instead.
        """
        vdd, ramp = self.corner.vdd, slew / SLEW_SHARE
        half = ramp + SETTLE_TAUS * DRIVE_OHM * (load + SELF_FARAD)
        step = max(FINEST_STEP, half / STEPS_PER_HALF)
        start = LEAD_STEPS * step
        back = start + half
        stop = back if rise_only else back + half
        corners = [(0, 0), *ramped(start, ramp, step, 0, vdd), *ramped(back, ramp, step, vdd, 0),
                   (back + half + ramp, 0)]
        lines = self.set_levels(dict(side, **{pin: 0}))
        lines[self.inputs.index(pin)] = (f"alter @vin_{pin.lower()}[pwl] = [ "
                                         + " ".join(f"{time:.9e} {value:.9e}" for time, value in corners) + " ]")
        level = (STOPPED if rising else 1 - STOPPED) * vdd
        data = self.folder / "edge.raw"
        data.unlink(missing_ok=True)
        vectors = [f"v({pin})", f"v({self.output})"]
        self.command(*lines, f"alter cload = {load:.6e}",
                     f"stop when time > {start if rise_only else back:.9e} when v({self.output}) "
                     f"{'gt' if rising else 'lt'} {level:.6e}",
                     f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write edge.raw {' '.join(vectors)}",
                     "destroy all", "delete all")
        time, source, output = raw(data, len(vectors), f"{self.cell} at {self.corner.name}", least=2)
        if time[-1] >= stop * (1 - 1e-9):
            return None
        windows = [(start, back, True)] if rise_only else [(start, back, True), (back, stop, False)]
        if not rise_only and min(abs(np.interp(back, time, output)), abs(np.interp(back, time, output) - vdd)) > \
                SETTLED * vdd:
            return None
        found = {}
        for first, last, rising_input in windows:
            inside = (time >= first) & (time <= last + 1e-18)
            into = crossing(time[inside], source[inside], vdd / 2, rising_input, first)
            rising_output = output[inside][-1] > output[inside][0]
            out = crossing(time[inside], output[inside], vdd / 2, rising_output, first, smooth=True)
            beyond = np.flatnonzero(time[inside] > (out if out is not None else np.inf))
            if into is None or out is None or len(beyond) < 2:
                return None
            found["rise" if rising_output else "fall"] = out - into
        return found

    def hidden(self, pin, side, slew, load, leak):
        """Supply energy in J of a rise then a fall of pin that leave the output where it is, keyed by the input's
        direction, with the other inputs at side and leak as in edges."""
        found = {}
        for window, rising_input, static in self.transient(pin, side, slew, load, leak):
            found["rise" if rising_input else "fall"] = held(window, self.corner.vdd, rising_input, static,
                                                             self.cell, pin)
        return found

    def transient(self, pin, side, slew, load, leak, rise_only=False):
        """One transient of a rise then a fall of pin, cut into the two half windows, or of the rise alone.

        Each half is (time, input, output, supply current, input current), with its input direction and the
        static power of the state it enters. The window is doubled until the output rests at a rail at the end
        of every half. A rise alone is the first half of the whole transient, stopped where the fall would begin.
        A fall is never run alone: from the operating point with pin high, a22oi_1's B1 and B2 took up to 0.9 %
        more input charge, and bends at other points, than after the rise and its half window.
        """
        vdd, ramp = self.corner.vdd, slew / SLEW_SHARE
        half = ramp + SETTLE_TAUS * DRIVE_OHM * (load + SELF_FARAD)
        for attempt in range(WIDEN):
            step = max(FINEST_STEP, half / STEPS_PER_HALF)
            start = LEAD_STEPS * step
            back = start + half
            corners = [(0, 0), *ramped(start, ramp, step, 0, vdd), *ramped(back, ramp, step, vdd, 0),
                       (back + half + ramp, 0)]
            windows = [(start, back, True, leak[0]), (back, back + half, False, leak[1])][:1 if rise_only else 2]
            stop = windows[-1][1]
            lines = self.set_levels(dict(side, **{pin: 0}))
            lines[self.inputs.index(pin)] = (f"alter @vin_{pin.lower()}[pwl] = [ "
                                             + " ".join(f"{time:.9e} {value:.9e}" for time, value in corners) + " ]")
            data = self.folder / "edge.raw"
            data.unlink(missing_ok=True)
            vectors = [f"v({pin})", f"v({self.output})", "i(vvpwr)", f"i(vin_{pin.lower()})"]
            self.command(*lines, f"alter cload = {load:.6e}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                         f"write edge.raw {' '.join(vectors)}", "destroy all")
            time, source, output, supply, drive = raw(data, len(vectors), f"{self.cell} at {self.corner.name}")
            ends = [np.interp(last, time, output) for _, last, _, _ in windows]
            if all(min(abs(end), abs(end - vdd)) <= SETTLED * vdd for end in ends):
                break
            half *= 2
        else:
            raise CharlibError(f"{self.cell} at {self.corner.name}: {self.output} did not settle after {pin} "
                               f"switched at slew {slew:.4g} s and load {load:.4g} F")
        halves = []
        for first, last, rising_input, static in windows:
            inside = (time >= first) & (time <= last + 1e-18)
            halves.append(((time[inside], source[inside], output[inside], supply[inside], drive[inside]),
                           rising_input, static))
        return halves


def section(path, name):
    """The lines of one section of a model library, each included file named in full, or None where the section
    is not there, calls another or includes a file that is missing.

    ngspice's .lib takes about 6 s over the kit's library, against 0.4 s for the same lines in the deck, which
    load the same models. Where this gives None, the .lib line stands, so that ngspice names the fault.
    """
    folder, found, inside = Path(path).absolute().parent, [], False
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower()
            continue
        if keyword == ".endl":
            return found
        if keyword == ".lib":
            return None
        if keyword == ".include":
            included = folder / " ".join(words[1:]).strip("\"'")
            if not included.is_file():
                return None
            line = f'.include "{included}"'
        found.append(line)
    return None


def ramped(start, ramp, step, low, high):
    """Corners of a straight ramp from low to high, in equal segments where the step is too long for it."""
    count = RAMP_SEGMENTS if ramp < RESOLVED * step else 1
    return [(start + ramp * k / count, low + (high - low) * k / count) for k in range(count + 1)]


def raw(path, count, where, least=10):
    """(time, vector, ...) of a binary raw file of count real vectors, with at least least points."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise CharlibError(f"{where}: ngspice wrote no waveform") from None
    marker = data.find(b"Binary:\n")
    header = data[:marker].decode("ascii", "replace") if marker >= 0 else ""
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line)
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CharlibError(f"{where}: the waveform {Path(path).name} has no readable header") from None
    body = data[marker + len(b"Binary:\n"):]
    if "real" not in fields.get("Flags", "") or variables != count + 1 or points < least or \
            len(body) != variables * points * struct.calcsize("d"):
        raise CharlibError(f"{where}: the waveform {Path(path).name} holds {variables} vectors of {points} points "
                           f"in {len(body)} bytes, not {count + 1} real vectors")
    return np.frombuffer(body, dtype="<f8").reshape(points, variables).T


def crossing(time, wave, level, rising, after, smooth=False):
    """First time after 'after' at which wave crosses level in the given direction.

    The crossing is interpolated linearly between the two points around it, or on a smooth wave along the cubic
    through the two points on either side.
    """
    above = wave >= level if rising else wave <= level
    found = np.flatnonzero((time[1:] >= after) & above[1:] & ~above[:-1])
    if not len(found):
        return None
    k = found[0] + 1
    earlier, later = time[k - 1], time[k]
    if not smooth or len(time) < 4:
        share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
        return float(earlier + share * (later - earlier))

    # bisection on the cubic in the interval's own scale, where it takes the wave's values at both ends
    first = min(max(k - 2, 0), len(time) - 4)
    span = later - earlier
    cubic = np.polyfit((time[first:first + 4] - earlier) / span, wave[first:first + 4] - level, 3)
    low, high = 0.0, 1.0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if (np.polyval(cubic, middle) >= 0) == rising:
            high = middle
        else:
            low = middle
    return float(earlier + (low + high) / 2 * span)


def integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def drawn(time, supply, vdd, static):
    """Energy drawn from VPWR over the window, less static power over the same time."""
    return integral(time, -supply * vdd) - static * (time[-1] - time[0])


def measure(window, vdd, rising_input, static, cell, pin):
    """Delay, slew, supply energy and input charge of one output edge in one half window."""
    time, source, output, supply, drive = window
    start = time[0]
    rising_output = output[-1] > output[0]
    if abs(output[-1] - output[0]) < (1 - 2 * SETTLED) * vdd:
        raise CharlibError(f"{cell}: the output did not switch when {pin} {'rose' if rising_input else 'fell'}")
    into = crossing(time, source, vdd / 2, rising_input, start)
    out = crossing(time, output, vdd / 2, rising_output, start, smooth=True)
    low = crossing(time, output, 0.2 * vdd, rising_output, start, smooth=True)
    high = crossing(time, output, 0.8 * vdd, rising_output, start, smooth=True)
    if None in (into, out, low, high):
        raise CharlibError(f"{cell}: a threshold of the edge after {pin} {'rose' if rising_input else 'fell'} "
                           f"was not crossed")
    energy = drawn(time, supply, vdd, static)
    charge = integral(time, -drive if rising_input else drive)
    return Edge(out - into, abs(high - low), energy, charge, rising_input), "rise" if rising_output else "fall"


def held(window, vdd, rising_input, static, cell, pin):
    """Supply energy of one input edge in one half window, refused if the output moved from its rail."""
    time, _, output, supply, _ = window
    if abs(output[-1] - output[0]) > 2 * SETTLED * vdd:
        raise CharlibError(f"{cell}: the output switched when {pin} {'rose' if rising_input else 'fell'}, "
                           f"where it should hold")
    return drawn(time, supply, vdd, static)
