"""Placement: device strips side by side on the site grid, sharing diffusion where ROWS says."""

import itertools
from dataclasses import dataclass, field, replace

from . import describe, devices, router, template
from .geometry import Rect, Shape
from .tech import RULES, nm


SPREAD_STEP = 115                 # the router's x step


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


def strip_columns(cell, strip_n, strip_p, least=0, extra=0):
    """Distances between neighbouring columns of one strip, from the longest gate at each place, each
    widened by `extra`."""
    steps = []
    for position in range(1, len(strip_n), 2):
        lengths = [nm(cell.device(token).l) for token in (strip_n[position], strip_p[position]) if token != "."]
        pitch = max(devices.gate_pitch(max(lengths)), least) + extra
        steps += [pitch, pitch]
    return steps


def row_width(cell, tokens):
    widths = {nm(cell.device(token).w) for token in tokens[1::2] if token != "."}
    if len(widths) > 1:
        raise PlaceError(f"{cell.name}: devices of one strip row must share a width, not {sorted(widths)}")
    return widths.pop() if widths else None


def place(cell, rows=None):
    """Strips at their least pitch. Where the cell gives its sites, the room to spare widens every
    contact-to-gate step of the strips with more than one gate, by whole steps of the router's grid. The
    strips are centred in the cell unless that leaves a pin no landing."""
    if cell.kind != "logic":
        return Placement(cell, cell.sites * template.SITE)
    rows = rows or cell.rows
    placement, right_end = lay(cell, rows)
    width = -(-(right_end + template.EDGE_MARGIN["diff"]) // template.SITE) * template.SITE
    if cell.sites:
        if cell.sites * template.SITE < width:
            raise PlaceError(f"{cell.name}: this order needs {width // template.SITE} sites, not {cell.sites}")
        width = cell.sites * template.SITE
        wide = {index for index, strip in enumerate(rows["n"]) if len(strip) > 3} or set(range(len(rows["n"])))
        steps = sum(len(rows["n"][index]) - 1 for index in wide)
        room = (width - right_end - template.EDGE_MARGIN["diff"]) // steps
        placement, right_end = lay(cell, rows, room - room % SPREAD_STEP, wide)
    slack = width - right_end - template.EDGE_MARGIN["diff"]
    centre = slack // 2
    centre -= centre % 5
    placement.width = width
    move(placement, centre)

    # Centred strips can leave every site centre next to another net's contact, as two fingers on 230 nm
    # steps do at 4 to 6 sites, and then a pin has nowhere to land. Such strips are moved by router steps,
    # the smallest move first and rightward before leftward, until every pin has a landing.
    if stranded(placement):
        shifts = [shift for shift in range(centre % SPREAD_STEP, slack + 1, SPREAD_STEP) if shift != centre]
        for shift in sorted(shifts, key=lambda shift: (abs(shift - centre), -shift)):
            move(placement, shift - centre)
            if not stranded(placement):
                return placement
            move(placement, centre - shift)
    return placement


def landings(placement):
    """For each site centre on a met1 track, the nets whose contact stripes come within li.3 of a li1 landing
    there."""
    found = {}
    for x in range(template.SITE // 2, placement.width, template.SITE):
        for y in template.TRACKS:
            square = Rect.centred(x, y, RULES["li.1"], RULES["li.1"])
            found[x, y] = {contact.net for contact in placement.contacts
                           if square.distance(contact.stripe) < RULES["li.3"]}
    return found


def stranded(placement):
    """Pins with no landing clear of the other nets' contacts. Gate contacts are left out, because the router
    places them later."""
    spots = landings(placement).values()
    return [pin for pin in placement.cell.ports if not any(nets <= {pin} for nets in spots)]


def lay(cell, rows, extra=0, wide=()):
    """Strips left to right, with `extra` added to each step of the strips numbered in `wide`."""
    placement = Placement(cell, 0)
    edge = template.EDGE_MARGIN["diff"] + devices.DIFF_END
    right_end = 0
    strips = list(zip(rows["n"], rows["p"]))
    for index, (strip_n, strip_p) in enumerate(strips):
        steps = strip_columns(cell, strip_n, strip_p, nm(cell.pitch.get(index + 1, 0)), extra if index in wide else 0)
        xs = [edge]
        for step in steps:
            xs.append(xs[-1] + step)
        strip_rects = {}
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
            strip_rects[polarity] = rect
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
                if polarity == "n":
                    gate.n_net, gate.n_top = device.gate, strip_rects["n"].y1
                else:
                    gate.p_net, gate.p_bottom = device.gate, strip_rects["p"].y0
            placement.gates.append(gate)
        edge = right_end + RULES["difftap.3"] + devices.DIFF_END
    return placement, right_end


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


# order search
ROUTED_ORDERS = 6                 # candidate orders routed, least demanding first
MET1_TRACKS = len(template.TRACKS)
EMPTY = "."
LI1_ACROSS = {"gap": 3, "open": 2, "contact": 1, "linked": 0, "gate": 2, "half": 1, "split": 0}
# The two gate contacts of a split column stand one over the other in the channel, each licon.14 or
# licon.9 from its own diffusion and their poly pads poly.2 apart, whatever their shift along the row
SPLIT_CHANNEL = RULES["licon.14"] + RULES["licon.9"] + RULES["licon.1"] + router.PAD_Y + RULES["poly.2"]


def fingers(cell, polarity):
    return [device for device in cell.devices if device.polarity == polarity for _ in range(device.nf)]


def pairings(cell):
    """Every way of standing each finger of the row with fewer over a finger of the other row that shares
    its gate or, where the channel has room for a split column, both its diffusion nets. A finger left over
    stands in a column of its own, with '.' in the other row."""
    n_side, p_side = fingers(cell, "n"), fingers(cell, "p")
    fewer, more = (n_side, p_side) if len(n_side) <= len(p_side) else (p_side, n_side)

    def fits(n_device, p_device):
        if n_device.gate == p_device.gate:
            return True
        return {n_device.drain, n_device.source} == {p_device.drain, p_device.source} and \
            channel(n_device, p_device) >= SPLIT_CHANNEL

    def column(first, second):
        return (first, second) if fewer is n_side else (second, first)

    found = set()

    def extend(index, used, chosen):
        if index == len(fewer):
            alone = [column(EMPTY, device.name) for position, device in enumerate(more) if position not in used]
            found.add(tuple(sorted(chosen + alone)))
            return
        for position, device in enumerate(more):
            if position not in used and fits(*column(fewer[index], device)):
                extend(index + 1, used | {position}, chosen + [column(fewer[index].name, device.name)])

    extend(0, frozenset(), [])
    if not found:
        raise PlaceError(f"{cell.name}: no way to pair every finger of the smaller row with a finger on a "
                         f"shared gate, or on shared nets where the channel holds two gate contacts ({SPLIT_CHANNEL} nm)")
    return sorted(found)


def channel(n_device, p_device):
    return template.P_TOP - nm(p_device.w) - template.N_BOTTOM - nm(n_device.w)


def ends(device, flipped):
    return (device.source, device.drain) if flipped else (device.drain, device.source)


def flips(device):
    return (False, True) if device else (False,)


def turnings(column):
    """Every way to turn a column of devices, as (n flipped, p flipped)."""
    return [(n_flip, p_flip) for n_flip in flips(column[0]) for p_flip in flips(column[1])]


def column_devices(cell, column):
    return tuple(None if name == EMPTY else cell.device(name) for name in column)


def started(column, turn):
    """A strip of this column alone."""
    return [[ends(device, flip)[0], device.name, ends(device, flip)[1]] if device else [EMPTY] * 3
            for device, flip in zip(column, turn)]


def tails(before, column, turn):
    """What the next column meets in each row once this column has joined a strip with the tails `before`:
    the row's last net, EMPTY while the row has no device, or None once it is closed, because '.' may stand
    only at a strip's ends."""
    return [ends(device, flip)[1] if device else EMPTY if tail == EMPTY else None
            for tail, device, flip in zip(before, column, turn)]


def joins(before, column, turn):
    """Whether the column, so turned, can join a strip with the tails `before`, sharing diffusion in one
    row at least. A row with no device in the column is closed by it."""
    shared = False
    for tail, device, flip in zip(before, column, turn):
        if device is None:
            continue
        if ends(device, flip)[0] == tail:
            shared = True
        elif tail != EMPTY:
            return False
    return shared


def extended(strip, column, turn):
    """The strip with the column added on its right."""
    grown = []
    for row, device, flip in zip(strip, column, turn):
        if device is None:
            grown.append(row + [EMPTY, EMPTY])
        elif row[-1] == EMPTY:
            grown.append(row[:-1] + [ends(device, flip)[0], device.name, ends(device, flip)[1]])
        else:
            grown.append(row + [device.name, ends(device, flip)[1]])
    return grown


def shaped(shapes, column):
    """The (width, kind) of each row of a strip once the column has joined it; None where the column differs
    from a device already in the row, because one strip row is one diffusion of one width and threshold."""
    grown = []
    for shape, device in zip(shapes, column):
        if device is None:
            grown.append(shape)
            continue
        own = (nm(device.w), device.kind)
        if shape is not None and shape != own:
            return None
        grown.append(own)
    return grown


def chain(cell, columns, first=None):
    """Rows for columns in this order. Each column is turned to share diffusion with the strip before where
    it can, and a column that starts a strip or a row is turned so that the next can share with it. A column
    that starts a strip is otherwise turned so that the nets already standing further left come first, but
    the first column takes the turn `first` where one is given. A column whose width or threshold differs
    from the strip's in a row starts a strip of its own."""
    devices = [column_devices(cell, column) for column in columns]
    turns = [turnings(column) for column in devices]

    def leads(after, shapes, index):
        return index < len(devices) and shaped(shapes, devices[index]) is not None and \
            any(joins(after, devices[index], turn) for turn in turns[index])

    def unseen(device, flip):
        return device is not None and ends(device, flip)[0] not in seen

    seen, strips, last, shapes = set(), [], None, None
    for index, column in enumerate(devices):
        grown = shaped(shapes, column) if strips else None
        joined = [turn for turn in turns[index] if joins(last, column, turn)] if grown else []
        if joined:
            shapes = grown
            turn = next((turn for turn in joined if leads(tails(last, column, turn), shapes, index + 1)), joined[0])
            strips[-1] = extended(strips[-1], column, turn)
        else:
            start = [EMPTY, EMPTY]
            shapes = shaped([None, None], column)
            choices = [turn for turn in turns[index] if leads(tails(start, column, turn), shapes, index + 1)] \
                or turns[index]
            turn = min(choices, key=lambda turn: (unseen(column[0], turn[0]), unseen(column[1], turn[1]), turn))
            if index == 0 and first is not None:
                turn = first
            strips.append(started(column, turn))
            last = start
        last = tails(last, column, turn)
        seen |= {net for device in column if device for net in (device.drain, device.source)}
    return {"n": [strip[0] for strip in strips], "p": [strip[1] for strip in strips]}


def rows_text(rows):
    return "\n".join(f"{polarity}: " + " | ".join(" ".join(strip) for strip in rows[polarity]) for polarity in ("n", "p"))


def check_order(cell, rows):
    try:
        describe.check_rows(cell.name, rows, cell.devices)
    except describe.CellError as problem:
        raise PlaceError(str(problem)) from None


def demand(cell, rows):
    """(kind, nets wanting to cross, tracks offered) at each place of the row: contacts, gates and the gaps
    between strips. A net crosses where its terminals lie on both sides, and each pin also takes one track
    at the terminal place with the most room."""
    check_order(cell, rows)
    kinds, terminals = [], {}

    def terminal(net, place):
        terminals.setdefault(net, set()).add(place)

    for index, (strip_n, strip_p) in enumerate(zip(rows["n"], rows["p"])):
        if index:
            kinds.append("gap")
        for position, (n_token, p_token) in enumerate(zip(strip_n, strip_p)):
            place = len(kinds)
            if position % 2 == 0:
                for token, rail in ((n_token, "VGND"), (p_token, "VPWR")):
                    if token not in (".", rail):
                        terminal(token, place)
                if "." in (n_token, p_token):
                    kinds.append("open")
                else:
                    kinds.append("linked" if n_token == p_token else "contact")
                continue
            gates = {cell.device(token).gate for token in (n_token, p_token) if token != "."}
            for net in gates:
                terminal(net, place)
            kinds.append("half" if "." in (n_token, p_token) else "gate" if len(gates) == 1 else "split")
    wanted = [0] * len(kinds)
    for places in terminals.values():
        for place in range(min(places) + 1, max(places)):
            wanted[place] += 1
    offered = [MET1_TRACKS + LI1_ACROSS[kind] for kind in kinds]
    for net in sorted(net for net in terminals if net in cell.ports):
        place = max(sorted(terminals[net]), key=lambda spot: offered[spot] - wanted[spot])
        wanted[place] += 1
    return list(zip(kinds, wanted, offered))


def score(cell, rows):
    """Tracks short over the whole row, the worst shortfall at one place, the split gates, the total demand,
    then the places. A split gate's two contacts are placed before routing and close the channel."""
    places = demand(cell, rows)
    short = [want - offer for _, want, offer in places]
    return (sum(max(0, value) for value in short), max(short), sum(kind == "split" for kind, _, _ in places),
            sum(want for _, want, _ in places), len(places))


def rank(cell, candidates):
    """Rows least demanding first. Equal scores keep the order they are given in."""
    return sorted(candidates, key=lambda rows: score(cell, rows))


def candidates(cell):
    """Rows for every pairing and every column order, by their text, in the order that itertools.permutations
    gives over each sorted pairing. A mirrored order is chained on its own, because chain() works greedily
    from the left and can turn the mirror's strips otherwise."""
    found = {}
    for pairing in pairings(cell):
        # fingers of one device make equal columns, so many orders repeat
        repeated = len(set(pairing)) < len(pairing)
        for columns in dict.fromkeys(itertools.permutations(pairing)):
            rows = chain(cell, columns)
            found.setdefault(rows_text(rows), rows)
            # Equal columns leave few orders, and where its turns tie chain() puts the first drain at the left
            # end, so the first column is chained every way round too. A pair of fingers can then share its
            # drain in the middle.
            if repeated:
                for turn in turnings(column_devices(cell, columns[0])):
                    rows = chain(cell, columns, turn)
                    found.setdefault(rows_text(rows), rows)
    return found


def orders(cell, count=ROUTED_ORDERS):
    """The `count` least demanding rows over every pairing and column order that fit the cell's sites. Of
    orders that score the same, the one that permutations() reaches first comes first, so of a mirrored pair
    that ties it is the one whose first column sorts before its last."""
    chosen = []
    for rows in rank(cell, candidates(cell).values()):
        if len(chosen) == count:
            break
        if not cell.sites or needed_sites(cell, rows) <= cell.sites:
            chosen.append(rows)
    return chosen


def needed_sites(cell, rows):
    _, right_end = lay(cell, rows)
    return -(-(right_end + template.EDGE_MARGIN["diff"]) // template.SITE)
