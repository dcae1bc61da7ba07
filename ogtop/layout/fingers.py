# ------------------------------------------------------------------
# fingers.py        Finger counts that split the enumeration's lists
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .. import netlist
from .. import rules as rule_table
from ..errors import OgtopError
from .common import models
from .fold import FoldError, fold

# CI enumerates cells of up to this many fingers; a larger cell's branch and bound runs past the tests stage
CI_MOST = 8


def count(path, rules):
    """Fingers of a netlist's devices once folded, read without the placement and routing models."""
    path = Path(path)
    circuit = netlist.read(path, models(rules), path.stem)
    total = 0
    for device in circuit.devices:
        try:
            total += len(fold(device, rules))
        except FoldError as error:
            raise FoldError(f"{circuit.where(device)}: {error}") from None
    return total


def split(paths, rules, most=CI_MOST):
    """Netlists of 1 to most fingers, and those of more; a netlist without a transistor is in neither."""
    within, past = [], []
    for path in paths:
        fingers = count(path, rules)
        if fingers > most:
            past.append(path)
        elif fingers:
            within.append(path)
    return within, past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogtop.layout.fingers",
                                     description=f"Print the netlists that CI enumerates (at most {CI_MOST} "
                                                 f"fingers) or those enumerated apart.")
    side = parser.add_mutually_exclusive_group(required=True)
    side.add_argument("--ci", action="store_true", help=f"netlists of 1 to {CI_MOST} fingers")
    side.add_argument("--apart", action="store_true", help=f"netlists of more than {CI_MOST} fingers")
    parser.add_argument("netlists", nargs="*", type=Path)
    options = parser.parse_args(argv)
    try:
        within, past = split(options.netlists, rule_table.load())
    except OgtopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in within if options.ci else past:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
