# Frame, tap and shared layout pieces

from . import units
from .errors import UnfoldError
from .magfile import Cell, Use

RAIL_LABEL = 10


class LayoutError(UnfoldError):
    pass


def new_cell(template, name):
    return Cell(name, cut=template.cut, cut_pitch=template.cut_pitch)


# Frames are written beside the cells, so no cell may take a frame's name
FRAME_PREFIX = "unfold15t_frame_"


def frame_name(sites):
    return f"{FRAME_PREFIX}{sites}"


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


def filler(template, name, sites):
    """Frame, rails, bodies and their labels, with no device."""
    width = sites * template.site_width
    cell = new_cell(template, name)
    place_frame(cell, template, sites)
    rails_and_bodies(cell, template, width)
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
