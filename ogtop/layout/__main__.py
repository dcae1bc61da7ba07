# ------------------------------------------------------------------
# __main__.py       Command line of the cell generator
# ------------------------------------------------------------------
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from .. import jobs
from .. import rules as rule_table
from ..errors import OgtopError, failed
from ..files import publish
from . import LayoutError, gds, lef, order
from .cell import draw, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout", description="Draw cells from their netlists.")
    parser.add_argument("cells", nargs="+", help="cell netlists, cells/NAME.spice")
    parser.add_argument("--gds", default="build/gds", help="folder for NAME.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for NAME.lef and site.lef")
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    parser.add_argument("--report", help="JSON file for each cell's drawing figures")
    parser.add_argument("--cache", help="JSON file of routed orderings: a cell of a stored structure (a sized variant) "
                                        "routes its stored ordering first, and a new structure is stored")
    parser.add_argument("--read-only", action="store_true",
                        help="read the cache without storing new orderings, for runs that share it")
    parser.add_argument("--trace", action="store_true", help="print each try as it ends")
    parser.add_argument("--prove", action="store_true",
                        help="prove a variant's width again where its key differs from the stored one's")
    parser.add_argument("--jobs", type=jobs.count, default=jobs.available(),
                        help="cells drawn at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load(args.rules)
        sources = [load(path.stem, path, rules) for path in map(Path, args.cells)]
        seen = {}
        for source in sources:
            if source.name in seen:
                raise LayoutError(f"{source.path}: {source.name} is drawn from {seen[source.name]} already")
            seen[source.name] = source.path
        if args.read_only and not args.cache:
            raise LayoutError("--read-only needs --cache")
        cache = order.Cache(args.cache, writable=not args.read_only) if args.cache else None
        cells = draw_all(sources, rules, cache, args)
        views = {Path(args.lef) / "site.lef": lef.site(rules)}
        for source, cell in zip(sources, cells):
            views[Path(args.gds) / f"{cell.name}.gds"] = lambda path, cell=cell: gds.write(cell, path)
            views[Path(args.lef) / f"{cell.name}.lef"] = lef.macro(cell, rules, source.path.name)
        if args.report:
            views[Path(args.report)] = json.dumps({cell.name: cell.stats for cell in cells}, indent=1) + "\n"
        publish(views)
    except (OgtopError, OSError) as error:
        return failed(error)
    for cell in cells:
        print(f"{cell.name}: {cell.width / rule_table.NM:g} um ({cell.width // rules.site} sites) {summary(cell.stats)}".rstrip())
    return 0


def draw_all(sources, rules, cache, args):
    """Every cell drawn, in the order given; side by side unless a cache is written, whose stores follow that order."""
    workers = min(args.jobs, len(sources))
    if workers == 1 or (cache is not None and cache.writable):
        return [draw(source, rules, cache=cache, prove=args.prove, trace=args.trace) for source in sources]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(draw, source, rules, cache=cache, prove=args.prove, trace=args.trace)
                   for source in sources]
        try:
            return [future.result() for future in futures]
        except BrokenProcessPool:
            raise LayoutError("a drawing process ended before its cell was drawn") from None
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def summary(stats):
    """A drawn cell's figures on one line."""
    if "tries" not in stats:
        return ""
    pins = ", ".join(f"{pin} {count}" for pin, count in stats["crossings"].items())
    return (f"width {stats['width']}, {stats['fingers']} fingers, {stats['tries']} tries, {stats['seconds']:.1f} s, "
            f"licons {stats['licons_drawn']} of {stats['licons_fit']}, route {stats['route']}, "
            f"met1 crossings per pin: {pins}, from {stats['start']}")


if __name__ == "__main__":
    sys.exit(main())
