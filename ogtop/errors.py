# ------------------------------------------------------------------
# errors.py         Error kinds printed as one line
# ------------------------------------------------------------------


class OgtopError(Exception):
    """A fault in the input or the rule table, told in one line without a traceback."""
