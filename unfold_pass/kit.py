# SKY130 layers and Magic types

# GDS layers that the implant step draws or reads, by the kit's layer names
NSDM = (93, 44)  # nsdm.drawing
PSDM = (94, 20)  # psdm.drawing
PR_BOUNDARY = (235, 4)  # prBoundary.drawing, written by Magic's lef and gds steps
LICON = (66, 44)  # licon1.drawing
POLY = (66, 20)  # poly.drawing

# Magic planes of sky130A and the types that the writer paints on each, in paint order
MAGIC_PLANES = {
    "well": ["nwell", "pwell"],
    "active": [
        "ndiff",
        "pdiff",
        "psubdiff",
        "nsubdiff",
        "poly",
        "scnmos",
        "scpmos",
        "nmoslvt",
        "ndiffc",
        "pdiffc",
        "psubdiffcont",
        "nsubdiffcont",
        "polycont",
    ],
    "locali": ["locali", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"],
    "metal1": ["metal1", "viali"],
}

# Other names that Magic's sky130A technology accepts for those types
MAGIC_ALIASES = {
    "li": "locali",
    "li1": "locali",
    "m1": "metal1",
    "mcon": "viali",
    "ndc": "ndiffc",
    "pdc": "pdiffc",
    "pc": "polycont",
    "ptap": "psubdiff",
    "ntap": "nsubdiff",
    "ptapc": "psubdiffcont",
    "ntapc": "nsubdiffcont",
    "scnfet": "scnmos",
    "scpfet": "scpmos",
    "nfetlvt": "nmoslvt",
}

# Transistor types that the writer draws, by their canonical names
MAGIC_DEVICE_TYPES = {"scnmos", "scpmos", "nmoslvt"}

MAGIC_CONTACTS = {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"}

# Types that connect to a label on each layer
MAGIC_LABEL_LAYERS = {
    "locali": {"locali", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali"},
    "metal1": {"metal1", "viali"},
    "nwell": {"nwell"},
    "pwell": {"pwell"},
}

MAGIC_TYPES = [name for plane in MAGIC_PLANES.values() for name in plane]


def magic_type(name):
    """Canonical Magic type of a name, or None when the writer does not know it."""
    name = MAGIC_ALIASES.get(name, name)
    return name if name in MAGIC_TYPES else None
