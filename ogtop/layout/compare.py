# ------------------------------------------------------------------
# compare.py        Which drawings changed between two GDS folders
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import gdstk


class CompareError(Exception):
    pass


def geometry(path):
    """{(layer, datatype): sorted polygon point lists} of the one top cell, labels included."""
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise CompareError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CompareError(f"{path}: {len(tops)} top cells")
    found = {}
    for polygon in tops[0].polygons:
        points = tuple(sorted(tuple(round(value * 1000) for value in point) for point in polygon.points))
        found.setdefault((polygon.layer, polygon.datatype), []).append(points)
    for label in tops[0].labels:
        found.setdefault(("label", label.layer, label.texttype), []).append((label.text, *(round(v * 1000) for v in label.origin)))
    return {key: sorted(value) for key, value in found.items()}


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
    found = {}
    for name in sorted(old | new):
        if name not in new:
            found[name] = "gone"
        elif name not in old:
            found[name] = "new"
        else:
            found[name] = "same" if geometry(old[name]) == geometry(new[name]) else "differs"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout.compare", description="Say which drawings changed.")
    parser.add_argument("before")
    parser.add_argument("after")
    args = parser.parse_args(argv)
    for name, state in differences(args.before, args.after).items():
        print(f"{name}: drawing {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
