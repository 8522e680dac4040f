# Inverter and tap layout tests

import pytest

from unfold_pass import build, layout, place, template, tracks
from unfold_pass.fold import Finger


@pytest.fixture(scope="module")
def rules():
    return template.load()


@pytest.fixture(scope="module")
def inverter(rules):
    cell, _ = build.draw("INV_8", rules, "cells")
    return cell


def finger(index, right, left, gate="A", model="sky130_fd_pr__nfet_01v8", width=83):
    return Finger(device="XMN1", index=index, width=width, model=model, left=left, gate=gate, right=right, bulk="VNB")


def test_inverter_width_in_sites(rules, inverter):
    # 0.14 + 0.04 + 6 x 0.46 + 0.17 + 0.04 + 0.14 = 3.29 um, so 8 sites of 0.46 um
    assert inverter.bbox == (0, 0, 368, 510)


def test_tap_is_one_site(rules):
    cell = layout.tap(rules, "TAP")
    assert cell.bbox == (0, 0, rules.site_width, rules.height)


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_signal_pin_takes_an_mcon_on_a_track_crossing(rules, inverter, pin):
    (label,) = [label for label in inverter.labels if label.text == pin]
    x0, y0, x1, y1 = label.rect
    width = inverter.bbox[2]
    landings = [
        tracks.landing(rules, x, y)
        for x in tracks.tracks(rules, width)
        for y in range(rules.track_y_origin, rules.height, rules.track_y_pitch)
    ]
    inside = [box for box in landings if x0 <= box[0] and y0 <= box[1] and box[2] <= x1 and box[3] <= y1]
    assert inside, f"{pin} holds no mcon landing"
    print(f"{pin}: {len(inside)} landings, first at {inside[0]}")

    # Keep the landing off the cell's sides
    assert all(box[0] >= rules.side_margin and box[2] <= width - rules.side_margin for box in inside)


def test_landing_covers_a_centred_cut(rules):
    # A cut of 0.17 um centred on x = 1.15 um spans 1.065 to 1.235 um
    assert tracks.landing(rules, 115, 153) == (106, 144, 124, 162)


def test_fingers_must_share_diffusion():
    fingers = [finger(0, "Y", "VGND"), finger(1, "VGND", "Y"), finger(2, "VGND", "Y")]
    with pytest.raises(layout.LayoutError, match="share no diffusion"):
        layout.column_nets(fingers)


def test_alternating_fingers_share_diffusion():
    fingers = [finger(0, "Y", "VGND"), finger(1, "VGND", "Y"), finger(2, "Y", "VGND")]
    assert layout.column_nets(fingers) == ["VGND", "Y", "VGND", "Y"]


def test_simple_path_refuses_two_gates(rules):
    n_fingers = [finger(0, "Y", "VGND"), finger(1, "VGND", "Y", gate="B")]
    p_fingers = [
        finger(0, "Y", "VPWR", model="sky130_fd_pr__pfet_01v8", width=227),
        finger(1, "VPWR", "Y", model="sky130_fd_pr__pfet_01v8", width=227),
    ]
    with pytest.raises(layout.LayoutError, match="one shared gate"):
        layout.inverter(rules, "TWO_GATES", place.in_order(n_fingers, p_fingers), "VGND", "VPWR")


def unequal(rules):
    # 1.15 um of n folds into 0.58 and 0.57 um, and 3.33 um of p into 1.67 and 1.66 um
    n_fingers = [finger(0, "Y", "VGND", width=58), finger(1, "VGND", "Y", width=57)]
    p_fingers = [
        finger(0, "Y", "VPWR", model="sky130_fd_pr__pfet_01v8", width=167),
        finger(1, "VPWR", "Y", model="sky130_fd_pr__pfet_01v8", width=166),
    ]
    return layout.inverter(rules, "UNEQUAL", place.in_order(n_fingers, p_fingers), "VGND", "VPWR")


def test_unequal_fingers_refused(rules):
    with pytest.raises(layout.LayoutError, match="differ in width"):
        unequal(rules)


@pytest.mark.xfail(strict=True, reason="fingers that differ by 0.01 um need a diffusion break, which the simple path does not draw")
def test_unequal_fingers_drawn(rules):
    cell = unequal(rules)
    gates = sorted((rect.x0, rect.y1 - rect.y0) for rect in cell.rects if rect.layer == "scnmos")
    assert [height for _, height in gates] == [58, 57]


def test_lvt_fingers_start_at_the_lvt_band(rules):
    # lvt gates start at 0.37 um, so LVTN (0.18 um around the gate) keeps 0.19 um from the edge
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    n_fingers = [finger(0, "Y", "VGND", model=lvt, width=80), finger(1, "VGND", "Y", model=lvt, width=80)]
    p_fingers = [
        finger(0, "Y", "VPWR", model="sky130_fd_pr__pfet_01v8", width=227),
        finger(1, "VPWR", "Y", model="sky130_fd_pr__pfet_01v8", width=227),
    ]
    cell = layout.inverter(rules, "LVT", place.in_order(n_fingers, p_fingers), "VGND", "VPWR")
    gates = [rect for rect in cell.rects if rect.layer == "nmoslvt"]
    assert len(gates) == 2 and {rect.y0 for rect in gates} == {37}
    assert 37 - 18 == 19 and 2 * 19 >= 38


def test_unpaired_fingers_refused():
    with pytest.raises(place.PlaceError, match="2 n fingers and 1 p fingers"):
        place.in_order([finger(0, "Y", "VGND"), finger(1, "VGND", "Y")], [finger(0, "Y", "VPWR")])


def test_inverter_needs_both_fingers_in_each_column(rules):
    placement = place.Placement((place.Column(finger(0, "Y", "VGND"), None),))
    with pytest.raises(layout.LayoutError, match="an n and a p finger"):
        layout.inverter(rules, "HALF", placement, "VGND", "VPWR")


@pytest.mark.parametrize("extra, fails", [(0, False), (1, True)], ids=["at_limit", "past_limit"])
def test_row_of_devices_past_the_tap_limit(rules, extra, fails):
    # Two devices that each fit, 57 columns together, then 58
    columns = rules.max_columns + extra
    n_fingers = [finger(index, *(("Y", "VGND") if index % 2 == 0 else ("VGND", "Y"))) for index in range(columns)]
    p_fingers = [
        finger(index, *(("Y", "VPWR") if index % 2 == 0 else ("VPWR", "Y")), model="sky130_fd_pr__pfet_01v8", width=227)
        for index in range(columns)
    ]
    placement = place.in_order(n_fingers, p_fingers)
    if fails:
        with pytest.raises(layout.LayoutError, match=f"{columns} columns are more than the 57"):
            layout.inverter(rules, "WIDE", placement, "VGND", "VPWR")
    else:
        cell = layout.inverter(rules, "WIDE", placement, "VGND", "VPWR")
        assert cell.bbox[2] <= rules.tap_pitch - rules.site_width
