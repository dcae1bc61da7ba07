# ------------------------------------------------------------------
# gds.py            GDS writer with the kit's layer numbers
# ------------------------------------------------------------------
import datetime

import gdstk

from ..rules import NM

# layer: (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20), "areaid_sc": (81, 4),
    "boundary": (235, 4),
}
LABELS = {"nwell": (64, 5), "pwell": (64, 59), "li1": (67, 5), "met1": (68, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16)}

# A fixed date keeps the files equal from one build to the next
STAMP = datetime.datetime(2000, 1, 1)


def merged(boxes):
    """Union of boxes as polygons with points in nm."""
    polygons = [gdstk.rectangle((box[0], box[1]), (box[2], box[3])) for box in boxes]
    return gdstk.boolean(polygons, [], "or", precision=1)


def write(cell, path):
    """One cell in its own library, in um with a 1 nm grid."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    scale = 1 / NM
    for layer, boxes in sorted(cell.layers().items()):
        number, datatype = LAYERS[layer]
        for polygon in merged(boxes):
            top.add(gdstk.Polygon(polygon.points * scale, layer=number, datatype=datatype))
    for layer, boxes in sorted(cell.pin_shapes().items()):
        number, datatype = PINS[layer]
        for polygon in merged(boxes):
            top.add(gdstk.Polygon(polygon.points * scale, layer=number, datatype=datatype))
    for text, layer, x, y in cell.labels:
        number, datatype = LABELS[layer]
        top.add(gdstk.Label(text, (x * scale, y * scale), layer=number, texttype=datatype))
    try:
        library.write_gds(str(path), timestamp=STAMP)
    except OSError as error:
        raise OSError(f"{path}: {error}") from None
