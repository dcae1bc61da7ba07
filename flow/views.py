# ------------------------------------------------------------------
# views.py          Committed views made equal to the built ones
# ------------------------------------------------------------------
import argparse
import shutil
import sys
from pathlib import Path

from ogtop.errors import OgtopError, failed
from ogtop.files import publish


class ViewError(OgtopError):
    pass


def plan(groups):
    """The copies and removals that make each committed folder hold exactly its built views.

    A group is a committed folder and the views the build writes for it. A committed file is stale where it has
    the suffix of a built view but no built view of its name, so files of other kinds in the folder are kept.
    """
    merged = {}
    for folder, built in groups:
        merged.setdefault(Path(folder), []).extend(map(Path, built))

    copies, stale = {}, []
    for folder, built in merged.items():
        if not built:
            raise ViewError(f"{folder}: no built view is given, so every committed one would be removed")
        names = {}
        for path in built:
            if not path.is_file():
                raise ViewError(f"{path} is missing")
            if path.stat().st_size == 0:
                raise ViewError(f"{path} is empty")
            if path.name in names:
                raise ViewError(f"{path} and {names[path.name]} are both built as {folder / path.name}")
            names[path.name] = path
            copies[folder / path.name] = path
        suffixes = {path.suffix for path in names.values()}
        if folder.is_dir():
            stale += sorted(path for path in folder.iterdir()
                            if path.is_file() and path.suffix in suffixes and path.name not in names)
    return copies, stale


def update(groups):
    """Copy every built view into its committed folder, then remove the stale ones; returns those removed."""
    copies, stale = plan(groups)
    publish({target: lambda path, source=source: shutil.copyfile(source, path) for target, source in copies.items()})
    for path in stale:
        path.unlink()
    return stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/views.py",
                                     description="Copy the built views into their committed folders and remove "
                                                 "those the build no longer writes.")
    parser.add_argument("--into", nargs="+", action="append", required=True, metavar=("FOLDER", "VIEW"),
                        help="a committed folder and every view that the build writes for it")
    args = parser.parse_args(argv)
    try:
        removed = update([(group[0], group[1:]) for group in args.into])
    except (OgtopError, OSError) as error:
        return failed(error)
    for group in args.into:
        print(f"{group[0]}: {len(group) - 1} built views")
    for path in removed:
        print(f"removed {path}, which the build no longer writes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
