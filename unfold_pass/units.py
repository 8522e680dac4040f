# Lengths

# One unit is 0.01 um, the grid of a .mag file with no magscale line. Every
# length inside the generator is a whole number of units; files in other units
# (GDS in um) are converted where they are read or written.
PER_UM = 100


def to_um(units):
    return units / PER_UM


def from_um(value):
    """Whole units of a length in um, or None when it lies off the grid."""
    units = round(value * PER_UM)
    return units if abs(value * PER_UM - units) < 1e-6 else None


def text(units):
    """A length for a message."""
    return f"{units / PER_UM:.2f} um"
