# ------------------------------------------------------------------
# __main__.py       Command line of the characterisation
# ------------------------------------------------------------------
import argparse
import json
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import ROOT
from .. import netlist
from .. import rules as rule_table
from ..errors import OgtopError, failed, told
from ..files import publish
from ..jobs import available, count
from ..layout.common import models
from .bench import Corner
from .characterise import characterise, pin_part

LIMITS = ROOT / "signoff" / "ogtop.limits.toml"


CORNER_KEYS = {"name": str, "process": str, "vdd": (int, float), "temp": (int, float)}


def corners(path=LIMITS):
    """The specification's corners."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise OgtopError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OgtopError(f"{path}: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise OgtopError(f"{path}: no [[corner]] table")
    found = []
    for index, entry in enumerate(entries, 1):
        for key, kind in CORNER_KEYS.items():
            if not isinstance(entry.get(key), kind) or isinstance(entry.get(key), bool):
                raise OgtopError(f"{path}: corner {index} lacks {key}, or it is not a {'name' if kind is str else 'number'}")
        found.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"]))
    return found


def job(pool, cell, schematic, corner, out, extracted, lef):
    """One cell at one corner as the text of its record and the CPU seconds of its runs, its pins run by pool."""
    rules = rule_table.load()
    folder = out / "run" / corner.name / cell
    netlist_path = extracted / f"{cell}.spice"
    pdk_root = os.environ.get("PDK_ROOT", "")
    seconds = []

    def pins(plan):
        futures = [pool.submit(pin_part, plan, pin, netlist_path, corner, folder / pin, pdk_root)
                   for pin in plan.inputs]
        parts = []
        for future in futures:
            found, cpu = future.result()
            parts.append(found)
            seconds.append(cpu)
        return parts

    result = characterise(cell, schematic, netlist_path, lef / f"{cell}.lef", corner, folder, pdk_root,
                          models(rules), pins=pins)
    return json.dumps(result, indent=1, sort_keys=True) + "\n", sum(seconds)


def netlists(paths, rules):
    """(cell, netlist) of every netlist given, each read before any run, those of most transistors first."""
    found, seen = [], {}
    for path in map(Path, paths):
        cell = path.stem
        if cell in seen:
            raise OgtopError(f"{path}: {cell} is given by {seen[cell]} already")
        seen[cell] = path
        circuit = netlist.read(path, models(rules), cell)
        found.append((-len(circuit.devices), cell, path))
    return [(cell, path) for _, cell, path in sorted(found)]


def gather(tasks, jobs, out, extracted, lef):
    """The record of every task by its path, or an error naming the cell and corner of the first failure.

    Each input pin of a cell at a corner runs in a session of its own, so the records are the same at any count
    of jobs. Cells wait on their pins in threads of their own, jobs of them at once.
    """
    records = {}
    with ThreadPoolExecutor(max_workers=jobs) as pins, ThreadPoolExecutor(max_workers=jobs) as cells:
        futures = {cells.submit(job, pins, cell, path, corner, out, extracted, lef): (cell, corner.name)
                   for cell, path, corner in tasks}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                text, seconds = future.result()
            except BaseException as error:
                # the runs not yet begun are dropped, so the pools end with the runs under way
                for other in futures:
                    other.cancel()
                pins.shutdown(wait=False, cancel_futures=True)
                if isinstance(error, (OgtopError, OSError)):
                    raise OgtopError(f"{cell} at {corner}: {told(error)}") from None
                raise
            records[out / corner / f"{cell}.json"] = text
            print(f"{cell} at {corner}: {seconds:.1f} s of CPU with ngspice")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.charlib", description="Characterise cells with ngspice.")
    parser.add_argument("cells", nargs="+", help="cell netlists, cells/NAME.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "charlib")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted CELL.spice")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef", help="folder of CELL.lef")
    parser.add_argument("--jobs", type=count, default=available(),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: every one)")
    options = parser.parse_args(argv)
    started = time.time()
    try:
        chosen = corners()
        if options.corner:
            unknown = set(options.corner) - {corner.name for corner in chosen}
            if unknown:
                raise OgtopError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
            chosen = [corner for corner in chosen if corner.name in options.corner]

        # cells of most transistors first, so the workers finish together
        tasks = [(cell, path, corner) for cell, path in netlists(options.cells, rule_table.load())
                 for corner in chosen]

        # Records are held until every run has ended, so a failure leaves the earlier ones in place.
        publish(gather(tasks, options.jobs, options.out, options.extracted, options.lef))
    except (OgtopError, OSError) as error:
        return failed(error)
    print(f"characterisation: {time.time() - started:.1f} s on {options.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
