# ------------------------------------------------------------------
# compare.py        Which drawings changed between two GDS folders
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
import tempfile
import warnings
from fractions import Fraction
from pathlib import Path

import gdstk

from ..errors import OgtopError

PICOMETRE = 1e-12
SNAP      = Fraction(1, 10**6)   # picometres


class CompareError(OgtopError):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read(path):
    """The library in a GDS file, in its own database units."""
    library, failure = None, None
    with warnings.catch_warnings(record=True) as caught, tempfile.TemporaryFile(mode="w+", errors="replace") as log:
        warnings.simplefilter("always")

        # gdstk prints its messages straight to file descriptor 2, so they are caught there
        # and put into the one error line.
        sys.stderr.flush()
        saved = os.dup(2)
        os.dup2(log.fileno(), 2)
        try:
            _, precision = gdstk.gds_units(str(path))
            library = gdstk.read_gds(str(path), unit=precision)
        except (OSError, RuntimeError) as error:
            failure = error
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        log.seek(0)
        told = " ".join(line.removeprefix("[GDSTK]").strip() for line in log.read().splitlines() if line.strip())

    if library is None:
        raise CompareError(f"{path}: not a readable GDS ({told or failure})")
    if caught or told:
        skipped = told or " ".join(str(warning.message) for warning in caught)
        raise CompareError(f"{path}: not read in full ({skipped})")
    return library


def step(path, precision):
    """Picometres in one database unit, which must be a whole number."""
    ratio = precision / PICOMETRE
    count = round(ratio) if math.isfinite(ratio) else 0
    if count < 1 or abs(ratio - count) > 1e-9 * count:
        raise CompareError(f"{path}: database unit of {precision:g} m is not a whole number of picometres")
    return count


def exact(value, scale):
    """A coordinate in database units as picometres, off-grid values kept as fractions."""
    count = Fraction(value) * scale
    nearest = round(count)

    # A rotated reference leaves float noise in its flattened points (cos 90 degrees is
    # not 0 in floating point), so a value within SNAP of the picometre grid is put on it.
    if abs(count - nearest) <= SNAP:
        return nearest
    return count


def canonical(points):
    """A polygon's points from its least point, in the smaller of its two directions."""
    if not points:
        return ()
    least = min(points)
    turns = []
    for index, point in enumerate(points):
        if point == least:
            forward = points[index:] + points[:index]
            turns.append(tuple(forward))
            turns.append(tuple(forward[:1] + forward[:0:-1]))
    return min(turns)


def text(path, item, attribute):
    """A cell name or label text, which gdstk cannot give when it is not UTF-8."""
    try:
        return getattr(item, attribute)
    except (TypeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {attribute} is not readable text ({error})") from None


def drawing(path):
    """(top cell name, polygons, labels) of a GDS file, flattened, in picometres."""
    library = read(path)
    scale = step(path, library.precision)

    tops = library.top_level()
    if len(tops) != 1:
        raise CompareError(f"{path}: {len(tops)} top cells, where exactly one is expected")
    top = tops[0]

    # polygons and path outlines
    polygons = []
    for polygon in top.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        points = [(exact(x, scale), exact(y, scale)) for x, y in polygon.points.tolist()]
        polygons.append((polygon.layer, polygon.datatype, canonical(points)))

    # labels
    labels = []
    for label in top.get_labels(apply_repetitions=True, depth=None):
        x, y = label.origin
        labels.append((text(path, label, "text"), label.layer, label.texttype, exact(x, scale), exact(y, scale),
                       label.anchor, label.rotation, label.magnification, label.x_reflection))

    return text(path, top, "name"), sorted(polygons), sorted(labels)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def differences(before, after):
    """{cell: 'same' | 'differs' | 'new' | 'gone'} for the GDS files of two folders."""
    before, after = Path(before), Path(after)
    for folder in (before, after):
        if not folder.is_dir():
            raise CompareError(f"{folder}: no such folder")
    old = {path.stem: path for path in before.glob("*.gds")}
    new = {path.stem: path for path in after.glob("*.gds")}
    if not old and not new:
        raise CompareError(f"neither {before} nor {after} holds a GDS file")

    # Every file is read, so a garbled new or gone file fails too.
    found = {}
    for name in sorted(old.keys() | new.keys()):
        then = drawing(old[name]) if name in old else None
        now = drawing(new[name]) if name in new else None
        if now is None:
            found[name] = "gone"
        elif then is None:
            found[name] = "new"
        else:
            found[name] = "same" if then == now else "differs"
    return found


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout.compare", description="Say which drawings changed.")
    parser.add_argument("before", help="folder of NAME.gds before the change")
    parser.add_argument("after", help="folder of NAME.gds after the change")
    parser.add_argument("--expect-change", action="store_true", help="fail unless at least one drawing differs")
    args = parser.parse_args(argv)

    try:
        found = differences(args.before, args.after)
    except OgtopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, state in found.items():
        print(f"{name}: drawing {state}")
    states = set(found.values())
    if "gone" in states:
        print("fail: a drawing is gone", file=sys.stderr)
        return 1
    if args.expect_change and "differs" not in states:
        print("fail: no drawing differs, so the planted fault changed nothing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
