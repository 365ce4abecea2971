"""In-cell router for li1 and met1: grid searches negotiated until no two nets clash."""

import bisect
import heapq
import itertools
from dataclasses import dataclass, field

import numpy as np

from . import template
from .geometry import Rect, Shape
from .tech import RULES

LI = RULES["li.1"]
# met1 wire squares take the li1 and mcon size rather than m1.1 (140): the grid steps and the element
# conflicts were laid out for 170 nm squares, and a narrower wire has not been tried
M1 = 170
MCON = RULES["ct.1"]
VIA_PAD = (MCON + 2 * RULES["m1.5"], MCON + 2 * RULES["m1.4"])   # met1 over an mcon, long side either way
LICON = RULES["licon.1"]
PAD_X = LICON + 2 * RULES["licon.8a"]      # poly over a gate contact
PAD_Y = LICON + 2 * RULES["licon.8"]
LI_PAD_Y = LICON + 2 * RULES["li.5"]
# A block router reaches a pin by an mcon, often with a via1 stacked on it, so the landing it keeps clear
# holds the met1 of either, long side along the track
VIA1_PAD = (RULES["via.1a"] + 2 * RULES["via.5a"], RULES["via.1a"] + 2 * RULES["via.4a"])
LANDING = (max(VIA_PAD[0], VIA1_PAD[0]), max(VIA_PAD[1], VIA1_PAD[1]))

SPACING = {"li1": RULES["li.3"], "met1": RULES["m1.2"], "mcon": RULES["ct.2"],
           "licon": RULES["licon.2"], "poly": RULES["poly.2"]}
# cuts keep their spacing from cuts of the same net too
CUTS = ("mcon", "licon")

STEP_X = 115
STEP_Y = 85
SHIFTS = (0, -STEP_X, STEP_X, -2 * STEP_X, 2 * STEP_X)   # a gate contact beside its column
CONTACT_STEP = 20
PAD_REACH = (LI_PAD_Y - LI) // 2            # a li1 square lies inside a contact's pad this far off its centre
VIA_COST = 600
CONTACT_COST = 300
BEND_COST = 150
MET1_FACTOR = 1.5
ROUNDS = 100
HISTORY_STEP = 300
PRESENT_START = 200
PRESENT_GROWTH = 1.05
BARRED = 1e12


class RouteError(RuntimeError):
    def __init__(self, net, reason, clashes=()):
        super().__init__(f"net {net}: {reason}")
        self.net = net
        self.clashes = list(clashes)        # (net, clashing elements), most first


@dataclass
class GateTerminal:
    """Gate poly of one column part ('n', 'p' or 'both') that a net must reach through a poly contact."""
    x: int
    part: str
    net: str
    length: int
    low: int                  # lowest licon centre that clears the n diffusion
    high: int                 # highest licon centre that clears the p diffusion
    stub: Rect                # the part's poly before routing


@dataclass
class Net:
    name: str
    stripes: list = field(default_factory=list)     # li1 or met1 shapes that must be joined
    gates: list = field(default_factory=list)
    pin: bool = False
    joined: int = 0                                 # leading stripes already joined, such as a rail and its li1


@dataclass
class Result:
    shapes: list                  # routed li1, met1, mcon, licon, poly and npc
    access: dict                  # pin net: (x, y) of its landing
    rounds: int


def ranked(counts):
    """(net, clashes) pairs, most clashes first and then by name."""
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def contact_shapes(gate, y, flat=False, shift=0):
    """licon, li1 pad and poly of a contact to a gate part at height y, `shift` beside its column, with poly
    joining the part's stub.

    The li1 pad takes li.5 above and below the licon, or beside it where `flat`. A shifted pad's poly
    runs across to the column at the pad's height."""
    x = gate.x + shift
    pad = Rect.centred(x, y, PAD_X, PAD_Y)
    pad = pad.union(Rect(gate.stub.x0, pad.y0, gate.stub.x1, pad.y1))
    li_pad = Rect.centred(x, y, LI_PAD_Y, LI) if flat else Rect.centred(x, y, LI, LI_PAD_Y)
    found = [("licon", Rect.centred(x, y, LICON, LICON)), ("li1", li_pad), ("poly", pad)]
    if gate.part == "n" and pad.y1 > gate.stub.y1:
        found.append(("poly", Rect(gate.stub.x0, gate.stub.y1 - 5, gate.stub.x1, pad.y1)))
    if gate.part == "p" and pad.y0 < gate.stub.y0:
        found.append(("poly", Rect(gate.stub.x0, pad.y0, gate.stub.x1, gate.stub.y0 + 5)))
    return found


class Router:
    def __init__(self, width, fixed, nets, height=template.HEIGHT, tracks=template.TRACKS):
        self.width = width
        self.height = height
        self.tracks = tracks
        self.fixed = {}
        for shape in fixed:
            self.fixed.setdefault(shape.layer, []).append(shape)
        self.nets = {net.name: net for net in nets}
        self.gates = [gate for net in nets for gate in net.gates]
        xs = set(range(STEP_X, width - STEP_X + 1, STEP_X)) | {gate.x + shift for gate in self.gates for shift in SHIFTS}
        xs = {x for x in xs if 0 < x < width}
        xs |= {stripe.rect.centre[0] for net in nets for stripe in net.stripes if stripe.rect.width < width}
        self.xs = sorted(xs)
        self.ys = list(range(STEP_Y, height - STEP_Y + 1, STEP_Y))
        self.shapes = {}
        self.build()

    # elements and their shapes
    def footprint(self, element):
        kind = element[0]
        if kind == "li":
            x, y = self.xs[element[1]], self.ys[element[2]]
            return [("li1", Rect.centred(x, y, LI, LI))]
        if kind == "m1":
            x, y = self.xs[element[1]], self.ys[element[2]]
            return [("met1", Rect.centred(x, y, M1, M1))]
        if kind in ("via", "land"):
            x, y = self.xs[element[1]], self.ys[element[2]]
            size = LANDING if kind == "land" else VIA_PAD if element[3] == "h" else VIA_PAD[::-1]
            return [("mcon", Rect.centred(x, y, MCON, MCON)), ("met1", Rect.centred(x, y, *size))]
        return contact_shapes(self.gates[element[1]], element[2], shift=element[3])

    def allowed(self, element, shapes):
        """The net this element must belong to, '' for any, or None where it can't be drawn at all."""
        margin = template.EDGE_MARGIN
        owner = ""
        for layer, rect in shapes:
            if rect.x0 < margin.get(layer, 0) or rect.x1 > self.width - margin.get(layer, 0):
                return None
            for fixed in self.fixed.get(layer, ()):
                gap = rect.distance(fixed.rect)
                if layer in CUTS and gap < SPACING[layer] and rect != fixed.rect:
                    return None
                if gap < SPACING.get(layer, 0) and fixed.net:
                    if owner and owner != fixed.net:
                        return None
                    owner = fixed.net
        if element[0] == "ct":
            gate, y = self.gates[element[1]], element[2]
            if not gate.low <= y <= gate.high:
                return None
            licon = shapes[0][1]
            for diff in self.fixed.get("diff", ()):
                if licon.distance(diff.rect) < (RULES["licon.14"] if diff.net == "n" else RULES["licon.9"]):
                    return None
            if owner and owner != gate.net:
                return None
            owner = gate.net
        # a landing sits where a met1 track crosses a met2 track, on a site centre, so that the block's
        # router can stack its via1 on the mcon
        if element[0] == "land" and (self.ys[element[2]] not in self.tracks
                                     or (self.xs[element[1]] - template.SITE // 2) % template.SITE):
            return None
        return owner

    def build(self):
        elements = []
        for ix in range(len(self.xs)):
            for iy in range(len(self.ys)):
                elements += [("li", ix, iy), ("m1", ix, iy), ("via", ix, iy, "h"), ("via", ix, iy, "v")]
                if self.ys[iy] in self.tracks:
                    # the landing lies along its track, as a horizontal met1 route drops its mcon
                    elements.append(("land", ix, iy, "h"))
        for index, gate in enumerate(self.gates):
            for y in range(gate.low - gate.low % CONTACT_STEP, gate.high + 1, CONTACT_STEP):
                if gate.low <= y <= gate.high:
                    elements += [("ct", index, y, shift) for shift in SHIFTS]
        self.owner, self.shapes = {}, {}
        for element in elements:
            shapes = self.footprint(element)
            owner = self.allowed(element, shapes)
            if owner is not None:
                self.owner[element] = owner
                self.shapes[element] = shapes
        self.conflicts = {element: set() for element in self.shapes}
        self.cut_conflicts = {element: set() for element in self.shapes}
        for first, second, cut in self.close_pairs():
            self.conflicts[first].add(second)
            self.conflicts[second].add(first)
            if cut:
                self.cut_conflicts[first].add(second)
                self.cut_conflicts[second].add(first)
        self.finish()

    def close_pairs(self):
        """Pairs of elements with shapes on one layer closer than its spacing, and whether the pair is two
        cuts that are not the same cut. Shapes are swept in x order a block at a time."""
        elements = list(self.shapes)
        for layer, space in SPACING.items():
            owners, boxes = [], []
            for index, element in enumerate(elements):
                for shape_layer, rect in self.shapes[element]:
                    if shape_layer == layer:
                        owners.append(index)
                        boxes.append((rect.x0, rect.y0, rect.x1, rect.y1))
            if not boxes:
                continue
            owners, boxes = np.array(owners), np.array(boxes, dtype=np.int64)
            order = np.argsort(boxes[:, 0], kind="stable")
            owners, boxes = owners[order], boxes[order]
            widest = int((boxes[:, 2] - boxes[:, 0]).max())
            for start in range(0, len(boxes), 256):
                block = boxes[start:start + 256]
                low = np.searchsorted(boxes[:, 0], block[:, 0].min() - space - widest, "left")
                high = np.searchsorted(boxes[:, 0], block[:, 2].max() + space, "right")
                near = boxes[low:high]
                dx = np.maximum(0, np.maximum(near[None, :, 0] - block[:, None, 2], block[:, None, 0] - near[None, :, 2]))
                dy = np.maximum(0, np.maximum(near[None, :, 1] - block[:, None, 3], block[:, None, 1] - near[None, :, 3]))
                rows, columns = np.nonzero(dx * dx + dy * dy < space * space)
                first, second = owners[start + rows], owners[low + columns]
                keep = first < second
                rows, columns, first, second = rows[keep], columns[keep], first[keep], second[keep]
                if layer in CUTS:
                    cuts = (block[rows] != near[columns]).any(axis=1).tolist()
                else:
                    cuts = [False] * len(rows)
                for one, other, cut in zip(first.tolist(), second.tolist(), cuts):
                    yield elements[one], elements[other], cut

    def finish(self):
        self.near = {element: list(self.conflicts[element] | {element}) for element in self.shapes}
        # each grid node's moves: to a neighbour on its layer (the state reached, the element, the step and
        # its direction), and through a via to the other layer
        self.moves, self.drops = {}, {}
        for kind in ("li", "m1"):
            factor = MET1_FACTOR if kind == "m1" else 1
            for ix in range(len(self.xs)):
                for iy in range(len(self.ys)):
                    moves = []
                    for dx, dy, direction in ((1, 0, "x"), (-1, 0, "x"), (0, 1, "y"), (0, -1, "y")):
                        jx, jy = ix + dx, iy + dy
                        element = (kind, jx, jy)
                        if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys) and self.owner.get(element) is not None:
                            step = (abs(self.xs[jx] - self.xs[ix]) + abs(self.ys[jy] - self.ys[iy])) * factor
                            moves.append((element + (direction,), element, step, direction))
                    self.moves[kind, ix, iy] = moves
                    other = ("m1" if kind == "li" else "li", ix, iy)
                    if self.owner.get(other) is not None:
                        self.drops[kind, ix, iy] = [(other + (way,), other, ("via", ix, iy, way)) for way in "hv"
                                                    if self.owner.get(("via", ix, iy, way)) is not None]
                    else:
                        self.drops[kind, ix, iy] = []

    def usable(self, element, net):
        owner = self.owner.get(element)
        return owner is not None and owner in ("", net)

    # one net
    def under(self, tree):
        """li1 and met1 squares of the grid that overlap a li1 or met1 shape of `tree`."""
        found = set()
        for layer, rect in tree:
            kind = {"li1": "li", "met1": "m1"}.get(layer)
            if kind is None:
                continue
            half = (LI if kind == "li" else M1) // 2
            for ix in range(bisect.bisect_right(self.xs, rect.x0 - half), bisect.bisect_left(self.xs, rect.x1 + half)):
                for iy in range(bisect.bisect_right(self.ys, rect.y0 - half), bisect.bisect_left(self.ys, rect.y1 + half)):
                    square = self.shapes.get((kind, ix, iy))
                    if square and square[0][1].overlaps(rect):
                        found.add((kind, ix, iy))
        return sorted(found)

    def occupy(self, net, elements, step):
        """Add (step 1) or take back (step -1) a net's elements in the counts that prices read."""
        own = self.own.setdefault(net, {})
        for element in elements:
            for other in self.near[element]:
                self.total[other] = self.total.get(other, 0) + step
                own[other] = own.get(other, 0) + step

    def price(self, element, net, history, present):
        """History and the present price of every other net's element that this one would touch. A net's
        own cuts are kept apart by barring them in its search."""
        others = self.total.get(element, 0) - self.own.get(net, {}).get(element, 0)
        return history.get(element, 0) + present * others

    def contacts_at(self, index, x, y):
        """Contacts of gate `index` whose li1 pad holds the li1 square centred at (x, y)."""
        shift = x - self.gates[index].x
        if shift not in SHIFTS:
            return []
        return [("ct", index, centre, shift) for centre in range(y - PAD_REACH - (y - PAD_REACH) % CONTACT_STEP,
                                                                  y + PAD_REACH + 1, CONTACT_STEP)
                if ("ct", index, centre, shift) in self.owner]

    def search(self, net, tree, want, starts, history, present, chosen=()):
        """Cheapest path from the tree, or from `starts`, to a terminal that `want` offers. A cut too near
        one that this net has already taken in this round is barred, since no later round would see it."""
        queue, best, back = [], {}, {}
        counter = itertools.count()
        owner = self.owner
        prices = {}
        barred = set()
        for element in chosen:
            barred |= self.cut_conflicts[element]

        def price(element):
            if element not in prices:
                prices[element] = BARRED if element in barred else self.price(element, net, history, present)
            return prices[element]

        inf = float("inf")

        def push(state, cost, previous):
            if cost < best.get(state, inf):
                best[state] = cost
                back[state] = previous
                heapq.heappush(queue, (cost, next(counter), state))

        for element in self.under(tree):
            if self.usable(element, net):
                push(element + (None,), 0, None)
        for state, cost in starts:
            push(state, cost, None)
        while queue:
            cost, _, state = heapq.heappop(queue)
            if cost > best.get(state, float("inf")):
                continue
            if state[0] == "goal":
                path = [back[state]]
                while back.get(path[-1]) is not None:
                    path.append(back[path[-1]])
                return path[::-1], state[1]
            kind, ix, iy, heading = state
            if heading in ("h", "v"):
                heading = None
            # a terminal is reached through a last step that carries its element's price
            for goal, extra in want(kind, ix, iy, price):
                push(("goal", goal), cost + extra, state)
            node = (kind, ix, iy)
            for following, element, step, direction in self.moves[node]:
                if owner[element] not in ("", net):
                    continue
                if heading is not None and heading != direction:
                    step += BEND_COST
                # a price is never negative, so a step that can't beat the best known skips it
                if cost + step < best.get(following, inf):
                    push(following, cost + step + price(element), state)
            for following, other, via in self.drops[node]:
                if owner[other] in ("", net) and owner[via] in ("", net) and cost + VIA_COST < best.get(following, inf):
                    push(following, cost + VIA_COST + price(via) + price(other), state)
        return None, None

    def route_net(self, net, history, present):
        """Elements of one net, its landing and the poly contacts it chose."""
        chosen = set()
        tree = [(shape.layer, shape.rect) for shape in net.stripes[:net.joined]]
        pending = list(net.stripes[net.joined:])
        gates = [(self.gates.index(gate), gate) for gate in net.gates]
        needs_access = net.pin
        if not tree and pending:
            first = pending.pop(0)
            tree.append((first.layer, first.rect))

        def add(element):
            chosen.add(element)
            if element[0] != "land":        # a landing is kept clear, not drawn
                tree.extend(self.shapes[element])

        def absorb():
            nonlocal pending
            reached = [s for s in pending if any(layer == s.layer and rect.overlaps(s.rect) for layer, rect in tree)]
            pending = [s for s in pending if s not in reached]
            tree.extend((s.layer, s.rect) for s in reached)

        while pending or gates or needs_access:
            starts, first, opening = [], None, {}
            if not tree:
                first, gate = gates[0]
                for ix in [self.xs.index(gate.x + shift) for shift in SHIFTS if gate.x + shift in self.xs]:
                    for iy, y in enumerate(self.ys):
                        if not self.usable(("li", ix, iy), net.name):
                            continue
                        choices = [contact for contact in self.contacts_at(first, self.xs[ix], y)
                                   if self.usable(contact, net.name)]
                        if choices:
                            contact = min(choices, key=lambda item: self.price(item, net.name, history, present))
                            opening[("li", ix, iy, None)] = contact
                            starts.append((("li", ix, iy, None),
                                           CONTACT_COST + self.price(contact, net.name, history, present)))

            stripes = set(self.under([(stripe.layer, stripe.rect) for stripe in pending]))
            contacts = {}
            for index, gate in gates:
                if index != first:
                    for ix in range(len(self.xs)):
                        if self.xs[ix] - gate.x in SHIFTS:
                            for iy in range(len(self.ys)):
                                contacts.setdefault((ix, iy), []).extend(
                                    contact for contact in self.contacts_at(index, self.xs[ix], self.ys[iy])
                                    if self.usable(contact, net.name))

            def want(kind, ix, iy, price):
                """Terminals that this node reaches, each with the price of the last step to it."""
                if (kind, ix, iy) in stripes:
                    return [(("stripe",), 0)]
                found = []
                if kind == "li":
                    found += [(("gate", contact), CONTACT_COST + price(contact)) for contact in contacts.get((ix, iy), ())]
                    if needs_access:
                        if self.usable(("land", ix, iy, "h"), net.name):
                            found.append((("land", ix, iy, "h"), price(("land", ix, iy, "h"))))
                return found

            path, goal = self.search(net.name, tree, want, starts, history, present, chosen)
            if path is None:
                missing = ([f"the {s.layer} at {s.rect.microns()}" for s in pending]
                           + [f"the gate at x = {gate.x / 1000:.3f} um" for _, gate in gates]
                           + (["a met1 track for its pin"] if needs_access else []))
                raise RouteError(net.name, "can't reach " + ", ".join(missing))
            if not tree:
                gates.pop(0)
                add(opening[path[0]])
            for position, (kind, ix, iy, heading) in enumerate(path):
                add((kind, ix, iy))
                if position and path[position - 1][0] != kind:
                    add(("via", ix, iy, heading))
                    add(("li", ix, iy))
                    add(("m1", ix, iy))
            if goal[0] == "gate":
                gates = [(index, gate) for index, gate in gates if index != goal[1][1]]
                add(goal[1])
            elif goal[0] == "land":
                needs_access = False
                add(("land", goal[1], goal[2], goal[3]))
            absorb()
        return chosen

    def run(self, rounds=None):
        """Negotiate until no two nets clash, for at most `rounds` rounds. The history price of a clashing
        element grows with the present price, so that it keeps steering once sharing has become dear."""
        rounds = rounds or ROUNDS
        history, routes = {}, {}
        self.total, self.own = {}, {}
        present = PRESENT_START
        order = sorted(self.nets, key=lambda name: (-(len(self.nets[name].stripes) + len(self.nets[name].gates)), name))
        for round_number in range(1, rounds + 1):
            for name in order:
                before = routes.get(name, set())
                routes[name] = self.route_net(self.nets[name], history, present)
                self.occupy(name, before - routes[name], -1)
                self.occupy(name, routes[name] - before, 1)
            clashes = self.clashes(routes)
            if not clashes:
                return self.result(routes, round_number)
            for element in clashes:
                history[element] = history.get(element, 0) + HISTORY_STEP * present / PRESENT_START
            present *= PRESENT_GROWTH
        self.last = routes, clashes
        self.prices = history, present
        counts = {}
        for element in clashes:
            for name in self.users(routes, element):
                counts[name] = counts.get(name, 0) + 1
        worst = ranked(counts)
        raise RouteError(worst[0][0], f"clashes after {rounds} rounds, most first: "
                         + ", ".join(f"{name} ({count})" for name, count in worst), worst)

    @staticmethod
    def users(routes, element):
        return [name for name, elements in routes.items() if element in elements]

    def clashes(self, routes):
        owner = {}
        for name, elements in routes.items():
            for element in elements:
                owner.setdefault(element, set()).add(name)
        found = set()
        for element, names in owner.items():
            if len(names) > 1:
                found.add(element)
            for other in self.conflicts[element]:
                if owner.get(other, set()) - names or (other in self.cut_conflicts[element] and owner.get(other)):
                    found.add(element)
        return found

    def result(self, routes, rounds):
        shapes, access = [], {}
        for name, elements in routes.items():
            for element in sorted(elements):
                if element[0] == "land":
                    access[name] = (self.xs[element[1]], self.ys[element[2]])
                    continue
                for layer, rect in self.shapes[element]:
                    shapes.append(Shape(layer, rect, name))
                if element[0] == "ct":
                    shapes.append(Shape("npc", self.shapes[element][0][1].grown(RULES["licon.15"]), ""))
        return Result(shapes, access, rounds)
