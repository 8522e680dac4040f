# Implant step

import datetime
from pathlib import Path

import gdstk

from . import units
from .errors import UnfoldError
from .kit import LICON, NSDM, POLY, PR_BOUNDARY, PSDM
from .magfile import TIMESTAMP

# Date of every finished GDS, the written cells' timestamp
DATE = datetime.datetime.fromtimestamp(TIMESTAMP, datetime.timezone.utc).replace(tzinfo=None)


class ImplantError(UnfoldError):
    pass


def logic_pattern(template, width):
    """Full-width NSDM below the row line and PSDM from above the p gate contacts."""
    return [
        (NSDM, (0, 0, width, template.row_line)),
        (PSDM, (0, template.psdm_low, width, template.height)),
    ]


def tap_pattern(template, width):
    """PSDM around the p tap and NSDM around the n tap, with strips of the logic implants at the edges.

    The strips join a neighbour's implants to those of the flipped row beyond the
    edge, which would otherwise meet at the tap's corner only. The tap's own
    implants stop one spacing short of the logic pattern's other edges.
    """
    row = template.row_line
    top = template.height
    space = template.implant_space
    strip = template.implant_width
    return [
        (NSDM, (0, 0, width, strip)),
        (PSDM, (0, strip, width, template.psdm_low - space)),
        (NSDM, (0, row + space, width, top - strip)),
        (PSDM, (0, top - strip, width, top)),
    ]


def add(source, target, name, template, tap=False):
    """Read Magic's GDS, add the template's implants to the top cell, write the result."""
    try:
        library = gdstk.read_gds(str(source))
    except Exception as exc:
        raise ImplantError(f"{source}: {exc}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ImplantError(f"{source} has no cell {name}")
    top = cells[name]
    width = cell_width(top)
    pattern = tap_pattern(template, width) if tap else logic_pattern(template, width)
    top.add(*shapes(pattern))

    # Check licon.9, which the kit's decks do not code
    problems = licon9_problems(top, template, width)
    if problems:
        raise ImplantError(f"{name}: " + "; ".join(problems))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target), timestamp=DATE)
    return pattern


def cell_width(cell):
    """Cell width from the one prBoundary that Magic writes."""
    boxes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == PR_BOUNDARY]
    if len(boxes) != 1:
        raise ImplantError(f"{cell.name} has {len(boxes)} boundary shapes, not one")
    (x0, _), (x1, _) = boxes[0].bounding_box()
    width = units.from_um(x1 - x0)
    if width is None:
        raise ImplantError(f"{cell.name} is {x1 - x0} um wide, off the 0.01 um grid")
    return width


def shapes(pattern, offset=0):
    return [
        gdstk.rectangle(
            (units.to_um(x0 + offset), units.to_um(y0)),
            (units.to_um(x1 + offset), units.to_um(y1)),
            layer=layer,
            datatype=datatype,
        )
        for (layer, datatype), (x0, y0, x1, y1) in pattern
    ]


def licon9_problems(cell, template, width):
    """Poly contacts nearer to PSDM than licon.9 allows, alone and with a tap on either side."""
    flat = cell.copy(f"{cell.name}_flat").flatten()
    licon = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == LICON]
    poly = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == POLY]
    psdm = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == PSDM]
    tap_width = template.site_width
    tap = tap_pattern(template, tap_width)
    psdm += [shape for shape in shapes(tap, -tap_width) + shapes(tap, width) if (shape.layer, shape.datatype) == PSDM]

    # Grow each poly contact by just under the spacing, rounded like a spacing rule
    limit = units.to_um(template.psdm_to_poly_contact)
    problems = []
    for contact in gdstk.boolean(licon, poly, "and"):
        grown = gdstk.offset(contact, limit - 0.0005, join="round")
        if gdstk.boolean(grown, psdm, "and"):
            (x0, y0), (x1, y1) = contact.bounding_box()
            problems.append(f"poly contact at ({x0:.3f}, {y0:.3f}) lies within {limit:.2f} um of PSDM (licon.9)")
    return problems
