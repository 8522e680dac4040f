# Frame, inverter and tap layouts

from .magfile import CUT, Cell, Use

# Kit rules used here, in 0.01 um
LICON_DIFF_END = 6
LICON_DIFF_SIDE = 4
LICON_GATE = 7
LICON_PITCH = 34
LI_LICON_END = 8
POLY_LICON = 5
POLY_ENDCAP = 13
TAP_LICON_END = 12
NWELL_OVERHANG = 19
LI_SPACE = 17
RAIL_LABEL = 10


def frame_name(sites):
    return f"unfold15t_frame_{sites}"


def frame(template, sites):
    """Rails and nwell shared by every cell of this width."""
    width = sites * template.site_width
    half = template.rail_width // 2
    cell = Cell(frame_name(sites))
    cell.paint("metal1", 0, -half, width, half)
    cell.paint("metal1", 0, template.height - half, width, template.height + half)
    cell.paint("nwell", -NWELL_OVERHANG, template.row_line, width + NWELL_OVERHANG, template.height + NWELL_OVERHANG)
    return cell


def place_frame(cell, template, sites):
    width = sites * template.site_width
    cell.uses.append(Use(frame_name(sites), "frame_0", (0, 0, width, template.height)))
    cell.properties["FIXED_BBOX"] = f"0 0 {width} {template.height}"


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


def cut_column(low, high, end):
    """Bottom and height of the tallest centred column of cuts in a diffusion span."""
    room = high - low - 2 * end
    count = 1 + max(0, (room - CUT) // LICON_PITCH)
    if room < CUT:
        raise ValueError(f"diffusion of {high - low} units holds no contact")
    height = CUT + (count - 1) * LICON_PITCH
    return low + (high - low - height) // 2, count


def row_cut(template, row):
    """A gate contact cut near its row centre, moved half a unit towards the row line."""
    low = row - CUT // 2 - 1
    if row > template.row_line:
        return low
    return low + 1


def column_nets(fingers):
    """Net of each contact column: finger k runs from its source on the left to its drain on the right."""
    nets = [fingers[0].source]
    for left, right in zip(fingers, fingers[1:]):
        if left.drain != right.source:
            raise ValueError(f"fingers {left.device}.{left.index} and {right.device}.{right.index} share no diffusion")
        nets.append(left.drain)
    nets.append(fingers[-1].drain)
    return nets


def inverter(template, name, n_fingers, p_fingers, ground, power):
    """One inverter stage: shared-gate columns, sources to the rails, drains joined on li1."""
    if len(n_fingers) != len(p_fingers) or not n_fingers:
        raise ValueError(f"{name}: n and p fingers do not pair into columns")
    columns = len(n_fingers)
    gates = {finger.gate for finger in n_fingers + p_fingers}
    if len(gates) != 1:
        raise ValueError(f"{name}: the simple path draws one shared gate, not {sorted(gates)}")
    gate = gates.pop()
    n_nets = column_nets(n_fingers)
    p_nets = column_nets(p_fingers)
    outputs = {net for net in n_nets + p_nets if net not in (ground, power)}
    if len(outputs) != 1:
        raise ValueError(f"{name}: the simple path draws one output net, not {sorted(outputs)}")
    output = outputs.pop()

    pitch = template.gate_pitch
    margin = template.side_margin
    contact_left = margin + LICON_DIFF_SIDE
    gate_left = contact_left + CUT + LICON_GATE
    diff_right = contact_left + pitch * columns + CUT + LICON_DIFF_SIDE
    sites = -(-(diff_right + margin) // template.site_width)
    width = sites * template.site_width

    cell = Cell(name)
    place_frame(cell, template, sites)
    rails_and_bodies(cell, template, width)

    # Diffusion and gates, finger by finger
    n_low = template.n_band_low
    p_low = template.p_band_low
    gate_top = p_low + max(finger.width for finger in p_fingers) + POLY_ENDCAP
    for index, (n_finger, p_finger) in enumerate(zip(n_fingers, p_fingers)):
        x0 = gate_left + pitch * index
        x1 = x0 + template.channel_length
        left = x0 - LICON_GATE - CUT - LICON_DIFF_SIDE
        right = x1 + LICON_GATE + CUT + LICON_DIFF_SIDE
        for finger, low, band_high, fet, diff in (
            (n_finger, n_low, template.n_band_high, "scnfet", "ndiff"),
            (p_finger, p_low, template.p_band_high, "scpfet", "pdiff"),
        ):
            if low + finger.width > band_high:
                raise ValueError(f"{name}: finger {finger.device}.{finger.index} is wider than its band")
            cell.paint(diff, left, low, right, low + finger.width)
            cell.paint(fet, x0, low, x1, low + finger.width)
        cell.paint("poly", x0, n_low - POLY_ENDCAP, x1, gate_top)

    # Diffusion contacts and their wiring
    gate_cut = row_cut(template, template.n_contact_row)
    gate_patch = (gate_cut - LI_LICON_END, gate_cut + CUT + LI_LICON_END)
    bar_low = gate_patch[1] + LI_SPACE
    output_columns = []
    gate_columns = []
    for column in range(columns + 1):
        x0 = contact_left + pitch * column
        x1 = x0 + CUT
        neighbours = [index for index in (column - 1, column) if 0 <= index < columns]
        n_height = min(n_fingers[index].width for index in neighbours)
        p_height = min(p_fingers[index].width for index in neighbours)
        n_cut, n_count = cut_column(n_low, n_low + n_height, LICON_DIFF_END)
        p_cut, p_count = cut_column(p_low, p_low + p_height, LICON_DIFF_END)
        n_top = n_cut + CUT + (n_count - 1) * LICON_PITCH
        p_top = p_cut + CUT + (p_count - 1) * LICON_PITCH
        cell.contact("ndc", x0, n_cut, rows=n_count)
        cell.contact("pdc", x0, p_cut, rows=p_count)
        n_net, p_net = n_nets[column], p_nets[column]
        if n_net == ground:
            cell.paint("li", x0, template.rail_cut_low, x1, n_top + LI_LICON_END)
            rail_contact(cell, template, x0, top=False)
        if p_net == power:
            cell.paint("li", x0, p_cut - LI_LICON_END, x1, template.height - template.rail_cut_low)
            rail_contact(cell, template, x0, top=True)
        if n_net == output and p_net == output:
            cell.paint("li", x0, n_cut - LI_LICON_END, x1, p_top + LI_LICON_END)
            output_columns.append(column)
        elif n_net == ground and p_net == power:
            gate_columns.append(column)
        else:
            raise ValueError(f"{name}: column {column} joins {n_net} and {p_net}, which the simple path cannot draw")

    # Gate bar and input contact
    bar = (gate_cut - POLY_LICON, gate_cut + CUT + POLY_LICON)
    cell.paint("poly", gate_left, bar[0], gate_left + pitch * (columns - 1) + template.channel_length, bar[1])
    column = gate_columns[(len(gate_columns) - 1) // 2]
    x0 = contact_left + pitch * column
    cell.contact("pc", x0, gate_cut)
    cell.paint("li", x0, gate_patch[0], x0 + CUT, gate_patch[1])
    cell.label(gate, "li", x0, gate_patch[0], x0 + CUT, gate_patch[1])

    # Output bar over the drains
    first = contact_left + pitch * output_columns[0]
    last = contact_left + pitch * output_columns[-1] + CUT
    bar_high = row_cut(template, template.p_contact_row) + CUT
    cell.paint("li", first, bar_low, last, bar_high)
    cell.label(output, "li", first, bar_low, last, bar_high)
    return cell


def tap(template, name):
    """Well tap: p tap to VGND near the bottom, n tap to VPWR near the top."""
    width = template.site_width
    margin = template.side_margin
    cell = Cell(name)
    place_frame(cell, template, 1)
    rails_and_bodies(cell, template, width, bodies=False)

    x0 = margin
    x1 = x0 + CUT
    cuts = 2
    height = CUT + (cuts - 1) * LICON_PITCH + 2 * TAP_LICON_END
    p_low = template.n_band_low
    n_high = template.height - template.n_band_low
    cell.paint("ptap", x0, p_low, x1, p_low + height)
    cell.contact("ptapc", x0, p_low + TAP_LICON_END, rows=cuts)
    cell.paint("li", x0, template.rail_cut_low, x1, p_low + height - TAP_LICON_END + LI_LICON_END)
    cell.paint("ntap", x0, n_high - height, x1, n_high)
    cell.contact("ntapc", x0, n_high - height + TAP_LICON_END, rows=cuts)
    cell.paint("li", x0, n_high - height + TAP_LICON_END - LI_LICON_END, x1, template.height - template.rail_cut_low)
    rail_contact(cell, template, x0, top=False)
    rail_contact(cell, template, x0, top=True)
    return cell
