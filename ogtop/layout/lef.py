# ------------------------------------------------------------------
# lef.py            LEF abstracts of the cells and the site
# ------------------------------------------------------------------
from ..rules import NM

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def um(value):
    return f"{value / NM:.3f}"


def rect(box):
    return "RECT " + " ".join(um(value) for value in box) + " ;"


def site(rules):
    name = rules.row["site"]
    return (HEADER + f"\nSITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(rules.site)} BY {um(rules.height)} ;\nEND {name}\n\nEND LIBRARY\n")


def macro(cell, rules):
    lines = [HEADER, f"MACRO {cell.name}", f"  CLASS {cell.lef_class} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(cell.width)} BY {um(cell.height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {rules.row['site']} ;"]
    pins = cell.pin_shapes_by_net()
    for port in cell.ports:
        direction, use = cell.pin_kind(port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in cell.gate_area:
            lines.append(f"    ANTENNAGATEAREA {cell.gate_area[port]:.4f} ;")
        if pins.get(port):
            lines += ["    PORT"]
            for layer, boxes in sorted(pins[port].items()):
                lines += [f"      LAYER {layer} ;"] + [f"        {rect(box)}" for box in sorted(boxes)]
            lines += ["    END"]
        lines.append(f"  END {port}")
    obstructions = cell.obstructions()
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in sorted(obstructions.items()):
            lines += [f"    LAYER {layer} ;"] + [f"      {rect(box)}" for box in sorted(set(boxes))]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
