# ------------------------------------------------------------------
# __main__.py       Command line of the cell generator
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .. import rules as rule_table
from . import gds, lef
from .cell import generate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout", description="Draw cells from their netlists.")
    parser.add_argument("cells", nargs="+", help="cell netlists, cells/NAME.spice")
    parser.add_argument("--gds", default="build/gds", help="folder for NAME.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for NAME.lef and site.lef")
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    args = parser.parse_args(argv)
    rules = rule_table.load(args.rules)
    lef_folder = Path(args.lef)
    lef_folder.mkdir(parents=True, exist_ok=True)
    (lef_folder / "site.lef").write_text(lef.site(rules))
    for path in map(Path, args.cells):
        cell = generate(path.stem, path, rules)
        gds.write(cell, Path(args.gds) / f"{cell.name}.gds")
        (lef_folder / f"{cell.name}.lef").write_text(lef.macro(cell, rules))
        stats = " ".join(f"{key} {value:.2f}" if isinstance(value, float) else f"{key} {value}" for key, value in cell.stats.items())
        print(f"{cell.name}: {cell.width / 1000:g} um ({cell.width // rules.site} sites) {stats}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
