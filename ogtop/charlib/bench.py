# ------------------------------------------------------------------
# bench.py          Resident ngspice bench of one cell at one corner
# ------------------------------------------------------------------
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
STEPS_PER_EDGE = 20  # largest time step: the ramp over this, or the window over 20 times this
FINEST_STEP = 0.5e-12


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
                 f'.lib "{models}" {corner.process}',
                 f'.include "{Path(netlist).resolve()}"',
                 f".temp {corner.temp}",
                 f"vvpwr VPWR 0 {corner.vdd}", "vvgnd VGND 0 0", f"vvpb VPB 0 {corner.vdd}", "vvnb VNB 0 0"]
        lines += [f"vin_{name.lower()} {name} 0 pwl(0 0 1 0)" for name in self.inputs]
        lines += [f"cload {output} 0 1f", f"xdut {' '.join(ports)} {cell}", ".end"]
        self.pipe = Pipe("\n".join(lines) + "\n", self.folder, f"{cell} at {corner.name}", error=CharlibError)

        # load, ending the process on a fault
        try:
            self.command("echo loaded")
        except CharlibError:
            self.close()
            raise

    def command(self, *lines):
        """Send commands and return what ngspice printed; any error line ends the run."""
        return self.pipe.command(*lines)

    def close(self):
        self.pipe.close()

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
    def edges(self, pin, side, slew, load, leak):
        """The output edges that a rise then a fall of pin cause, with the other inputs at side.

        Returns {"rise": Edge, "fall": Edge} keyed by the output's direction. leak holds the static power in W
        with pin high and with pin low, which the energy of the edge into that state leaves out.
        """
        found = {}
        for window, rising_input, static in self.transient(pin, side, slew, load, leak):
            edge, direction = measure(window, self.corner.vdd, rising_input, static, self.cell, pin)
            found[direction] = edge
        return found

    def hidden(self, pin, side, slew, load, leak):
        """Supply energy in J of a rise then a fall of pin that leave the output where it is, keyed by the input's
        direction, with the other inputs at side and leak as in edges."""
        found = {}
        for window, rising_input, static in self.transient(pin, side, slew, load, leak):
            found["rise" if rising_input else "fall"] = held(window, self.corner.vdd, rising_input, static,
                                                             self.cell, pin)
        return found

    def transient(self, pin, side, slew, load, leak):
        """One transient of a rise then a fall of pin, cut into the two half windows.

        Each half is (time, input, output, supply current, input current), with its input direction and the
        static power of the state it enters. The window is doubled until the output rests at a rail at the end
        of both halves.
        """
        vdd, ramp = self.corner.vdd, slew / SLEW_SHARE
        half = ramp + SETTLE_TAUS * DRIVE_OHM * (load + SELF_FARAD)
        for attempt in range(WIDEN):
            start, back = half / 10, half / 10 + half
            stop = back + half
            step = max(FINEST_STEP, min(ramp, half / STEPS_PER_EDGE) / STEPS_PER_EDGE)
            levels = dict(side, **{pin: 0})
            lines = self.set_levels(levels)
            lines[self.inputs.index(pin)] = (f"alter @vin_{pin.lower()}[pwl] = [ 0 0 {start:.6e} 0 {start + ramp:.6e} "
                                             f"{vdd} {back:.6e} {vdd} {back + ramp:.6e} 0 {stop + ramp:.6e} 0 ]")
            data = self.folder / "edge.txt"
            data.unlink(missing_ok=True)
            self.command(*lines, f"alter cload = {load:.6e}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                         f"wrdata edge.txt v({pin}) v({self.output}) i(vvpwr) i(vin_{pin.lower()})")
            if not data.exists():
                raise CharlibError(f"{self.cell} at {self.corner.name}: ngspice wrote no waveform")
            wave = np.loadtxt(data)
            if wave.ndim != 2 or wave.shape[1] != 8 or len(wave) < 10:
                raise CharlibError(f"{self.cell} at {self.corner.name}: a waveform of {wave.shape} values")
            time, source, output, supply, drive = wave[:, 0], wave[:, 1], wave[:, 3], wave[:, 5], wave[:, 7]
            ends = [np.interp(back, time, output), output[-1]]
            if all(min(abs(end), abs(end - vdd)) <= SETTLED * vdd for end in ends):
                break
            half *= 2
        else:
            raise CharlibError(f"{self.cell} at {self.corner.name}: {self.output} did not settle after {pin} "
                               f"switched at slew {slew:.4g} s and load {load:.4g} F")
        halves = []
        for first, last, rising_input, static in ((start, back, True, leak[0]), (back, stop, False, leak[1])):
            inside = (time >= first) & (time <= last + 1e-18)
            halves.append(((time[inside], source[inside], output[inside], supply[inside], drive[inside]),
                           rising_input, static))
        return halves


def crossing(time, wave, level, rising, after):
    """First time after 'after' at which wave crosses level in the given direction, linearly interpolated."""
    above = wave >= level if rising else wave <= level
    for k in range(1, len(time)):
        if time[k] >= after and above[k] and not above[k - 1]:
            share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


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
    out = crossing(time, output, vdd / 2, rising_output, start)
    low = crossing(time, output, 0.2 * vdd, rising_output, start)
    high = crossing(time, output, 0.8 * vdd, rising_output, start)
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
