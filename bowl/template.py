"""The row template that every cell is drawn on."""

from .geometry import Rect, Shape
from .tech import RULES

HEIGHT = 2380
SITE = 460
SITE_NAME = "bowl_site"

# met1 tracks at 170 + 340 k; the two under the rails are lost
TRACK_PITCH = 340
TRACK_OFFSET = 170
TRACKS = [TRACK_OFFSET + TRACK_PITCH * k for k in range(1, 6)]

# Rails: met1 centred on each edge, li1 under it, mcon at every site centre
RAIL_HALF = 240
LI_RAIL_HALF = RULES["li.1"] // 2

# Rows: n diffusion rises from N_BOTTOM, p diffusion falls from P_TOP, so that gate endcaps of
# rows that meet across a rail keep poly.2 apart
N_BOTTOM = RULES["poly.8"] + RULES["poly.2"] // 2
P_TOP = HEIGHT - N_BOTTOM
WELL_EDGE = 1130
WELL_OVERHANG = 190
N_TOP_MAX = WELL_EDGE - RULES["difftap.9"]
NSDM_TOP = N_TOP_MAX + RULES["nsd.5a"]

# Implants run past the rails as far as the wells, so the band of a shared rail carries nsdm (VGND) or psdm
# (VPWR) from both rows, whichever cells meet there
RAIL_BAND = WELL_OVERHANG

# Taps keep nsd.7 from the opposite implant of the rail band beside them. The substrate tap is one licon tall
# with licon.7 above and below, because a 0.46 um cell has no room for the enclosure across it, and its psdm
# ends nsd.1 below the other cells' psdm. That psdm edge, not difftap.8, sets how low a p diffusion reaches.
TAP_P_BOTTOM = RAIL_BAND + RULES["nsd.7"]
TAP_P_TOP = TAP_P_BOTTOM + RULES["licon.1"] + 2 * RULES["licon.7"]
TAP_PSDM_TOP = TAP_P_TOP + RULES["nsd.5a"]
TAP_NSDM_BOTTOM = NSDM_TOP + RULES["nsd.1"]
TAP_N_TOP = HEIGHT - RAIL_BAND - RULES["nsd.7"]
PSDM_BOTTOM = TAP_PSDM_TOP + RULES["nsd.1"]
P_BOTTOM_MIN = max(WELL_EDGE + RULES["difftap.8"], PSDM_BOTTOM + RULES["nsd.5a"])

# Keep-outs from the left and right edges: half of each layer's spacing
EDGE_MARGIN = {
    "diff": RULES["difftap.3"] // 2,
    "poly": RULES["poly.2"] // 2,
    "li1": RULES["li.3"] // 2,
    "met1": RULES["m1.2"] // 2,
    "npc": RULES["npc.1"] // 2,
}


def rails(width):
    shapes = [
        Shape("met1", Rect(0, -RAIL_HALF, width, RAIL_HALF), "VGND"),
        Shape("met1", Rect(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF), "VPWR"),
        Shape("li1", Rect(0, -LI_RAIL_HALF, width, LI_RAIL_HALF), "VGND"),
        Shape("li1", Rect(0, HEIGHT - LI_RAIL_HALF, width, HEIGHT + LI_RAIL_HALF), "VPWR"),
    ]
    for x in range(SITE // 2, width, SITE):
        shapes.append(Shape("mcon", Rect.centred(x, 0, 170, 170), "VGND"))
        shapes.append(Shape("mcon", Rect.centred(x, HEIGHT, 170, 170), "VPWR"))
    return shapes


def hvtp_spans(width, standard=()):
    """x spans of hvtp over the p row, kept hvtp.4 from each standard-threshold p diffusion span.

    A gap left at an edge is widened to hvtp.1, so that a neighbour's hvtp keeps its spacing, and a
    piece narrower than hvtp.1 is dropped."""
    spans = [(0, width)]
    for left, right in standard:
        cut_left, cut_right = left - RULES["hvtp.4"], right + RULES["hvtp.4"]
        pieces = []
        for low, high in spans:
            pieces += [(low, min(high, cut_left)), (max(low, cut_right), high)]
        spans = [(low, high) for low, high in pieces if high > low]
    least = RULES["hvtp.1"]
    kept = []
    for low, high in spans:
        low = least if 0 < low < least else low
        high = width - least if 0 < width - high < least else high
        if high - low >= least:
            kept.append((low, high))
    return kept


def wells(width, implants=True, standard=()):
    """n-well, implants and hvtp at the template's edges, and the markers; `standard` lists the x spans
    of p diffusion that carries standard-threshold pfets and so lies outside hvtp."""
    shapes = [
        Shape("nwell", Rect(-WELL_OVERHANG, WELL_EDGE, width + WELL_OVERHANG, HEIGHT + WELL_OVERHANG)),
        Shape("areaid.standardc", Rect(0, 0, width, HEIGHT)),
        Shape("prBoundary", Rect(0, 0, width, HEIGHT)),
    ]
    shapes += [Shape("hvtp", Rect(low, WELL_EDGE, high, HEIGHT)) for low, high in hvtp_spans(width, standard)]
    if implants:
        shapes += [
            Shape("nsdm", Rect(0, -RAIL_BAND, width, NSDM_TOP)),
            Shape("psdm", Rect(0, PSDM_BOTTOM, width, HEIGHT + RAIL_BAND)),
        ]
    return shapes


def sites(width):
    if width % SITE:
        raise ValueError(f"cell width {width} nm is not a whole number of {SITE} nm sites")
    return width // SITE
