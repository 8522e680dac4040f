# Cell drawing tests

from pathlib import Path

import pytest

from unfold_pass import build, draw, place, route, template, tracks
from unfold_pass.fold import Finger
from unfold_pass.layout import LayoutError

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def rules():
    return template.load()


def finger(index, left, right, gate="A", model=N, width=83, device=None):
    device = device or ("XMP1" if model == P else "XMN1")
    bulk = "VPB" if model == P else "VNB"
    return Finger(device=device, index=index, width=width, model=model, left=left, gate=gate, right=right, bulk=bulk)


def inverter_columns(widths, p_widths):
    """Alternating inverter fingers of the given widths, sources on the rails."""
    columns = []
    for index, (width, p_width) in enumerate(zip(widths, p_widths)):
        ends = ("VGND", "Y") if index % 2 == 0 else ("Y", "VGND")
        p_ends = ("VPWR", "Y") if index % 2 == 0 else ("Y", "VPWR")
        columns.append(place.Column(finger(index, *ends, width=width), finger(index, *p_ends, model=P, width=p_width)))
    return place.Placement(tuple(columns))


def boxes(cell, layer):
    return sorted((rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects if rect.layer == layer)


# Gate positions
def test_gates_one_pitch_apart(rules):
    # 0.14 + 0.04 + 0.17 + 0.07 = 0.42 um to the first gate, then 0.46 um
    gates = draw.gate_positions(rules, inverter_columns([83] * 3, [227] * 3))
    assert gates == [42, 88, 134]


def test_row_break_spreads_gates(rules):
    # 0.58 and 0.57 um cannot share diffusion: gate to gate at least 0.15 + 2 x (0.07 + 0.17 + 0.04) + 0.27 = 0.98 um,
    # so three pitches (1.38 um), which keeps contact columns on even grid columns
    gates = draw.gate_positions(rules, inverter_columns([58, 57], [167, 167]))
    assert gates == [42, 42 + 138]
    assert 15 + 2 * (7 + 17 + 4) + 27 == 98 <= 138


def test_unequal_fingers_drawn_with_a_break(rules):
    cell = draw.draw(rules, "UNEQUAL", inverter_columns([58, 57], [167, 166]), PORTS)
    gates = sorted((rect.x0, rect.y1 - rect.y0) for rect in cell.rects if rect.layer == "scnmos")
    assert [height for _, height in gates] == [58, 57]

    # Keep the two n diffusions 0.27 um apart (difftap.3)
    diffusions = boxes(cell, "ndiff")
    islands = [box for box in diffusions if box[1] == rules.n_band_low]
    print(islands)
    assert islands[1][0] - islands[0][2] >= 27


def test_clashing_contacts_spread_by_two_pitches(rules):
    # Two split columns whose n gates differ both take the n contact row
    first = place.Column(finger(0, "A", "Z", gate="S", model="sky130_fd_pr__nfet_01v8_lvt", width=80), finger(0, "A", "Z", gate="SB", model=P, width=160))
    second = place.Column(finger(1, "Z", "B", gate="SB", model="sky130_fd_pr__nfet_01v8_lvt", width=80), finger(1, "Z", "B", gate="S", model=P, width=160))
    placement = place.Placement((first, second))
    assert draw.contact_rows(placement) == [("S", "SB"), ("SB", "S")]
    assert draw.gate_positions(rules, placement) == [42, 42 + 92]


@pytest.mark.parametrize(
    "uses, chosen",
    [
        ([("A", None)] * 6, {(0, 2)}),
        ([("A", None), ("A", None), (None, "B"), ("C", "D")], {(0, 0), (1, 2), (0, 3), (1, 3)}),
    ],
    ids=["one_run", "runs"],
)
def test_one_gate_contact_for_each_run(uses, chosen):
    assert draw.contact_columns(uses) == chosen


# Drawing
def test_lvt_fingers_start_at_the_lvt_band(rules):
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    columns = inverter_columns([80, 80], [227, 227]).columns
    columns = tuple(place.Column(Finger(**{**column.n.__dict__, "model": lvt}), column.p) for column in columns)
    cell = draw.draw(rules, "LVT", place.Placement(columns), PORTS)
    gates = [rect for rect in cell.rects if rect.layer == "nmoslvt"]
    assert len(gates) == 2 and {rect.y0 for rect in gates} == {37}


@pytest.mark.parametrize("extra, fails", [(0, False), (1, True)], ids=["at_limit", "past_limit"])
def test_row_past_the_tap_limit(rules, extra, fails):
    columns = rules.max_columns + extra
    placement = inverter_columns([83] * columns, [227] * columns)
    if fails:
        with pytest.raises(LayoutError, match=f"{columns} columns are more than the 57"):
            draw.draw(rules, "WIDE", placement, PORTS)
    else:
        cell = draw.draw(rules, "WIDE", placement, PORTS)
        assert cell.bbox[2] <= rules.tap_pitch - rules.site_width


def test_empty_placement_refused(rules):
    with pytest.raises(LayoutError, match="no column"):
        draw.draw(rules, "EMPTY", place.Placement(()), PORTS)


# Gaps inside one net
@pytest.mark.parametrize("gap, filled", [(16, True), (17, False)], ids=["under_spacing", "at_spacing"])
def test_closing_fills_gaps_under_the_spacing(gap, filled):
    first, second = (0, 0, 17, 17), (17 + gap, 0, 34 + gap, 17)
    for order in ((first, second), (second, first)):
        result = draw.closed(list(order), 17)
        print(gap, result)
        assert (len(result) == 1) == filled


def test_closing_keeps_a_lone_box():
    assert draw.closed([(0, 0, 17, 40)], 17) == [(0, 0, 17, 40)]


# Pins of every library cell
def library_cells():
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/recipe.toml"))


@pytest.mark.parametrize("name", library_cells())
def test_pins_on_track_crossings(rules, name):
    cell, ports = build.draw(name, rules, ROOT / "cells")
    width = cell.bbox[2]
    landings = [
        tracks.landing(rules, x, y)
        for x in tracks.tracks(rules, width)
        for y in range(rules.track_y_origin, rules.height, rules.track_y_pitch)
    ]
    signals = [port for port, _, use in ports if use == "signal"]
    for pin in signals:
        (label,) = [label for label in cell.labels if label.text == pin]
        x0, y0, x1, y1 = label.rect
        inside = [box for box in landings if x0 <= box[0] and y0 <= box[1] and box[2] <= x1 and box[3] <= y1]
        print(f"{name} {pin}: {len(inside)} landings in {label.rect}")
        assert inside, f"{name}: pin {pin} holds no mcon landing"
        assert all(box[0] >= rules.side_margin and box[2] <= width - rules.side_margin for box in inside)


# Room for the block router's via on every pin
@pytest.mark.parametrize("name", library_cells())
def test_pins_reachable_by_a_via(rules, name, monkeypatch):
    found = []
    original = draw.route_cell

    def kept(*args, **keywords):
        result = original(*args, **keywords)
        found.append(result)
        return result

    monkeypatch.setattr(draw, "route_cell", kept)
    build.draw(name, rules, ROOT / "cells")
    routes, reserved, _ = found[-1]
    for pin, (i, j, _) in sorted(reserved.items()):
        row = {(i - 1, j), (i, j), (i + 1, j)}
        others = sorted(net for net, path in routes.nets.items() if net != pin and path.m1 & row)
        print(f"{name} {pin}: landing ({i}, {j}), met1 of other nets on its row: {others}")
        assert not others, f"{name}: met1 of {', '.join(others)} lies where the block router's via on {pin} needs room"


# Study netlists with a recipe, drawn and routed without Magic
STUDY = ROOT / "tests" / "cases" / "placement"
UNROUTED = {
    "mux2_tg": "miss:router:mux2_tg",
    "mux4_tg": "miss:router:mux4_tg",
    "xnor2_cpl": "miss:router:xnor2_cpl",
}


def study_cells():
    cases = []
    for recipe in sorted(STUDY.glob("*/recipe.toml")):
        name = recipe.parent.name
        marks = []
        if name in UNROUTED:
            reason = f"the router's nets still share points at its pass limit on this netlist ({UNROUTED[name]})"
            marks.append(pytest.mark.xfail(strict=True, reason=reason))
        cases.append(pytest.param(name, marks=marks))
    return cases


def routed(monkeypatch):
    """Passes of each route the drawing asks for, as they are taken."""
    passes = []
    original = route.route

    def counted(*args, **keywords):
        routes = original(*args, **keywords)
        passes.append(routes.passes)
        return routes

    monkeypatch.setattr(route, "route", counted)
    return passes


@pytest.mark.parametrize("name", study_cells())
def test_study_cell_routes(rules, name, monkeypatch):
    passes = routed(monkeypatch)
    cell, ports = build.draw(name, rules, STUDY)
    print(f"{name}: {cell.bbox[2] // rules.site_width} sites, {len(cell.rects)} shapes, routed in {passes[0]} passes")
    assert {label.text for label in cell.labels} >= {port for port, _, _ in ports}


# A transmission-gate 4:1 mux of a review draw, which the router with rip-ups refused
def test_random_mux4_routes(rules, monkeypatch):
    passes = routed(monkeypatch)
    cell, ports = build.draw("MUX4_TG_RANDOM", rules, ROOT / "tests" / "cases" / "routing")
    print(f"MUX4_TG_RANDOM: {cell.bbox[2] // rules.site_width} sites, routed in {passes[0]} passes")
    assert {label.text for label in cell.labels} >= {port for port, _, _ in ports}


# Shapes of a route, by hand
def test_route_shapes_by_hand(rules):
    geometry = draw.Geometry(width=184, grid_x=26, grid_y=17, step_x=23, step_y=34)
    path = route.Route(
        li=frozenset({(0, 2), (1, 2), (2, 2)}),
        li_edges=frozenset({((0, 2), (1, 2))}),
        m1=frozenset({(2, 2), (2, 3), (2, 4)}),
        m1_edges=frozenset({((2, 2), (2, 3)), ((2, 3), (2, 4))}),
        vias=frozenset({(2, 2), (2, 4)}),
    )
    routes = route.Routes(nets={"Z": path})

    # Squares are 0.17 um from x - 0.08 and y - 0.08: (0, 2) sits at x = 0.26, y = 0.85 um
    boxes = draw.route_boxes(rules, geometry, routes)["Z"]
    assert (18, 77, 35, 94) in boxes
    assert (18, 77, 58, 94) in boxes
    assert (64, 145, 81, 162) in boxes

    # The via at (2, 2) is at x = 0.72 um: met1 pad 0.03 um around across, 0.06 um along y
    assert draw.via_pad(rules, geometry, 2, 2) == (64 - 3, 77 - 6, 81 + 3, 94 + 6)
    cell = draw.new_cell(rules, "STRAP")
    draw.paint_metal1(cell, rules, geometry, routes)
    metal = boxes_of(cell, "metal1")
    print(metal)
    # Two pads and the 0.14 um wire between them, centred on x = 0.72 um
    assert metal == [(61, 71, 84, 100), (61, 139, 84, 168), (72 - 7, 100, 72 + 7, 139)]
    assert boxes_of(cell, "viali") == [(64, 77, 81, 94), (64, 145, 81, 162)]


def boxes_of(cell, layer):
    return sorted((rect.x0, rect.y0, rect.x1, rect.y1) for rect in cell.rects if rect.layer == layer)


@pytest.mark.parametrize("name", library_cells())
def test_metal1_keeps_off_the_sides(rules, name):
    cell, _ = build.draw(name, rules, ROOT / "cells")
    width = cell.bbox[2]
    rail = rules.rail_width // 2
    straps = [rect for rect in cell.rects if rect.layer == "metal1" and rail < rect.y0 and rect.y1 < rules.height - rail]
    print(f"{name}: {len(straps)} met1 pieces")
    for rect in straps:
        assert rect.x0 >= rules.metal1_side and rect.x1 <= width - rules.metal1_side, rect
        assert rect.y0 - rail >= rules.metal1_space and rules.height - rail - rect.y1 >= rules.metal1_space, rect
