# Folding tests

import math
from pathlib import Path

import pytest

from unfold_pass import template
from unfold_pass.fold import FoldError, fold_cell, fold_device, fold_width
from unfold_pass.netlist import Device, read_cell

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


@pytest.fixture(scope="module")
def rules():
    return template.load()


def make_device(name, model, width, multiplier=1, fingers=1):
    return Device(name, "Y", "A", "VGND", "VNB", model, width, 15, multiplier, fingers, 1)


def test_band_widths(rules):
    assert rules.n_band == 95
    assert rules.p_band == 227
    assert rules.lvt_band == 88
    assert rules.least_finger == 42


@pytest.mark.parametrize("band", [95, 227, 88], ids=["n", "p", "lvt"])
def test_every_width_folds(band):
    for width in range(42, 801):
        fingers = fold_width(width, band, 42, "MN1")
        assert sum(fingers) == width, width
        assert len(fingers) == math.ceil(width / band), width
        assert max(fingers) <= band, width
        assert min(fingers) >= 42, width
        assert max(fingers) - min(fingers) <= 1, width
        assert fingers == sorted(fingers, reverse=True), width


def test_uneven_splits_by_hand():
    assert fold_width(115, 95, 42, "MN1") == [58, 57]
    assert fold_width(241, 227, 42, "MP1") == [121, 120]


def test_band_limit():
    assert fold_width(95, 95, 42, "MN1") == [95]
    assert fold_width(96, 95, 42, "MN1") == [48, 48]


def test_narrow_device_named(rules):
    device = make_device("MPASS3", "sky130_fd_pr__nfet_01v8_lvt", 41)
    with pytest.raises(FoldError, match="MPASS3"):
        fold_device(device, rules)


def test_band_under_least_finger():
    with pytest.raises(FoldError, match="MN2"):
        fold_width(60, 40, 42, "MN2")


def test_fingers_under_least_finger():
    with pytest.raises(FoldError, match="MN2"):
        fold_width(51, 50, 42, "MN2")


def test_unknown_model_named(rules):
    device = make_device("MX1", "sky130_fd_pr__pfet_01v8_hvt", 100)
    with pytest.raises(FoldError, match="MX1"):
        fold_device(device, rules)


def test_copies_alternate(rules):
    # w is the whole device's, so nf=2 draws two 1.15 um fingers, each folded in two
    device = make_device("MN1", "sky130_fd_pr__nfet_01v8", 230, multiplier=2, fingers=2)
    fingers = fold_device(device, rules)
    assert [finger.width for finger in fingers] == [58, 57] * 4
    assert [finger.index for finger in fingers] == list(range(8))
    assert sum(finger.width for finger in fingers) == 230 * 2

    # Check orientation
    for finger in fingers:
        expected = ("VGND", "Y") if finger.index % 2 else ("Y", "VGND")
        assert (finger.right, finger.left) == expected
        assert (finger.gate, finger.bulk, finger.model) == ("A", "VNB", device.model)


def test_lvt_device_uses_lvt_band(rules):
    device = make_device("MPASS1", "sky130_fd_pr__nfet_01v8_lvt", 95)
    assert [finger.width for finger in fold_device(device, rules)] == [48, 47]


def test_fold_cell(rules):
    cell = read_cell(CASES / "good.cdl", "INV_8", rules)
    fingers = fold_cell(cell, rules)

    # Check totals per device
    for device in cell.devices:
        own = [finger for finger in fingers if finger.device == device.name]
        assert sum(finger.width for finger in own) == device.width * device.multiplier
    assert [finger.width for finger in fingers] == [78] * 4 + [113] * 4
