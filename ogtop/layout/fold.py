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


def fold(device, rules):
    """Equal fingers of at most the row half's largest finger, none below the model floor."""
    row = device.kind
    largest = rules.nm(f"{row}fet_max_finger")
    floor = round(rules.devices[f"{row}fet_min_width_um"] * NM)
    grid = rules.grid
    width = round(device.width_um * NM)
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
    count = math.ceil(width / largest)
    finger = width // count
    if finger < floor:
        raise FoldError(f"{device.name}: w = {device.width_um} um needs {count} fingers of {finger / NM:g} um, below the "
                        f"{floor / NM:g} um floor; widths between {largest / NM:g} and {2 * floor / NM:g} um cannot be drawn")
    if finger * count != width or finger % grid:
        raise FoldError(f"{device.name}: w = {device.width_um} um does not split into {count} equal fingers on the "
                        f"{grid / NM:g} um grid")
    return [Finger(f"{device.name}" if count == 1 else f"{device.name}.{n}", row, device.gate, device.drain,
                   device.source, finger) for n in range(count)]
