# ------------------------------------------------------------------
# __main__.py       Command line of the cell generator
# ------------------------------------------------------------------
import argparse
import os
import shutil
import sys
from pathlib import Path

from .. import rules as rule_table
from ..errors import OgtopError
from . import LayoutError, gds, lef
from .cell import draw, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout", description="Draw cells from their netlists.")
    parser.add_argument("cells", nargs="+", help="cell netlists, cells/NAME.spice")
    parser.add_argument("--gds", default="build/gds", help="folder for NAME.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for NAME.lef and site.lef")
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load(args.rules)
        sources = [load(path.stem, path, rules) for path in map(Path, args.cells)]
        seen = {}
        for source in sources:
            if source.name in seen:
                raise LayoutError(f"{source.path}: {source.name} is drawn from {seen[source.name]} already")
            seen[source.name] = source.path
        cells = [draw(source, rules) for source in sources]
        views = {Path(args.lef) / "site.lef": lef.site(rules)}
        for source, cell in zip(sources, cells):
            views[Path(args.gds) / f"{cell.name}.gds"] = cell
            views[Path(args.lef) / f"{cell.name}.lef"] = lef.macro(cell, rules, source.path.name)
        publish(views)
    except OgtopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        told = f"{error.filename}: {error.strerror}" if error.filename else str(error)
        print(f"error: {told}", file=sys.stderr)
        return 1
    for cell in cells:
        stats = " ".join(f"{key} {value:.2f}" if isinstance(value, float) else f"{key} {value}"
                         for key, value in cell.stats.items() if key != "sites")
        print(f"{cell.name}: {cell.width / rule_table.NM:g} um ({cell.width // rules.site} sites) {stats}".rstrip())
    return 0


def publish(views):
    """Write every view under a temporary name, then rename them all into place.

    A failure before the renames removes the temporary files and any folder made here, so the output folders are
    left as they were.
    """
    made, written = [], []
    try:
        for path in views:
            folder = path.parent
            missing = [part for part in (folder, *folder.parents) if not part.exists()]
            if missing:
                made.append(missing[-1])
                folder.mkdir(parents=True)
            temporary = folder / f".{path.name}.partial"
            written.append((temporary, path))
            view = views[path]
            if isinstance(view, str):
                temporary.write_text(view)
            else:
                gds.write(view, temporary)
    except BaseException:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        for folder in made:
            shutil.rmtree(folder, ignore_errors=True)
        raise
    for temporary, path in written:
        os.replace(temporary, path)


if __name__ == "__main__":
    sys.exit(main())
