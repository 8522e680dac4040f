# Cell drawing

import dataclasses

import klayout.db as klayout

from . import route, units
from .layout import LayoutError, cut_column, new_cell, place_frame, rail_contact, rails_and_bodies
from .netlist import SUPPLIES
from .place import breaks
from .tracks import cover, landing

GROUND = "VGND"
POWER = "VPWR"

# Steps between gates in half pitches of 0.23 um: a row break needs 0.27 um between the
# diffusions (difftap.3), and two contact pads on one row 0.21 um of poly (poly.2). Even
# steps keep the diffusion contacts on even grid columns, under the tracks.
BREAK_STEP = 6
CLASH_STEP = 4


@dataclasses.dataclass
class Shape:
    """A fixed li1 shape of one net, which the router reaches."""

    net: str
    box: tuple
    railed: bool = False


@dataclasses.dataclass
class Geometry:
    """The router's grid over a cell of this width."""

    width: int
    grid_x: int
    grid_y: int
    step_x: int
    step_y: int

    def x(self, i):
        return self.grid_x + self.step_x * i

    def y(self, j):
        return self.grid_y + self.step_y * j


def clash(first, second):
    """Two columns put different gates on one contact row."""
    return any(a is not None and b is not None and a != b for a, b in zip(first, second))


def gate_positions(template, placement):
    """Left edge of each column's gate, spaced for the row breaks and the contact clashes."""
    half = template.gate_pitch // 2
    columns = placement.columns
    uses = contact_rows(placement)

    # Spread clashing contacts
    steps = [2 * half] * len(columns)
    for index in range(1, len(columns)):
        if clash(uses[index - 1], uses[index]):
            steps[index] = CLASH_STEP * half

    # Spread row breaks until the diffusions keep their spacing
    for index, kind in breaks(placement):
        if kind not in ("n", "p"):
            continue
        previous = max(k for k in range(index) if getattr(columns[k], kind) is not None)
        span = sum(steps[previous + 1 : index + 1])
        if span < BREAK_STEP * half:
            steps[index] += BREAK_STEP * half - span

    # Step from the first gate
    gates = [template.side_margin + template.diff_contact_side + template.cut + template.gate_contact_gap]
    for step in steps[1:]:
        gates.append(gates[-1] + step)
    return gates


def needs_contact(net, counts, gates, ports):
    """A diffusion region needs a contact unless it is the only region of an inner net."""
    return net in ports or net in SUPPLIES or net in gates or counts.get(net, 0) > 1


def islands(row_fingers):
    """Runs of neighbouring fingers of one row that share diffusion, as lists of (column, finger)."""
    runs = []
    for column, finger in row_fingers:
        last = runs[-1][-1][1] if runs else None
        if last is not None and last.right == finger.left and last.width == finger.width and last.model == finger.model:
            runs[-1].append((column, finger))
        else:
            runs.append([(column, finger)])
    return runs


def contact_rows(placement):
    """Contact row of each column's gates: (n gate or None, p gate or None), the fewest clashes first."""
    options = []
    for column in placement.columns:
        if column.n is not None and column.p is not None and column.n.gate != column.p.gate:
            options.append([(column.n.gate, column.p.gate)])
        else:
            gate = (column.n or column.p).gate
            # Prefer the row of the column's own finger
            own = [(gate, None), (None, gate)] if column.n is not None else [(None, gate), (gate, None)]
            options.append(own)

    # Choose by dynamic programming over the columns
    states = {None: (0, ())}
    for choices in options:
        following = {}
        for use in choices:
            best = None
            for last, (cost, path) in states.items():
                candidate = (cost + (last is not None and clash(last, use)), path + (use,))
                if best is None or candidate[0] < best[0]:
                    best = candidate
            following[use] = best
        states = following
    return list(min(states.values(), key=lambda state: state[0])[1])


def draw(template, name, placement, ports):
    """Layout of a placed cell: devices, contacts, routes, pins and labels."""
    columns = placement.columns
    if not columns:
        raise LayoutError("the placement holds no column")
    if len(columns) > template.max_columns:
        raise LayoutError(f"{len(columns)} columns are more than the {template.max_columns} that a cell between taps holds")

    gates = gate_positions(template, placement)
    cut = template.cut
    end = template.gate_contact_gap + cut + template.diff_contact_side
    right = gates[-1] + template.channel_length + end + template.side_margin
    sites = -(-right // template.site_width)
    width = sites * template.site_width
    if width > template.max_width:
        raise LayoutError(
            f"the cell is drawn {units.text(width)} wide, more than the {units.text(template.max_width)} "
            "that fits between two taps"
        )
    geometry = Geometry(
        width=width,
        grid_x=template.side_margin + template.diff_contact_side + cut // 2,
        grid_y=template.track_y_origin,
        step_x=template.track_x_pitch // 2,
        step_y=template.track_y_pitch,
    )

    cell = new_cell(template, name)
    place_frame(cell, template, sites)
    rails_and_bodies(cell, template, width)
    shapes = []

    # Count the regions of each diffusion net
    rows = {"n": [], "p": []}
    for index, column in enumerate(columns):
        for row in rows:
            finger = getattr(column, row)
            if finger is not None:
                rows[row].append((index, finger))
    runs = {row: islands(rows[row]) for row in rows}
    counts = {}
    for row in runs:
        for run in runs[row]:
            for net in [run[0][1].left] + [finger.right for _, finger in run]:
                counts[net] = counts.get(net, 0) + 1
    gate_nets = {finger.gate for row in rows for _, finger in rows[row]}

    # Draw diffusion, gates and contacts, island by island
    spans = {}
    for row, diffusion in (("n", "ndiff"), ("p", "pdiff")):
        for run in runs[row]:
            first, finger = run[0]
            low = template.band_for(finger.model)[0]
            high = low + finger.width
            if high > template.band_for(finger.model)[1]:
                raise LayoutError(f"finger {finger.device}.{finger.index} is wider than its band")
            left = gates[first] - end
            last = run[-1][0]
            right_edge = gates[last] + template.channel_length + end
            cell.paint(diffusion, left, low, right_edge, high)
            for index, member in run:
                x0 = gates[index]
                cell.paint(template.magic_type(member.model), x0, low, x0 + template.channel_length, high)
                spans[(index, row)] = (low, high)

            # Contact each region that needs one
            cut_low, count = cut_column(template, low, high, template.diff_contact_end)
            cut_high = cut_low + cut + (count - 1) * template.cut_pitch
            places = [(gates[first] - template.gate_contact_gap - cut, finger.left)]
            for (index, member), _ in zip(run, run[1:]):
                places.append((gates[index] + template.channel_length + template.gate_contact_gap, member.right))
            places.append((gates[last] + template.channel_length + template.gate_contact_gap, run[-1][1].right))
            for position, (x0, net) in enumerate(places):
                inner = 0 < position < len(places) - 1
                if inner and not needs_contact(net, counts, gate_nets, ports):
                    continue
                cell.contact("ndc" if row == "n" else "pdc", x0, cut_low, rows=count)
                strip = (x0, cut_low - template.li_contact_end, x0 + cut, cut_high + template.li_contact_end)

                # Tie supplies straight to their rail
                railed = (row, net) in (("n", GROUND), ("p", POWER))
                if railed and row == "n":
                    strip = (x0, template.rail_cut_low, x0 + cut, strip[3])
                    rail_contact(cell, template, x0, top=False)
                elif railed:
                    strip = (x0, strip[1], x0 + cut, template.height - template.rail_cut_low)
                    rail_contact(cell, template, x0, top=True)
                cell.paint("li", *strip)
                shapes.append(Shape(net, strip, railed))

    # Draw poly and gate contacts
    uses = contact_rows(placement)
    contacted = contact_columns(uses)
    n_cut = template.gate_cut(template.n_contact_row)
    p_cut = template.gate_cut(template.p_contact_row)
    for index, (column, (n_gate, p_gate)) in enumerate(zip(columns, uses)):
        x0 = gates[index]
        x1 = x0 + template.channel_length
        pads = []
        if n_gate is not None and (0, index) in contacted:
            pads.append((n_gate, n_cut))
        if p_gate is not None and (1, index) in contacted:
            pads.append((p_gate, p_cut))
        n_span = spans.get((index, "n"))
        p_span = spans.get((index, "p"))
        pad_end = template.poly_contact_end
        if n_gate is not None and p_gate is not None and n_gate != p_gate:
            # Cut the poly in the channel between the two contacts
            cell.paint("poly", x0, n_span[0] - template.poly_endcap, x1, n_cut + cut + pad_end)
            cell.paint("poly", x0, p_cut - pad_end, x1, p_span[1] + template.poly_endcap)
        else:
            # Run the poly from the lowest finger or contact to the highest
            bottom = n_span[0] - template.poly_endcap if n_span else n_cut - pad_end
            top = p_span[1] + template.poly_endcap if p_span else p_cut + cut + pad_end
            if n_span and not p_span and n_gate is not None:
                top = n_cut + cut + pad_end
            if p_span and not n_span and p_gate is not None:
                bottom = p_cut - pad_end
            cell.paint("poly", x0, bottom, x1, top)
        for net, cut_low in pads:
            cut_left = x0 + (template.channel_length - cut) // 2
            enclosure = template.poly_contact_enclosure
            cell.paint("poly", cut_left - enclosure, cut_low - pad_end, cut_left + cut + enclosure, cut_low + cut + pad_end)
            cell.contact("pc", cut_left, cut_low)
            # Cover the routing grid's square of this row too, a unit off the cut on the p row
            row_y = template.n_contact_row if cut_low == n_cut else template.p_contact_row
            grid_low = row_y - cut // 2
            pad = (
                cut_left - template.li_contact_end,
                min(cut_low, grid_low),
                cut_left + cut + template.li_contact_end,
                max(cut_low, grid_low) + cut,
            )
            cell.paint("li", *pad)
            shapes.append(Shape(net, pad))

    join_bars(cell, template, gates, uses, n_cut, p_cut)

    # Route, and again with wider pin landings where a pin finds no crossing
    nets = {shape.net for shape in shapes}
    signals = [port for port in ports if port not in SUPPLIES]
    for wide in (False, True):
        routes, reserved, ties = route_cell(template, name, geometry, shapes, nets, signals, wide)
        wires = route_boxes(template, geometry, routes)
        stubs = rail_ties(template, geometry, routes, ties)
        for net, _, stub in stubs:
            wires.setdefault(net, []).append(stub)
        try:
            labels = pin_labels(template, geometry, signals, reserved, routes, shapes, wires)
            break
        except LayoutError:
            if wide:
                raise

    # Draw the wires, rail ties and pins
    paint_metal1(cell, template, geometry, routes)
    for net, top, stub in stubs:
        rail_contact(cell, template, stub[0], top=top)
        cell.paint("li", *stub)
    for port, box in labels.items():
        cell.label(port, "li", *box)

    # Close the gaps inside each net, which li.3 counts as spacing
    for net in sorted(wires):
        pieces = wires[net] + [shape.box for shape in shapes if shape.net == net]
        for box in closed(pieces, template.li_space):
            cell.paint("li", *box)
    return cell


def pin_labels(template, geometry, signals, reserved, routes, shapes, wires):
    """A label box for each signal pin on a track crossing, added to the pin's wires."""
    labels = {}
    for port in signals:
        if port in reserved:
            i, j, reach = reserved[port]
            box = pin_patch(template, geometry, i, j)
            if reach:
                wires.setdefault(port, []).append(cover(box, square(template, geometry, i, j - 1)))
        else:
            box = pin_box(template, geometry, port, routes, shapes, wires)
        wires.setdefault(port, []).append(box)
        labels[port] = box
    return labels


def contact_columns(uses):
    """One gate contact for each run of neighbouring columns with one net on one row, at its middle.

    The poly bar joins the rest, which leaves li1 free for the routes.
    """
    chosen = set()
    for row in (0, 1):
        run = []
        for index, use in enumerate(uses + [(None, None)]):
            net = use[row]
            if run and (net is None or uses[run[-1]][row] != net):
                chosen.add((row, run[(len(run) - 1) // 2]))
                run = []
            if net is not None:
                run.append(index)
    return chosen


def join_bars(cell, template, gates, uses, n_cut, p_cut):
    """Poly bars between neighbouring gates that share a net on one contact row."""
    for row, cut_low in ((0, n_cut), (1, p_cut)):
        for index in range(1, len(gates)):
            net = uses[index][row]
            if net is None or uses[index - 1][row] != net:
                continue
            left = gates[index - 1]
            end = template.poly_contact_end
            cell.paint("poly", left, cut_low - end, gates[index] + template.channel_length, cut_low + template.cut + end)


def square(template, geometry, i, j):
    x, y = geometry.x(i), geometry.y(j)
    half = template.cut // 2
    return (x - half, y - half, x - half + template.cut, y - half + template.cut)


def gap(first, second):
    """Separation of two boxes in x and in y, zero where they overlap in that direction."""
    return (max(0, second[0] - first[2], first[0] - second[2]), max(0, second[1] - first[3], first[1] - second[3]))


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def joinable(first, second, width):
    """Two boxes face each other over at least one wire's width, so their gap fills without a neck."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return across >= width or along >= width


def inside(point, box):
    return box[0] <= point[0] < box[2] and box[1] <= point[1] < box[3]


def near(first, second, space):
    dx, dy = gap(first, second)
    return dx < space and dy < space


def route_cell(template, name, geometry, shapes, nets, pins=(), wide=False):
    """Terminals and blockages of the fixed shapes on the router's grid, then the routes.

    Each pin takes a point of its own shapes on a track, and the point below it too,
    because the pin's landing reaches a unit under the grid's square. With wide, a pin
    may also take a point one row above its shapes, and a point below that only its
    own shapes crowd.
    """
    columns = (geometry.width - geometry.grid_x) // geometry.step_x + 1
    rows = (template.height - geometry.grid_y) // geometry.step_y + 1
    grid = route.Grid(columns, rows)
    space = template.li_space
    owned = {net: set() for net in nets}
    blocked = {"li": set(), "m1": set()}

    # Sort each point into owned, blocked or free
    edge = -(-space // 2)
    for i in range(columns):
        for j in range(rows):
            # Keep half the spacing from every side, where a neighbour's li1 mirrors this cell's
            box = square(template, geometry, i, j)
            if min(box[0], box[1], geometry.width - box[2], template.height - box[3]) < edge:
                blocked["li"].add((i, j))
                continue
            # A point near the shapes of one net alone is that net's, where a full-width piece can join them
            close = [shape for shape in shapes if near(box, shape.box, space)]
            if not close:
                continue
            if len({shape.net for shape in close}) == 1 and all(joinable(box, shape.box, template.cut) for shape in close):
                owned[close[0].net].add((i, j))
            else:
                blocked["li"].add((i, j))

    # Keep x neighbours of two nets apart by blocking the one that holds no shape's centre
    def held(net, point):
        centre = (geometry.x(point[0]), geometry.y(point[1]))
        return any(shape.net == net and inside(centre, shape.box) for shape in shapes)

    owner = {point: net for net, points in owned.items() for point in points}
    for (i, j), net in sorted(owner.items()):
        other = owner.get((i + 1, j))
        if other is None or other == net:
            continue
        for point, holder in (((i, j), net), ((i + 1, j), other)):
            if not held(holder, point):
                owned[holder].discard(point)
                blocked["li"].add(point)

    # Group each net's points by the shape that they touch, one group for the shapes on a rail
    terminals = {}
    for net in nets:
        railed = set()
        terminals[net] = []
        for shape in shapes:
            if shape.net != net:
                continue
            points = {point for point in owned[net] if inside((geometry.x(point[0]), geometry.y(point[1])), shape.box)}
            if not points:
                raise LayoutError(f"{name}: a shape of net {net} at {shape.box} has no free point of the routing grid")
            if shape.railed:
                railed |= points
            else:
                terminals[net].append(points)
        if railed:
            terminals[net].append(railed)

    # Give a supply that has no shape on its rail the grid row nearest the rail
    ties = {}
    owner = {point: net for net, points in owned.items() for point in points}
    inner_rows = [j for j in range(rows) if edge <= square(template, geometry, 0, j)[1] <= template.height - edge - template.cut]
    for net, j in ((GROUND, inner_rows[0]), (POWER, inner_rows[-1])):
        if not terminals.get(net) or any(shape.railed for shape in shapes if shape.net == net):
            continue
        points = {
            (i, j)
            for i in range(columns)
            if (i, j) not in blocked["li"]
            and owner.get((i, j), net) == net
            and square(template, geometry, i, j)[2] <= geometry.width - square(template, geometry, 0, j)[0]
        }
        if not points:
            raise LayoutError(f"{name}: net {net} finds no free point of the routing grid under its rail")
        terminals[net].append(points)
        owned[net] |= points
        ties[net] = points

    # Keep met1 off the rails and the cell sides
    for i in range(columns):
        for j in range(rows):
            left, bottom, right, top = via_pad(template, geometry, i, j)
            rail = template.rail_width // 2
            if (
                bottom - rail < template.metal1_space
                or template.height - rail - top < template.metal1_space
                or left < template.metal1_side
                or geometry.width - right < template.metal1_side
            ):
                blocked["m1"].add((i, j))

    # Reserve a landing for each pin before the routes take the room
    reserved = {}
    owner = {point: net for net, points in owned.items() for point in points}
    def crowded(pin, point):
        """A point of the grid lies near the cell's edge or near a shape of another net."""
        box = square(template, geometry, *point)
        if min(box[0], box[1], geometry.width - box[2], template.height - box[3]) < edge:
            return True
        return any(near(box, shape.box, space) for shape in shapes if shape.net != pin)

    for pin in pins:
        choices = []
        pin_shapes = [shape.box for shape in shapes if shape.net == pin]
        touching = [point for point in owned.get(pin, ()) if any(overlaps(square(template, geometry, *point), box) for box in pin_shapes)]

        # Land on the shapes, or one row above them where they hold no crossing
        for reach in (0, 1) if wide else (0,):
            for i, j in sorted((i, j + reach) for i, j in touching):
                below = (i, j - 1)
                if (geometry.x(i) - geometry.grid_x) % template.track_x_pitch or j == 0 or j >= rows:
                    continue
                if reach and (
                    crowded(pin, (i, j)) or any(owner.get((i + step, j), pin) != pin for step in (-1, 0, 1))
                ):
                    continue
                patch = pin_patch(template, geometry, i, j)
                if patch[0] < template.side_margin or patch[2] > geometry.width - template.side_margin:
                    continue
                # The landing reaches a unit into the point below, which only the pin's own shapes may crowd
                if crowded(pin, below) or owner.get(below, pin) != pin or (not wide and below in blocked["li"]):
                    continue
                if any(owner.get((i + step, j - 1), pin) != pin for step in (-1, 1)):
                    continue
                choices.append((reach, below in blocked["li"], abs(j - rows // 2), i, j))
        if choices:
            reach, _, _, i, j = min(choices)
            reserved[pin] = (i, j, reach)
            for point in ((i, j), (i, j - 1)):
                owned[pin].add(point)
                owner[point] = pin
                blocked["li"].discard(point)

            # Keep met1 off the landing's row, where the block router's via pad reaches 0.145 um each side
            for point in [(i, j), *route.offsets((i, j), route.SIDES)]:
                if 0 <= point[0] < columns and 0 <= point[1] < rows:
                    blocked["m1"].add(point)

    problem = {net: route.Net(terminals[net], owned[net]) for net in sorted(nets)}
    return route.route(grid, blocked, problem, cell=name), reserved, ties


def rail_ties(template, geometry, routes, ties):
    """Rail contacts of the routes that end under a rail, one for each run of neighbouring points."""
    boxes = []
    for net, points in sorted(ties.items()):
        found = routes.nets[net]
        used = sorted({point for pair in found.li_edges for point in pair if point in points})
        runs = []
        for point in used:
            if runs and point[0] == runs[-1][-1][0] + 1:
                runs[-1].append(point)
            else:
                runs.append([point])
        for run in runs:
            i, j = run[(len(run) - 1) // 2]
            left, bottom, right, top = square(template, geometry, i, j)
            if net == POWER:
                stub = (left, min(bottom, template.height - template.rail_cut_high), right, template.height - template.rail_cut_low)
            else:
                stub = (left, template.rail_cut_low, right, max(top, template.rail_cut_high))
            boxes.append((net, net == POWER, stub))
    return boxes


def via_pad(template, geometry, i, j):
    """met1 around an mcon: the least enclosure across, the end enclosure along y."""
    left, bottom, right, top = square(template, geometry, i, j)
    side, end = template.metal1_mcon_enclosure, template.metal1_mcon_end
    return (left - side, bottom - end, right + side, top + end)


def closed(boxes, space):
    """Boxes of one net's li1 with every gap and notch under the spacing filled."""
    # Work in half units, so that every gap up to one unit under the spacing closes
    region = klayout.Region()
    for box in boxes:
        region.insert(klayout.Box(*(2 * value for value in box)))
    grow = space - 1
    region = region.sized(grow, grow, 2).sized(-grow, -grow, 2).merged()
    result = []
    for polygon in region.decompose_convex_to_region().each():
        box = polygon.bbox()
        result.append((box.left // 2, box.bottom // 2, box.right // 2, box.top // 2))
    return result


def route_boxes(template, geometry, routes):
    """li1 boxes of each net's routes."""
    wires = {}
    for net, found in routes.nets.items():
        boxes = []
        edges = set(found.li_edges)
        points = {point for pair in edges for point in pair} | set(found.vias)

        # Join x neighbours of one net
        for i, j in points:
            if (i + 1, j) in points:
                edges.add(((i, j), (i + 1, j)))
        for i, j in points:
            boxes.append(square(template, geometry, i, j))
        for first, second in edges:
            a = square(template, geometry, *first)
            b = square(template, geometry, *second)
            boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
        wires[net] = boxes
    return wires


def paint_metal1(cell, template, geometry, routes):
    """met1 straps and their vias, each net's gaps under the spacing closed."""
    half = template.metal1_width // 2
    for found in routes.nets.values():
        boxes = []
        for i, j in found.m1:
            x, y = geometry.x(i), geometry.y(j)
            boxes.append((x - half, y - half, x + half, y + half))
        for first, second in found.m1_edges:
            (x0, y0), (x1, y1) = (geometry.x(first[0]), geometry.y(first[1])), (geometry.x(second[0]), geometry.y(second[1]))
            boxes.append((min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
        for i, j in found.vias:
            cell.contact("viali", *square(template, geometry, i, j)[:2])
            boxes.append(via_pad(template, geometry, i, j))
        for box in closed(boxes, template.metal1_space) if boxes else []:
            cell.paint("metal1", *box)


def pin_patch(template, geometry, i, j):
    """The grid's square at a point, widened over the landing of the track beside it."""
    box = square(template, geometry, i, j)
    track = geometry.x(i) - (geometry.grid_x - template.track_x_origin)
    patch = landing(template, track, geometry.y(j))
    return (min(box[0], patch[0]), min(box[1], patch[1]), max(box[2], patch[2]), max(box[3], patch[3]))


def pin_box(template, geometry, net, routes, shapes, wires):
    """A patch of the net's li1 over a track crossing, clear of every other net."""
    found = routes.nets.get(net)
    points = {point for pair in found.li_edges for point in pair} | set(found.vias) if found else set()
    for shape in shapes:
        if shape.net == net:
            points |= {
                (i, j)
                for i in range(0, (geometry.width - geometry.grid_x) // geometry.step_x + 1)
                for j in range(0, (template.height - geometry.grid_y) // geometry.step_y + 1)
                if overlaps(square(template, geometry, i, j), shape.box)
            }
    others = [shape.box for shape in shapes if shape.net != net]
    others += [box for other, boxes in wires.items() if other != net for box in boxes]

    # Try points on tracks, inner rows first
    candidates = []
    for i, j in points:
        x, y = geometry.x(i), geometry.y(j)
        track = x - (geometry.grid_x - template.track_x_origin)
        if (track - template.track_x_origin) % template.track_x_pitch:
            continue
        box = square(template, geometry, i, j)
        patch = landing(template, track, y)
        patch = (min(box[0], patch[0]), min(box[1], patch[1]), max(box[2], patch[2]), max(box[3], patch[3]))
        if patch[0] < template.side_margin or patch[2] > geometry.width - template.side_margin:
            continue
        if any(near(patch, other, template.li_space) for other in others):
            continue
        candidates.append((abs(j - 7), i, j, patch))
    if not candidates:
        raise LayoutError(f"pin {net} finds no track crossing on its own li1")
    return min(candidates)[3]
