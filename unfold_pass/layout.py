# Frame, inverter and tap layouts

from . import units
from .errors import UnfoldError
from .magfile import Cell, Use
from .tracks import cover, landing, nearest_track, tracks

RAIL_LABEL = 10


class LayoutError(UnfoldError):
    pass


def new_cell(template, name):
    return Cell(name, cut=template.cut, cut_pitch=template.cut_pitch)


def frame_name(sites):
    return f"unfold15t_frame_{sites}"


def frame(template, sites):
    """Rails and nwell shared by every cell of this width."""
    width = sites * template.site_width
    half = template.rail_width // 2
    cell = new_cell(template, frame_name(sites))
    cell.paint("metal1", 0, -half, width, half)
    cell.paint("metal1", 0, template.height - half, width, template.height + half)
    cell.paint("nwell", -template.nwell_overhang, template.row_line, width + template.nwell_overhang, template.height + template.nwell_overhang)
    return cell


def place_frame(cell, template, sites):
    width = sites * template.site_width
    cell.uses.append(Use(frame_name(sites), "frame_0", (0, 0, width, template.height)))
    cell.bbox = (0, 0, width, template.height)


def rail_contact(cell, template, x0, top):
    """One mcon 0.10 to 0.27 um inside the edge, at the end of an li1 stub.

    The stub stops at the cut rather than at the edge: stubs that met a flipped
    neighbour's at the edge, offset in x, left li1 slivers under li.1.
    """
    low, high = template.rail_cut_low, template.rail_cut_high
    if top:
        cell.contact("viali", x0, template.height - high)
    else:
        cell.contact("viali", x0, low)


def rails_and_bodies(cell, template, width, bodies=True):
    """Own patches under the supply and body labels."""
    half = template.rail_width // 2
    cell.paint("metal1", 0, -half, width, half)
    cell.paint("metal1", 0, template.height - half, width, template.height + half)
    cell.label("VGND", "metal1", 0, -half, RAIL_LABEL, half)
    cell.label("VPWR", "metal1", 0, template.height - half, RAIL_LABEL, template.height + half)
    cell.paint("pwell", 0, 0, width, template.row_line)
    cell.paint("nwell", 0, template.row_line, width, template.height)
    if bodies:
        cell.label("VNB", "pwell", 0, 0, width, template.row_line)
        cell.label("VPB", "nwell", 0, template.row_line, width, template.height)


def cut_column(template, low, high, end):
    """Bottom and count of the tallest centred column of cuts in a diffusion span."""
    room = high - low - 2 * end
    count = 1 + max(0, (room - template.cut) // template.cut_pitch)
    if room < template.cut:
        raise LayoutError(f"diffusion of {units.text(high - low)} holds no contact")
    height = template.cut + (count - 1) * template.cut_pitch
    return low + (high - low - height) // 2, count


def column_nets(fingers):
    """Net of each contact column, from the left terminal of the first finger to the right one of the last."""
    nets = [fingers[0].left]
    for first, second in zip(fingers, fingers[1:]):
        if first.right != second.left:
            raise LayoutError(f"fingers {first.device}.{first.index} and {second.device}.{second.index} share no diffusion")
        nets.append(first.right)
    nets.append(fingers[-1].right)
    return nets


def inverter(template, name, placement, ground, power):
    """One inverter stage: shared-gate columns, sources to the rails, drains joined on li1."""
    if not placement.columns or any(column.n is None or column.p is None for column in placement.columns):
        raise LayoutError("every column of an inverter holds an n and a p finger")
    n_fingers = [column.n for column in placement.columns]
    p_fingers = [column.p for column in placement.columns]
    columns = len(n_fingers)
    if columns > template.max_columns:
        raise LayoutError(f"{columns} columns are more than the {template.max_columns} that a cell between taps holds")
    gates = {finger.gate for finger in n_fingers + p_fingers}
    if len(gates) != 1:
        raise LayoutError(f"the simple path draws one shared gate, not {sorted(gates)}")
    gate = gates.pop()
    n_nets = column_nets(n_fingers)
    p_nets = column_nets(p_fingers)
    outputs = {net for net in n_nets + p_nets if net not in (ground, power)}
    if len(outputs) != 1:
        raise LayoutError(f"the simple path draws one output net, not {sorted(outputs)}")
    output = outputs.pop()

    # A step in shared diffusion lies within 0.31 um of two gates, where poly.7 wants 0.25 um from each
    for row in (n_fingers, p_fingers):
        for left, right in zip(row, row[1:]):
            if left.width != right.width:
                raise LayoutError(
                    f"fingers {left.device}.{left.index} and {right.device}.{right.index} differ in width "
                    "and cannot share diffusion without breaking poly.7"
                )

    pitch = template.gate_pitch
    margin = template.side_margin
    contact_left = margin + template.diff_contact_side
    gate_left = contact_left + template.cut + template.gate_contact_gap
    diff_right = contact_left + pitch * columns + template.cut + template.diff_contact_side
    sites = -(-(diff_right + margin) // template.site_width)
    width = sites * template.site_width

    cell = new_cell(template, name)
    place_frame(cell, template, sites)
    rails_and_bodies(cell, template, width)

    # Diffusion and gates, finger by finger, each from the bottom of its band
    n_low = template.band_for(n_fingers[0].model)[0]
    p_low = template.band_for(p_fingers[0].model)[0]
    if any(template.band_for(finger.model)[0] != n_low for finger in n_fingers):
        raise LayoutError(f"the simple path draws one n flavour")
    gate_top = p_low + max(finger.width for finger in p_fingers) + template.poly_endcap
    for index, (n_finger, p_finger) in enumerate(zip(n_fingers, p_fingers)):
        x0 = gate_left + pitch * index
        x1 = x0 + template.channel_length
        left = x0 - template.gate_contact_gap - template.cut - template.diff_contact_side
        right = x1 + template.gate_contact_gap + template.cut + template.diff_contact_side
        for finger, diff in ((n_finger, "ndiff"), (p_finger, "pdiff")):
            low, high = template.band_for(finger.model)
            if low + finger.width > high:
                raise LayoutError(f"finger {finger.device}.{finger.index} is wider than its band")
            cell.paint(diff, left, low, right, low + finger.width)
            cell.paint(template.magic_type(finger.model), x0, low, x1, low + finger.width)
        cell.paint("poly", x0, n_low - template.poly_endcap, x1, gate_top)

    # Diffusion contacts and their wiring
    gate_cut = template.gate_cut(template.n_contact_row)
    gate_patch = (gate_cut - template.li_contact_end, gate_cut + template.cut + template.li_contact_end)
    bar_low = gate_patch[1] + template.li_space
    output_columns = []
    gate_columns = []
    for column in range(columns + 1):
        x0 = contact_left + pitch * column
        x1 = x0 + template.cut
        neighbours = [index for index in (column - 1, column) if 0 <= index < columns]
        n_height = min(n_fingers[index].width for index in neighbours)
        p_height = min(p_fingers[index].width for index in neighbours)
        n_cut, n_count = cut_column(template, n_low, n_low + n_height, template.diff_contact_end)
        p_cut, p_count = cut_column(template, p_low, p_low + p_height, template.diff_contact_end)
        n_top = n_cut + template.cut + (n_count - 1) * template.cut_pitch
        p_top = p_cut + template.cut + (p_count - 1) * template.cut_pitch
        cell.contact("ndc", x0, n_cut, rows=n_count)
        cell.contact("pdc", x0, p_cut, rows=p_count)
        n_net, p_net = n_nets[column], p_nets[column]
        if n_net == ground:
            cell.paint("li", x0, template.rail_cut_low, x1, n_top + template.li_contact_end)
            rail_contact(cell, template, x0, top=False)
        if p_net == power:
            cell.paint("li", x0, p_cut - template.li_contact_end, x1, template.height - template.rail_cut_low)
            rail_contact(cell, template, x0, top=True)
        if n_net == output and p_net == output:
            cell.paint("li", x0, n_cut - template.li_contact_end, x1, p_top + template.li_contact_end)
            output_columns.append(column)
        elif n_net == ground and p_net == power:
            gate_columns.append(column)
        else:
            raise LayoutError(f"column {column} joins {n_net} and {p_net}, which the simple path cannot draw")

    # Gate bar and input contact, on an inner source column where there is one
    inside = [column for column in gate_columns if 0 < column < columns] or gate_columns
    column = inside[(len(inside) - 1) // 2]
    x0 = contact_left + pitch * column
    gate_right = gate_left + pitch * (columns - 1) + template.channel_length
    bar = (gate_cut - template.poly_contact_enclosure, gate_cut + template.cut + template.poly_contact_enclosure)
    cell.paint("poly", gate_left, bar[0], gate_right, bar[1])

    # An end column's contact moves in so that its NPC keeps half of npc.2 from the side,
    # and its poly pad takes licon.8a's end in y and reaches the nearest gate
    if column in (0, columns):
        room = template.npc_enclosure + -(-template.npc_space // 2)
        x0 = max(x0, room) if column == 0 else min(x0, width - room - template.cut)
        pad_left = x0 - template.poly_contact_enclosure
        pad_right = x0 + template.cut + template.poly_contact_enclosure
        if column == 0:
            pad_right = max(pad_right, gate_left)
        else:
            pad_left = min(pad_left, gate_right)
        cell.paint(
            "poly",
            pad_left,
            gate_cut - template.poly_contact_end,
            pad_right,
            gate_cut + template.cut + template.poly_contact_end,
        )
    cell.contact("pc", x0, gate_cut)
    track = nearest_track(template, x0 + template.cut // 2)
    patch = cover((x0, gate_patch[0], x0 + template.cut, gate_patch[1]), landing(template, track, template.n_contact_row))
    cell.paint("li", *patch)
    cell.label(gate, "li", *patch)

    # Output bar over the drains
    first = contact_left + pitch * output_columns[0]
    last = contact_left + pitch * output_columns[-1] + template.cut
    bar_high = template.gate_cut(template.p_contact_row) + template.cut
    track = next(track for track in tracks(template, width) if first <= landing(template, track, 0)[0])
    patch = cover((first, bar_low, last, bar_high), landing(template, track, template.p_contact_row))
    cell.paint("li", *patch)
    cell.label(output, "li", *patch)
    return cell


def tap(template, name):
    """Well tap: p tap to VGND near the bottom, n tap to VPWR near the top."""
    width = template.site_width
    margin = template.side_margin
    cell = new_cell(template, name)
    place_frame(cell, template, 1)
    rails_and_bodies(cell, template, width, bodies=False)

    x0 = margin
    x1 = x0 + template.cut
    cuts = 2
    height = template.cut + (cuts - 1) * template.cut_pitch + 2 * template.tap_contact_end
    p_low = template.implant_width + template.psdm_enclosure
    n_high = template.height - template.implant_width - template.nsdm_enclosure
    cell.paint("ptap", x0, p_low, x1, p_low + height)
    cell.contact("ptapc", x0, p_low + template.tap_contact_end, rows=cuts)
    cell.paint("li", x0, template.rail_cut_low, x1, p_low + height - template.tap_contact_end + template.li_contact_end)
    cell.paint("ntap", x0, n_high - height, x1, n_high)
    cell.contact("ntapc", x0, n_high - height + template.tap_contact_end, rows=cuts)
    cell.paint("li", x0, n_high - height + template.tap_contact_end - template.li_contact_end, x1, template.height - template.rail_cut_low)
    rail_contact(cell, template, x0, top=False)
    rail_contact(cell, template, x0, top=True)
    return cell
