"""Placement: device strips side by side on the site grid, sharing diffusion where ROWS says."""

from dataclasses import dataclass, field, replace

from . import devices, template
from .geometry import Shape
from .tech import RULES, nm


class PlaceError(ValueError):
    pass


@dataclass
class Placement:
    cell: object
    width: int
    diffusions: list = field(default_factory=list)   # Shape('diff', rect, polarity)
    contacts: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    def shapes(self):
        found = list(self.diffusions)
        for contact in self.contacts:
            found += [Shape("licon", licon, contact.net) for licon in contact.licons]
            found.append(Shape("li1", contact.stripe, contact.net))
        for gate in self.gates:
            found += gate.base_poly()
        return found


def strip_columns(cell, strip_n, strip_p, least=0):
    """Distances between neighbouring columns of one strip, from the longest gate at each place."""
    steps = []
    for position in range(1, len(strip_n), 2):
        lengths = [nm(cell.device(token).l) for token in (strip_n[position], strip_p[position]) if token != "."]
        pitch = max(devices.gate_pitch(max(lengths)), least)
        steps += [pitch, pitch]
    return steps


def row_width(cell, tokens):
    widths = {nm(cell.device(token).w) for token in tokens[1::2] if token != "."}
    if len(widths) > 1:
        raise PlaceError(f"{cell.name}: devices of one strip row must share a width, not {sorted(widths)}")
    return widths.pop() if widths else None


def place(cell):
    if cell.kind != "logic":
        return Placement(cell, cell.sites * template.SITE)
    placement = Placement(cell, 0)
    edge = template.EDGE_MARGIN["diff"] + devices.DIFF_END
    right_end = 0
    strips = list(zip(cell.rows["n"], cell.rows["p"]))
    for index, (strip_n, strip_p) in enumerate(strips):
        steps = strip_columns(cell, strip_n, strip_p, nm(cell.pitch.get(index + 1, 0)))
        xs = [edge]
        for step in steps:
            xs.append(xs[-1] + step)
        for polarity, tokens in (("n", strip_n), ("p", strip_p)):
            filled = [position for position, token in enumerate(tokens) if token != "."]
            if not filled:
                continue
            width_nm = row_width(cell, tokens)
            if width_nm is None:
                raise PlaceError(f"{cell.name}: strip {index + 1} of the {polarity} row has no device")
            if polarity == "n" and template.N_BOTTOM + width_nm > template.N_TOP_MAX:
                raise PlaceError(f"{cell.name}: n width {width_nm} nm passes the template's "
                                 f"{template.N_TOP_MAX - template.N_BOTTOM} nm")
            if polarity == "p" and template.P_TOP - width_nm < template.P_BOTTOM_MIN:
                raise PlaceError(f"{cell.name}: p width {width_nm} nm passes the template's "
                                 f"{template.P_TOP - template.P_BOTTOM_MIN} nm")
            rect = devices.diffusion(polarity, xs[filled[0]] - devices.DIFF_END, xs[filled[-1]] + devices.DIFF_END, width_nm)
            placement.diffusions.append(Shape("diff", rect, polarity))
            right_end = max(right_end, rect.x1)
            for position in filled:
                token = tokens[position]
                if position % 2 == 0:
                    placement.contacts.append(devices.contact(token, polarity, xs[position], rect.y0, rect.y1))
        for position in range(1, len(strip_n), 2):
            lengths = [nm(cell.device(token).l) for token in (strip_n[position], strip_p[position]) if token != "."]
            gate = devices.Gate(xs[position], max(lengths))
            for polarity, tokens in (("n", strip_n), ("p", strip_p)):
                token = tokens[position]
                if token == ".":
                    continue
                device = cell.device(token)
                if nm(device.l) != gate.length:
                    raise PlaceError(f"{cell.name}: gates sharing a column must share a length ({token})")
                gate.devices.append(device)
                rect = next(diff.rect for diff in placement.diffusions[-2:] if diff.net == polarity)
                if polarity == "n":
                    gate.n_net, gate.n_top = device.gate, rect.y1
                else:
                    gate.p_net, gate.p_bottom = device.gate, rect.y0
            placement.gates.append(gate)
        edge = right_end + RULES["difftap.3"] + devices.DIFF_END
    width = right_end + template.EDGE_MARGIN["diff"]
    width = -(-width // template.SITE) * template.SITE
    shift = (width - right_end - template.EDGE_MARGIN["diff"]) // 2
    shift -= shift % 5
    placement.width = width
    move(placement, shift)
    return placement


def move(placement, dx):
    placement.diffusions = [Shape("diff", diff.rect.moved(dx, 0), diff.net) for diff in placement.diffusions]
    placement.contacts = [replace(contact, x=contact.x + dx, licons=[licon.moved(dx, 0) for licon in contact.licons],
                                  stripe=contact.stripe.moved(dx, 0)) for contact in placement.contacts]
    for gate in placement.gates:
        gate.x += dx


def standard_spans(placement):
    """x spans of the p diffusion strips that hold a standard-threshold pfet, which must stay out of hvtp."""
    spans = []
    for diff in placement.diffusions:
        if diff.net != "p":
            continue
        kinds = {gate_device.kind for gate in placement.gates for gate_device in gate.devices
                 if gate_device.polarity == "p" and diff.rect.x0 < gate.x < diff.rect.x1}
        if "pfet_01v8" in kinds:
            if kinds != {"pfet_01v8"}:
                raise PlaceError(f"{placement.cell.name}: a p strip mixes pfet_01v8 with pfet_01v8_hvt; "
                                 "give each threshold its own strip")
            spans.append((diff.rect.x0, diff.rect.x1))
    return spans
