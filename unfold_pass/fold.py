# Device folding

import dataclasses

from . import units
from .errors import UnfoldError
from .template import TemplateError


class FoldError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    index: int
    width: int
    model: str
    left: str
    gate: str
    right: str
    bulk: str


def fold_width(width, band, least, name):
    """Split a width into the fewest fingers of at most band, widest first."""
    if band < least:
        raise FoldError(f"device {name}: band of {units.text(band)} is narrower than the least finger")
    if width < least:
        raise FoldError(
            f"device {name}: width {units.text(width)} is under the least finger of {units.text(least)}"
        )

    count = -(-width // band)
    narrow, extra = divmod(width, count)
    if narrow < least:
        raise FoldError(
            f"device {name}: {count} fingers of {units.text(width)} would be under "
            f"the least finger of {units.text(least)}"
        )
    return [narrow + 1] * extra + [narrow] * (count - extra)


def fold_device(device, template):
    try:
        low, high = template.band_for(device.model)
    except TemplateError as exc:
        raise FoldError(f"device {device.name}: {exc}") from None
    widths = fold_width(device.finger_width, high - low, template.least_finger, device.name)

    # Fold every copy and alternate orientation
    fingers = []
    for _ in range(device.multiplier * device.fingers):
        for width in widths:
            flipped = len(fingers) % 2 == 1
            fingers.append(
                Finger(
                    device=device.name,
                    index=len(fingers),
                    width=width,
                    model=device.model,
                    left=device.drain if flipped else device.source,
                    gate=device.gate,
                    right=device.source if flipped else device.drain,
                    bulk=device.bulk,
                )
            )
    return fingers


def fold_cell(subckt, template):
    return [finger for device in subckt.devices for finger in fold_device(device, template)]
