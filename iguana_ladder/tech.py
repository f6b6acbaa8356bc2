import math

GRID = 0.005  # um, manufacturing grid
DBU = 0.001  # um per database unit

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

# Text and pin purposes of the layers that carry ports
LABELLED = ("nwell", "li", "met1", "met2", "met3", "met4")
LABELS = {name: (LAYERS[name][0], 5) for name in LABELLED}
PINS = {name: (LAYERS[name][0], 16) for name in LABELLED}

# LEF names of the routing layers
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# DESIGN RULES (um), named as in the periphery rule manual
RULES = {
    # wells
    "nwell.1": 0.84,  # width
    "nwell.2a": 1.27,  # spacing
    # diffusion and tap
    "difftap.1": 0.15,  # width
    "difftap.2": 0.42,  # transistor width
    "difftap.3": 0.27,  # spacing
    "difftap.8": 0.18,  # nwell enclosure of p+ diff
    "difftap.9": 0.34,  # n+ diff to nwell
    "difftap.10": 0.18,  # nwell enclosure of n+ tap
    "difftap.11": 0.13,  # p+ tap to nwell
    # poly
    "poly.1a": 0.15,  # width
    "poly.1b": 0.35,  # pfet_01v8_lvt gate length
    "poly.2": 0.21,  # spacing
    "poly.4": 0.075,  # field poly to diff
    "poly.5": 0.055,  # field poly to tap
    "poly.7": 0.25,  # diff extension past gate
    "poly.8": 0.13,  # poly extension past diff
    # licon
    "licon.1": 0.17,  # size
    "licon.2": 0.17,  # spacing
    "licon.5a": 0.04,  # diff enclosure
    "licon.5c": 0.06,  # diff enclosure, one direction
    "licon.7": 0.12,  # tap enclosure, one direction
    "licon.8": 0.05,  # poly enclosure
    "licon.8a": 0.08,  # poly enclosure, one direction
    "licon.9": 0.11,  # poly licon to psdm
    "licon.11": 0.055,  # diff licon to gate
    "licon.13": 0.09,  # npc to diff licon
    "licon.14": 0.19,  # poly licon to diff or tap
    "licon.15": 0.10,  # npc enclosure of poly licon
    # implants
    "nsd.1": 0.38,  # width
    "nsd.2": 0.38,  # spacing
    "nsd.5a": 0.125,  # enclosure of diff
    "nsd.5b": 0.125,  # enclosure of tap
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "lvtn.1a": 0.38,  # width
    "lvtn.2": 0.38,  # spacing
    "lvtn.4b": 0.18,  # enclosure of gate
    "npc.1": 0.27,  # width
    "npc.2": 0.27,  # spacing
    "npc.4": 0.09,  # spacing to gate
    # local interconnect
    "li.1": 0.17,  # width
    "li.3": 0.17,  # spacing
    "li.5": 0.08,  # licon enclosure, one direction
    "li.6": 0.0561,  # area (um2)
    # mcon and met1
    "ct.1": 0.17,  # size
    "ct.2": 0.19,  # spacing
    "m1.1": 0.14,  # width
    "m1.2": 0.14,  # spacing
    "m1.4": 0.03,  # mcon enclosure
    "m1.5": 0.06,  # mcon enclosure, one direction
    "m1.6": 0.083,  # area (um2)
    # via and met2
    "via.1a": 0.15,  # size
    "via.2": 0.17,  # spacing
    "via.4a": 0.055,  # met1 enclosure
    "via.5a": 0.085,  # met1 enclosure, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,  # via enclosure
    "m2.5": 0.085,  # via enclosure, one direction
    "m2.6": 0.0676,  # area (um2)
    # via2 and met3
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,  # met2 enclosure
    "via2.4a": 0.085,  # met2 enclosure, one direction
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,  # via2 enclosure
    # via3 and met4
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,  # met3 enclosure
    "via3.5": 0.09,  # met3 enclosure, one direction
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,  # via3 enclosure
    "m4.4a": 0.24,  # area (um2)
    # MIM capacitor
    "capm.1": 1.0,  # width
    "capm.2a": 0.84,  # spacing
    "capm.3": 0.14,  # met3 enclosure
    "capm.4": 0.14,  # enclosure of via3
    "capm.5": 0.14,  # spacing to via3
    "capm.11": 1.34,  # spacing to unrelated met3, as Magic checks it (the rule manual gives 0.5)
    # latch-up
    "LU.2": 15.0,  # n+ diff to p+ tap
    "LU.3": 15.0,  # p+ diff to n+ tap
}


def snap(value: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value: float) -> float:
    """Round a coordinate up to the manufacturing grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def rule(name: str) -> float:
    return RULES[name]


def tap_width() -> float:
    """A tap strip with one column of licons."""
    return snap_up(rule("licon.1") + 2 * rule("licon.5c"))


def diff_contact_end() -> float:
    """Diffusion past a gate that holds a row of licons."""
    return snap_up(max(rule("poly.7"), rule("licon.5c") + rule("licon.1") + rule("licon.11")))


def poly_contact_to_pdiff() -> float:
    """A poly licon must clear the psdm that encloses a p+ diff."""
    return max(rule("licon.14"), rule("licon.9") + rule("psd.5a"))
