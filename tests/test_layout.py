# Frame, tap and inverter layout tests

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


def test_unpaired_fingers_refused():
    with pytest.raises(place.PlaceError, match="2 n fingers and 1 p fingers"):
        place.in_order([finger(0, "Y", "VGND"), finger(1, "VGND", "Y")], [finger(0, "Y", "VPWR")])
