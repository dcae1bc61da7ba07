# ------------------------------------------------------------------
# files.py          Views written whole or not at all
# ------------------------------------------------------------------
import contextlib
import filecmp
import os
import shutil


def publish(views):
    """Write every view under a temporary name, then rename them all into place.

    A view is text, or a function that writes it to the path it is given. A failure before the renames removes
    the temporary files and any folder made here, so the output folders are left as they were.
    """
    made, written = [], []
    try:
        for path, view in views.items():
            folder = path.parent
            missing = [part for part in (folder, *folder.parents) if not part.exists()]
            if missing:
                # another process may make it first, and its folder is not this run's to remove
                try:
                    folder.mkdir(parents=True)
                    made.append(missing[-1])
                except FileExistsError:
                    pass
            # one name a process, so runs in parallel never write each other's file
            temporary = folder / f".{path.name}.{os.getpid()}.partial"
            written.append((temporary, path))
            if isinstance(view, str):
                temporary.write_text(view, encoding="utf-8")
            else:
                view(temporary)
    except BaseException:
        # a path under a file fails again here, and that must not hide the first error
        for temporary, _ in written:
            with contextlib.suppress(OSError):
                temporary.unlink(missing_ok=True)
        for folder in made:
            shutil.rmtree(folder, ignore_errors=True)
        raise

    # an unchanged view keeps its file and time, so make does not redo what follows from it
    for temporary, path in written:
        if path.exists() and filecmp.cmp(temporary, path, shallow=False):
            temporary.unlink()
        else:
            os.replace(temporary, path)
