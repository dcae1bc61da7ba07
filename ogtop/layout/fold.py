# ------------------------------------------------------------------
# fold.py           Folding of wide devices into equal fingers
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from ..rules import NM
from . import LayoutError


class FoldError(LayoutError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    row: str  # "n" or "p"
    gate: str
    drain: str
    source: str
    width: int  # nm
    device: str = ""  # name of the folded device
    index: int = 0  # finger number within its device, from 0

    def __post_init__(self):
        # A finger built without its device is a device of its own. An empty name would join such fingers into one.
        if not self.device:
            object.__setattr__(self, "device", self.name)


def _um(length):
    return f"{length / NM:.4g}"


def _fault(width, count, largest, floor, grid):
    """Why COUNT equal fingers cannot make WIDTH (nm), or None when they can."""
    if width > count * largest:
        return f"wider than the {_um(largest)} um largest finger"
    if width < count * floor:
        return f"under the {_um(floor)} um floor"
    if width % count or width // count % grid:
        return f"off the {_um(grid)} um grid"
    return None


def _counts(first, last):
    if first == last:
        return f"{first} finger" if first == 1 else f"{first} fingers"
    return f"{first} {'or' if last == first + 1 else 'to'} {last} fingers"


def fold(device, rules):
    """Equal fingers of at most the row half's largest finger, none below the model floor.

    device.width_um is the total width over every finger. A device with fingers set is folded into
    exactly that count. Any other takes the least count up to max_fingers whose fingers lie on the
    grid, between the floor and the largest finger.
    """
    row = device.kind
    largest = rules.nm(f"{row}fet_max_finger")
    floor = round(rules.devices[f"{row}fet_min_width_um"] * NM)
    greatest = rules.devices["max_fingers"]
    grid = rules.grid
    width = round(device.width_um * NM)

    # Total width
    if abs(device.width_um * NM - width) > 1e-6 or width % grid:
        raise FoldError(f"{device.name}: w = {device.width_um} um is off the {grid / NM} um grid")
    if round(device.length_um * NM) != round(rules.devices["length_um"] * NM):
        raise FoldError(f"{device.name}: l = {device.length_um} um; the library draws l = {rules.devices['length_um']} um only")
    drawable = round(rules.devices.get(f"{row}fet_drawable_um", 0) * NM)
    if width < drawable:
        raise FoldError(f"{device.name}: w = {device.width_um} um is below the {drawable / NM:g} um that the kit draws "
                        f"under areaid.sc (difftap.2)")
    if width < floor:
        raise FoldError(f"{device.name}: w = {device.width_um} um is below the {floor / NM:g} um floor "
                        f"({rules.devices['min_width_reason']})")

    # Finger count
    if device.fingers:
        count = device.fingers
        if count > greatest:
            raise FoldError(f"{device.name}: nf = {count} is more than max_fingers = {greatest}")
        if fault := _fault(width, count, largest, floor, grid):
            raise FoldError(f"{device.name}: nf = {count} splits the total w = {device.width_um} um into fingers of "
                            f"{width / count / NM:.4g} um, {fault}")
    else:
        least = math.ceil(width / largest)
        if least > greatest:
            raise FoldError(f"{device.name}: w = {device.width_um} um needs at least {least} fingers of at most "
                            f"{_um(largest)} um, more than max_fingers = {greatest}")
        faults = [_fault(width, count, largest, floor, grid) for count in range(1, greatest + 1)]
        if None not in faults:
            runs, first = [], 1
            for count in range(1, greatest + 1):
                if count == greatest or faults[count] != faults[count - 1]:
                    runs.append(f"{_counts(first, count)} would be {faults[count - 1]}")
                    first = count + 1
            raise FoldError(f"{device.name}: w = {device.width_um} um cannot be drawn with 1 to {greatest} fingers "
                            f"(max_fingers): {', '.join(runs)}")
        count = faults.index(None) + 1

    finger = width // count
    return [Finger(device.name if count == 1 else f"{device.name}.{index}", row, device.gate, device.drain,
                   device.source, finger, device.name, index) for index in range(count)]
