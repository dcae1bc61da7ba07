# ------------------------------------------------------------------
# __init__.py       Cell generator: placement, routing and writers
# ------------------------------------------------------------------
from ..errors import OgtopError

PREFIX = "ogtop__"


class LayoutError(OgtopError):
    pass
