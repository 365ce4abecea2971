"""sky130A layers, the rule values the generator draws to, and the device model ranges.

Lengths are integer nanometres, on the 5 nm manufacturing grid.
"""

GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.standardc": (81, 4),
    "prBoundary": (236, 0),
}

# Rule values under the kit's rule names
RULES = {
    "nwell.1": 840,         # nwell width
    "nwell.2a": 1270,       # nwell spacing
    "difftap.3": 270,       # diff to diff
    "difftap.8": 180,       # nwell enclosure of p+ diff
    "difftap.9": 340,       # n+ diff to nwell
    "difftap.10": 180,      # nwell enclosure of n+ tap
    "difftap.11": 130,      # p+ tap to nwell
    "nsd.5a": 125,          # implant enclosure of diff
    "nsd.1": 380,           # implant width and spacing
    "nsd.7": 130,           # implant to diff or tap of the other type
    "hvtp.1": 380,          # hvtp width and spacing
    "hvtp.4": 360,          # hvtp to a standard-threshold pfet
    "poly.1a": 150,         # gate length floor
    "poly.2": 210,          # poly spacing
    "poly.4": 75,           # poly on field to diff
    "poly.7": 250,          # diff past the gate, uncontacted
    "poly.8": 130,          # poly endcap past diff
    "licon.1": 170,         # licon size
    "licon.2": 170,         # licon spacing
    "licon.5a": 40,         # diff enclosure of licon
    "licon.5c": 60,         # diff enclosure of licon, two opposite sides
    "licon.7": 120,         # tap enclosure of licon, two opposite sides
    "licon.8": 50,          # poly enclosure of licon
    "licon.8a": 80,         # poly enclosure of licon, two opposite sides
    "licon.11": 50,         # diff licon to a standard-cell gate
    "licon.4": 90,          # diff licon to npc
    "licon.14": 190,        # poly licon to n+ diff
    "licon.9": 235,         # poly licon to p+ diff, with psdm.5a
    "licon.15": 100,        # npc enclosure of poly licon
    "npc.1": 270,           # npc width and spacing
    "li.1": 170,            # li1 width
    "li.3": 170,            # li1 spacing
    "li.5": 80,             # li1 enclosure of licon, two opposite sides
    "li.6": 56100,          # li1 area, nm2
    "ct.1": 170,            # mcon size
    "ct.2": 190,            # mcon spacing
    "m1.1": 140,            # met1 width
    "m1.2": 140,            # met1 spacing
    "m1.4": 30,             # met1 enclosure of mcon
    "m1.5": 60,             # met1 enclosure of mcon, two opposite sides
    "m1.6": 83000,          # met1 area, nm2
    "via.1a": 150,          # via1 size
    "via.4a": 55,           # met1 enclosure of via1
    "via.5a": 85,           # met1 enclosure of via1, two opposite sides
}

# Model ranges of the combined library, W and L in um
NFET = "sky130_fd_pr__nfet_01v8"
NFET_NARROW = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
PFET_HVT_NARROW = "sky130_fd_pr__special_pfet_01v8_hvt"

KINDS = {
    # kind: (polarity, least W, least L)
    "nfet_01v8": ("n", 0.36, 0.15),
    "pfet_01v8": ("p", 0.42, 0.15),
    "pfet_01v8_hvt": ("p", 0.42, 0.15),
}
NARROW_W = 0.42
NARROW_MAX_L = 0.18
MAX_W = 100.0
MAX_L = 100.0


class SizeError(ValueError):
    pass


def check_size(kind, w, l, name="device"):
    """Refuse a size that the kit's combined models do not cover."""
    if kind not in KINDS:
        raise SizeError(f"{name}: unknown device kind '{kind}' (one of {', '.join(KINDS)})")
    _, least_w, least_l = KINDS[kind]
    if not (least_w - 1e-9 <= w <= MAX_W):
        raise SizeError(f"{name}: {kind} W = {w:g} um is outside the models ({least_w:g} um and up)")
    if not (least_l - 1e-9 <= l <= MAX_L):
        raise SizeError(f"{name}: {kind} L = {l:g} um is outside the models ({least_l:g} um and up)")
    if w < NARROW_W - 1e-9 and l > NARROW_MAX_L + 1e-9:
        raise SizeError(f"{name}: {kind} W = {w:g} um is narrower than {NARROW_W:g} um, "
                        f"where the models stop at L = {NARROW_MAX_L:g} um (L = {l:g} um)")
    if round(w * 1000) % GRID or round(l * 1000) % GRID:
        raise SizeError(f"{name}: W = {w:g} um and L = {l:g} um must lie on the {GRID} nm grid")


def model(kind, w):
    """The subcircuit name that Magic extracts inside areaid.standardc."""
    narrow = w < NARROW_W - 1e-9
    if kind == "nfet_01v8":
        return NFET_NARROW if narrow else NFET
    if kind == "pfet_01v8_hvt":
        return PFET_HVT_NARROW if narrow else PFET_HVT
    return PFET


def nm(microns):
    value = round(microns * 1000)
    return value - value % GRID if value % GRID < GRID / 2 else value + GRID - value % GRID
