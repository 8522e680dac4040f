# Template rule table

import dataclasses
import tomllib
from pathlib import Path

from . import kit, units
from .errors import UnfoldError

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# Kinds: a length lies on the 0.01 um grid and is held in 0.01 um units
SCHEMA = {
    "cell": {"name": "name", "height": "length", "track_pitch": "length", "site_width": "length"},
    "rails": {"width": "length", "cut_low": "length", "cut_high": "length"},
    "tracks": {"x_origin": "length", "x_pitch": "length", "y_origin": "length", "y_pitch": "length"},
    "rows": {
        "row_line": "length",
        "n_band_low": "length",
        "n_band_high": "length",
        "lvt_band_low": "length",
        "channel_low": "length",
        "channel_high": "length",
        "n_contact_row": "length",
        "p_contact_row": "length",
        "p_band_low": "length",
        "p_band_high": "length",
        "side_margin": "length",
    },
    "devices": {
        "gate_pitch": "length",
        "channel_length": "length",
        "least_finger": "length",
        "pass": "name",
        "restoring": "name",
        "pull_up": "name",
        "magic": "map",
    },
    "taps": {"cell": "name", "pitch": "length"},
    "fillers": {"cells": "sites"},
    "rules": {
        "cut": "length",
        "cut_pitch": "length",
        "diff_contact_end": "length",
        "diff_contact_side": "length",
        "gate_contact_gap": "length",
        "li_contact_end": "length",
        "li_space": "length",
        "poly_contact_enclosure": "length",
        "poly_contact_end": "length",
        "poly_space": "length",
        "poly_endcap": "length",
        "poly_contact_to_diff": "length",
        "poly_contact_to_pdiff": "length",
        "tap_contact_end": "length",
        "nwell_overhang": "length",
        "psdm_to_poly_contact": "length",
        "psdm_enclosure": "length",
        "nsdm_enclosure": "length",
        "implant_width": "length",
        "implant_space": "length",
        "lvtn_enclosure": "length",
        "lvtn_space": "length",
        "npc_enclosure": "length",
        "npc_space": "length",
        "metal1_width": "length",
        "metal1_space": "length",
        "metal1_side": "length",
        "metal1_mcon_enclosure": "length",
        "metal1_mcon_end": "length",
    },
}


# Lengths that may be zero: coordinates rather than sizes
COORDINATES = {("tracks", "x_origin"), ("tracks", "y_origin")}


class TemplateError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Template:
    name: str
    height: int
    track_pitch: int
    site_width: int
    rail_width: int
    rail_cut_low: int
    rail_cut_high: int
    track_x_origin: int
    track_x_pitch: int
    track_y_origin: int
    track_y_pitch: int
    row_line: int
    n_band_low: int
    n_band_high: int
    lvt_band_low: int
    channel_low: int
    channel_high: int
    n_contact_row: int
    p_contact_row: int
    p_band_low: int
    p_band_high: int
    side_margin: int
    gate_pitch: int
    channel_length: int
    least_finger: int
    pass_device: str
    restoring_device: str
    pull_up_device: str
    magic_types: dict
    tap_cell: str
    tap_pitch: int
    fillers: dict
    cut: int
    cut_pitch: int
    diff_contact_end: int
    diff_contact_side: int
    gate_contact_gap: int
    li_contact_end: int
    li_space: int
    poly_contact_enclosure: int
    poly_contact_end: int
    poly_space: int
    poly_endcap: int
    poly_contact_to_diff: int
    poly_contact_to_pdiff: int
    tap_contact_end: int
    nwell_overhang: int
    psdm_to_poly_contact: int
    psdm_enclosure: int
    nsdm_enclosure: int
    implant_width: int
    implant_space: int
    lvtn_enclosure: int
    lvtn_space: int
    npc_enclosure: int
    npc_space: int
    metal1_width: int
    metal1_space: int
    metal1_side: int
    metal1_mcon_enclosure: int
    metal1_mcon_end: int

    @property
    def n_band(self):
        return self.n_band_high - self.n_band_low

    @property
    def lvt_band(self):
        return self.n_band_high - self.lvt_band_low

    @property
    def p_band(self):
        return self.p_band_high - self.p_band_low

    def gate_cut(self, row):
        """Bottom of a gate contact cut on a contact row.

        A 0.17 um cut cannot be centred on a row at y = 1.53 or 2.21 um on the
        0.01 um grid, so it is moved 0.005 um towards the row line.
        """
        low = row - self.cut // 2 - 1
        return low if row > self.row_line else low + 1

    @property
    def psdm_low(self):
        """Lower PSDM edge of a logic cell, clear of the p gate contacts."""
        return self.gate_cut(self.p_contact_row) + self.cut + self.psdm_to_poly_contact

    def band_for(self, model):
        """Diffusion band (low, high) in 0.01 um units for a kit device."""
        if model == self.pass_device:
            return self.lvt_band_low, self.n_band_high
        if model == self.restoring_device:
            return self.n_band_low, self.n_band_high
        if model == self.pull_up_device:
            return self.p_band_low, self.p_band_high
        raise TemplateError(f"device {model} has no band in template {self.name}")

    @property
    def max_width(self):
        """Widest cell that fits between two taps.

        Taps are one-site cells at most taps.pitch apart, so a cell is at most
        tap_pitch - site_width wide, in whole sites.
        """
        return (self.tap_pitch - self.site_width) // self.site_width * self.site_width

    @property
    def max_columns(self):
        """Most gate columns of a cell that fits between two taps.

        A cell of C columns without breaks is drawn
        2 * side_margin + 2 * diff_contact_side + cut + gate_pitch * C wide.
        """
        fixed = 2 * self.side_margin + 2 * self.diff_contact_side + self.cut
        return max(0, (self.max_width - fixed) // self.gate_pitch)

    def magic_type(self, model):
        try:
            return self.magic_types[model]
        except KeyError:
            raise TemplateError(f"device {model} has no Magic type in template {self.name}") from None


FIELDS = {
    ("cell", "name"): "name",
    ("cell", "height"): "height",
    ("cell", "track_pitch"): "track_pitch",
    ("cell", "site_width"): "site_width",
    ("rails", "width"): "rail_width",
    ("rails", "cut_low"): "rail_cut_low",
    ("rails", "cut_high"): "rail_cut_high",
    ("tracks", "x_origin"): "track_x_origin",
    ("tracks", "x_pitch"): "track_x_pitch",
    ("tracks", "y_origin"): "track_y_origin",
    ("tracks", "y_pitch"): "track_y_pitch",
    ("devices", "pass"): "pass_device",
    ("devices", "restoring"): "restoring_device",
    ("devices", "pull_up"): "pull_up_device",
    ("devices", "magic"): "magic_types",
    ("taps", "cell"): "tap_cell",
    ("taps", "pitch"): "tap_pitch",
    ("fillers", "cells"): "fillers",
}


def to_units(key, value):
    """Length in um to whole 0.01 um units, refusing values off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{key}: {value!r} is not a length")
    whole = units.from_um(value)
    if whole is None:
        raise TemplateError(f"{key}: {value} um is off the 0.01 um grid")
    if whole < 0:
        raise TemplateError(f"{key}: {value} um is negative")
    return whole


def check_value(key, kind, value):
    if kind == "length":
        return to_units(key, value)
    if kind == "sites":
        if not isinstance(value, dict) or not value:
            raise TemplateError(f"{key}: {value!r} is not a table of cells and their widths in sites")
        for name, sites in value.items():
            if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
                raise TemplateError(f"{key}: {name} = {sites!r} is not a whole number of sites")
        return dict(value)
    if kind == "name":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{key}: {value!r} is not a name")
        return value
    if not isinstance(value, dict) or not all(isinstance(v, str) for v in value.values()):
        raise TemplateError(f"{key}: {value!r} is not a table of names")
    return dict(value)


def parse(text, source="template"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise TemplateError(f"{source}: {exc}") from None

    # Check tables and keys
    values = {}
    for table, entries in data.items():
        if table not in SCHEMA:
            raise TemplateError(f"{source}: unknown table [{table}]")
        if not isinstance(entries, dict):
            raise TemplateError(f"{source}: {table} is not a table")
        for key, value in entries.items():
            if key not in SCHEMA[table]:
                raise TemplateError(f"{source}: unknown key {table}.{key}")
            kind = SCHEMA[table][key]
            field = FIELDS.get((table, key), key)
            values[field] = check_value(f"{source}: {table}.{key}", kind, value)
            if kind == "length" and (table, key) not in COORDINATES and values[field] == 0:
                raise TemplateError(f"{source}: {table}.{key}: {value} um is not a positive length")
    for table, entries in SCHEMA.items():
        for key in entries:
            if FIELDS.get((table, key), key) not in values:
                raise TemplateError(f"{source}: missing key {table}.{key}")

    template = Template(**values)
    check_rows(template, source)
    return template


def check_rows(template, source):
    """Keep the bands, rows and rails in their order inside the cell."""
    order = [
        ("rows.n_band_low", template.n_band_low),
        ("rows.lvt_band_low", template.lvt_band_low),
        ("rows.n_band_high", template.n_band_high),
        ("rows.n_contact_row", template.n_contact_row),
        ("rows.row_line", template.row_line),
        ("rows.p_contact_row", template.p_contact_row),
        ("rows.p_band_low", template.p_band_low),
        ("rows.p_band_high", template.p_band_high),
        ("cell.height", template.height),
    ]
    for (low_key, low), (high_key, high) in zip(order, order[1:]):
        if low >= high:
            raise TemplateError(f"{source}: {low_key} must lie below {high_key}")
    if template.channel_low != template.n_band_high or template.channel_high != template.p_band_low:
        raise TemplateError(f"{source}: rows.channel_low and rows.channel_high must meet the bands")
    if template.height % template.track_pitch:
        raise TemplateError(f"{source}: cell.height is not a whole number of tracks")
    if not template.rail_cut_low < template.rail_cut_high <= template.rail_width // 2:
        raise TemplateError(f"{source}: rails.cut_low and rails.cut_high must lie inside the rail")
    for model in (template.pass_device, template.restoring_device, template.pull_up_device):
        if model not in template.magic_types:
            raise TemplateError(f"{source}: devices.magic has no type for {model}")
    for model, name in template.magic_types.items():
        if kit.magic_type(name) not in kit.MAGIC_DEVICE_TYPES:
            raise TemplateError(f'{source}: devices.magic."{model}": {name} is not a Magic device type')
    for problem in channel_problems(template):
        raise TemplateError(f"{source}: {problem}")


def channel_problems(template):
    """Rule gaps of the gate channel, the p implant edge and the lvt band."""
    n_cut = template.gate_cut(template.n_contact_row)
    p_cut = template.gate_cut(template.p_contact_row)
    gaps = [
        ("n gate contact to n diffusion", n_cut - template.n_band_high, template.poly_contact_to_diff),
        ("p gate contact to p diffusion", template.p_band_low - (p_cut + template.cut), template.poly_contact_to_pdiff),
        (
            "n gate contact to p gate contact",
            p_cut - (n_cut + template.cut),
            2 * template.poly_contact_enclosure + template.poly_space,
        ),
        ("PSDM edge to p diffusion", template.p_band_low - template.psdm_low, template.psdm_enclosure),
        (
            "LVTN of an lvt gate to the cell edge",
            template.lvt_band_low - template.lvtn_enclosure,
            -(-template.lvtn_space // 2),
        ),
    ]
    return [
        f"{what} is {units.text(gap)}, under {units.text(least)}" for what, gap, least in gaps if gap < least
    ]


def load(name="unfold15t", folder=TEMPLATES):
    path = Path(folder) / f"{name}.toml"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as exc:
        raise TemplateError(f"{path}: {exc.strerror}") from None
    except UnicodeDecodeError as exc:
        raise TemplateError(f"{path}: not UTF-8 text, byte {exc.start} is {exc.object[exc.start]:#04x}") from None
    return parse(text, str(path))


def flow_settings(template):
    """Tcl settings of the block flow that the template owns, lengths in um."""
    values = {
        "site": template.name,
        "site_width": units.to_um(template.site_width),
        "rail_width": units.to_um(template.rail_width),
        "tap_cell": template.tap_cell,
        "fillers": "{" + " ".join(sorted(template.fillers, key=lambda name: -template.fillers[name])) + "}",
        # tapcell puts taps twice its distance apart in a row
        "tap_distance": units.to_um(template.tap_pitch) / 2,
    }
    return "".join(f"set {key} {value}\n" for key, value in values.items())


if __name__ == "__main__":
    print("# Written by python -m unfold_pass.template from the rule table", end="\n")
    print(flow_settings(load()), end="")
