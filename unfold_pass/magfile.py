# Magic .mag writer

import dataclasses

import numpy

from .errors import UnfoldError
from .kit import MAGIC_CONTACTS, MAGIC_LABEL_LAYERS, MAGIC_PLANES, MAGIC_TYPES, magic_type

TIMESTAMP = 1700000000

SECTIONS = list(dict.fromkeys(MAGIC_TYPES))


class MagError(UnfoldError):
    pass


def canonical(layer):
    name = magic_type(layer)
    if name is None:
        raise MagError(f"unknown layer {layer}")
    return name


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise MagError(f"{self.layer} rectangle has a coordinate off the 0.01 um grid: {value!r}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise MagError(f"{self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1} is empty")


@dataclasses.dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: tuple


@dataclasses.dataclass(frozen=True)
class Use:
    cell: str
    instance: str
    box: tuple
    transform: tuple = (1, 0, 0, 0, 1, 0)


@dataclasses.dataclass
class Cell:
    name: str
    rects: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)
    uses: list = dataclasses.field(default_factory=list)
    properties: dict = dataclasses.field(default_factory=dict)
    cut: int = dataclasses.field(kw_only=True)
    cut_pitch: int = dataclasses.field(kw_only=True)
    bbox: tuple | None = dataclasses.field(default=None, kw_only=True)

    def paint(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(canonical(layer), x0, y0, x1, y1))

    def contact(self, layer, x0, y0, columns=1, rows=1):
        """Paint a contact region holding rows by columns of cuts."""
        layer = canonical(layer)
        if layer not in MAGIC_CONTACTS:
            raise MagError(f"{layer} is not a contact")
        width = self.cut + (columns - 1) * self.cut_pitch
        height = self.cut + (rows - 1) * self.cut_pitch
        self.rects.append(Rect(layer, x0, y0, x0 + width, y0 + height))

    def label(self, text, layer, x0, y0, x1, y1):
        self.labels.append(Label(text, canonical(layer), (x0, y0, x1, y1)))


def rasterise(rects):
    """Per-plane paint, later types in plane order winning, split into sorted tiles."""
    if not rects:
        return {}
    left = min(rect.x0 for rect in rects)
    bottom = min(rect.y0 for rect in rects)
    right = max(rect.x1 for rect in rects)
    top = max(rect.y1 for rect in rects)

    tiles = {}
    for plane, names in MAGIC_PLANES.items():
        grid = numpy.full((top - bottom, right - left), -1, dtype=numpy.int16)
        present = False
        for index, name in enumerate(names):
            for rect in rects:
                if rect.layer == name:
                    grid[rect.y0 - bottom : rect.y1 - bottom, rect.x0 - left : rect.x1 - left] = index
                    present = True
        if not present:
            continue
        for index, name in enumerate(names):
            for tile in decompose(grid == index):
                x0, y0, x1, y1 = tile
                tiles.setdefault(name, set()).add((x0 + left, y0 + bottom, x1 + left, y1 + bottom))
    return {name: sorted(found, key=lambda t: (t[1], t[0], t[3], t[2])) for name, found in tiles.items()}


def decompose(mask):
    """Cover a boolean mask with rectangles: row runs merged upwards."""
    open_runs = {}
    done = []
    height = mask.shape[0]
    for row in range(height + 1):
        runs = set()
        if row < height:
            line = mask[row]
            if line.any():
                padded = numpy.concatenate(([False], line, [False]))
                edges = numpy.flatnonzero(padded[1:] != padded[:-1])
                runs = {(int(a), int(b)) for a, b in zip(edges[0::2], edges[1::2])}
        for run in list(open_runs):
            if run not in runs:
                start = open_runs.pop(run)
                done.append((run[0], start, run[1], row))
        for run in runs:
            open_runs.setdefault(run, row)
    return done


def check_contacts(cell):
    """A contact region is exactly one cut, or a row or column of cuts at the cut pitch."""
    for rect in cell.rects:
        if rect.layer not in MAGIC_CONTACTS:
            continue
        for size in (rect.x1 - rect.x0, rect.y1 - rect.y0):
            if size < cell.cut or (size - cell.cut) % cell.cut_pitch:
                raise MagError(f"{rect.layer} region {rect.x0} {rect.y0} {rect.x1} {rect.y1} is not a whole number of cuts")


def check_labels(cell):
    """Every label lies wholly on a patch that the cell paints itself."""
    for label in cell.labels:
        if label.layer not in MAGIC_LABEL_LAYERS:
            raise MagError(f"label {label.text} is on {label.layer}, which takes no label here")
        x0, y0, x1, y1 = label.rect
        mask = numpy.zeros((max(y1 - y0, 1), max(x1 - x0, 1)), dtype=bool)
        for rect in cell.rects:
            if rect.layer in MAGIC_LABEL_LAYERS[label.layer]:
                mask[max(rect.y0 - y0, 0) : max(rect.y1 - y0, 0), max(rect.x0 - x0, 0) : max(rect.x1 - x0, 0)] = True
        if not mask.all():
            raise MagError(f"label {label.text} of {cell.name} is not wholly on the cell's own {label.layer}")


def write(cell):
    """Text of a .mag file: no magscale line, so one unit is 0.01 um."""
    check_contacts(cell)
    lines = ["magic", "tech sky130A", f"timestamp {TIMESTAMP}"]

    # Subcells
    for use in sorted(cell.uses, key=lambda u: u.instance):
        lines.append(f"use {use.cell} {use.instance}")
        lines.append(f"timestamp {TIMESTAMP}")
        lines.append("transform " + " ".join(str(v) for v in use.transform))
        lines.append("box " + " ".join(str(v) for v in use.box))

    # Layers
    tiles = rasterise(cell.rects)
    for name in SECTIONS:
        if name in tiles:
            lines.append(f"<< {name} >>")
            lines.extend(f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in tiles[name])

    # Labels
    if cell.labels:
        lines.append("<< labels >>")
        for label in sorted(cell.labels, key=lambda item: (item.text, item.layer, item.rect)):
            x0, y0, x1, y1 = label.rect
            lines.append(f"rlabel {label.layer} {x0} {y0} {x1} {y1} 0 {label.text}")

    # Properties
    properties = dict(cell.properties)
    if cell.bbox:
        properties["FIXED_BBOX"] = " ".join(str(value) for value in cell.bbox)
    if properties:
        lines.append("<< properties >>")
        for key in sorted(properties):
            lines.append(f"string {key} {properties[key]}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
