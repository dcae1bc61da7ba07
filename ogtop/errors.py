# ------------------------------------------------------------------
# errors.py         Error kinds printed as one line
# ------------------------------------------------------------------
import sys


class OgtopError(Exception):
    """A fault in the input or the rule table, told in one line without a traceback."""


def told(error):
    """An error in one line, naming the file of an OSError where it has one."""
    if isinstance(error, OSError) and error.filename:
        return f"{error.filename}: {error.strerror}"
    return str(error)


def failed(error):
    """Print a command line's error in one line, and give its exit status."""
    print(f"error: {told(error)}", file=sys.stderr)
    return 1
