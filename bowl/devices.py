"""Device strips: diffusion, gates and diffusion contacts, drawn in the kit's layers."""

from dataclasses import dataclass, field

from . import template
from .geometry import Rect, Shape
from .tech import RULES

LICON = RULES["licon.1"]
LICON_PITCH = RULES["licon.1"] + RULES["licon.2"]
DIFF_END = LICON // 2 + RULES["licon.5a"]          # contact centre to the end of the diffusion
DIFF_ENCLOSURE = RULES["licon.5c"]                  # above and below each licon
LI_ENCLOSURE = RULES["li.5"]
LI_CLEAR = template.LI_RAIL_HALF + RULES["li.3"]    # inner li1 to a rail's li1


def gate_pitch(length):
    """Contact centre to gate centre for a gate of this length, on the 5 nm grid."""
    need = LICON // 2 + RULES["licon.11"] + (length + 1) // 2
    return max(template.SITE // 2, -(-need // 5) * 5)


def gate_span(x, length):
    left = x - (length // 10) * 5
    return left, left + length


@dataclass
class Contact:
    """A diffusion contact column in one row: its licons and the li1 stripe over them."""
    net: str
    polarity: str
    x: int
    licons: list
    stripe: Rect


@dataclass
class Gate:
    """One gate column; a part is the poly over one row's device, None where that row has none."""
    x: int
    length: int
    n_net: str = None
    p_net: str = None
    n_top: int = 0          # top of the n diffusion under this gate
    p_bottom: int = 0       # bottom of the p diffusion under this gate
    devices: list = field(default_factory=list)

    @property
    def continuous(self):
        return self.n_net is not None and self.n_net == self.p_net

    def base_poly(self):
        """Poly before routing: across the channel when both rows share a net, else a stub past each diffusion."""
        left, right = gate_span(self.x, self.length)
        endcap = RULES["poly.8"]
        low, high = template.N_BOTTOM - endcap, template.P_TOP + endcap
        if self.continuous:
            return [Shape("poly", Rect(left, low, right, high), self.n_net)]
        shapes = []
        if self.n_net is not None:
            shapes.append(Shape("poly", Rect(left, low, right, self.n_top + endcap), self.n_net))
        if self.p_net is not None:
            shapes.append(Shape("poly", Rect(left, self.p_bottom - endcap, right, high), self.p_net))
        return shapes


def contact(net, polarity, x, bottom, top):
    """Licons stacked in a diffusion of this extent, and the li1 over them, tied to a rail where the net is one."""
    width = top - bottom
    low = None
    for count in range(max(1, 1 + (width - 2 * DIFF_ENCLOSURE - LICON) // LICON_PITCH), 0, -1):
        span = LICON + (count - 1) * LICON_PITCH
        low = bottom + (width - span) // 2
        low -= low % 5
        if polarity == "n" and net != "VGND":
            low = max(low, LI_CLEAR + LI_ENCLOSURE)
        if polarity == "p" and net != "VPWR":
            low = min(low, template.HEIGHT - LI_CLEAR - LI_ENCLOSURE - span)
        if bottom + DIFF_ENCLOSURE <= low and low + span <= top - DIFF_ENCLOSURE:
            break
    else:
        raise ValueError(f"a {width} nm diffusion is too narrow for a contact on {net}")
    licons = [Rect.centred(x, low + LICON // 2 + k * LICON_PITCH, LICON, LICON) for k in range(count)]
    stripe = Rect(x - LICON // 2, low - LI_ENCLOSURE, x + LICON // 2, low + span + LI_ENCLOSURE)
    if net == "VGND" and polarity == "n":
        stripe = Rect(stripe.x0, 0, stripe.x1, stripe.y1)
    if net == "VPWR" and polarity == "p":
        stripe = Rect(stripe.x0, stripe.y0, stripe.x1, template.HEIGHT)
    return Contact(net, polarity, x, licons, stripe)


def diffusion(polarity, left, right, width_nm):
    if polarity == "n":
        return Rect(left, template.N_BOTTOM, right, template.N_BOTTOM + width_nm)
    return Rect(left, template.P_TOP - width_nm, right, template.P_TOP)
