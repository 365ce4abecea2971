"""Cell layout: the template, the placed strips and the routed wiring, written to GDS with gdstk."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as db

from . import place, router, template
from .geometry import Rect, Shape, groups, merged_area
from .tech import LAYERS, RULES

CHANNEL_LOW = RULES["licon.14"] + RULES["licon.1"] // 2
CHANNEL_HIGH = RULES["licon.9"] + RULES["licon.1"] // 2
PIN_SQUARE = RULES["ct.1"]


@dataclass
class Layout:
    name: str
    width: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)     # (layer, text, x, y)
    pins: dict = field(default_factory=dict)       # pin net: [Rect] on li1.pin, the landing
    pin_metal: dict = field(default_factory=dict)  # pin net: [Rect] on met1, the pin's own wiring
    rows: dict = field(default_factory=dict)       # the device order drawn
    searched: bool = False                         # the order was chosen here rather than given

    def layer(self, name, net=None):
        return [shape.rect for shape in self.shapes if shape.layer == name and (net is None or shape.net == net)]


def gate_terminals(gate):
    low = (gate.n_top if gate.n_net is not None else template.N_BOTTOM) + CHANNEL_LOW
    high = (gate.p_bottom if gate.p_net is not None else template.P_TOP) - CHANNEL_HIGH
    stubs = gate.base_poly()
    if gate.continuous:
        return [router.GateTerminal(gate.x, "both", gate.n_net, gate.length, low, high, stubs[0].rect)]
    found = []
    for part, net in (("n", gate.n_net), ("p", gate.p_net)):
        if net is not None:
            stub = next(shape.rect for shape in stubs if shape.net == net and
                        (shape.rect.y0 < template.N_BOTTOM) == (part == "n"))
            found.append(router.GateTerminal(gate.x, part, net, gate.length, low, high, stub))
    return found


def split_contact(cell, terminal, fixed):
    """The contact nearest its own diffusion that keeps every spacing to the shapes already placed."""
    space = {"li1": RULES["li.3"], "poly": RULES["poly.2"], "licon": RULES["licon.2"]}
    start = terminal.low + (-terminal.low) % 5 if terminal.part == "n" else terminal.high - terminal.high % 5
    step = 5 if terminal.part == "n" else -5
    y = start
    while terminal.low <= y <= terminal.high:
        for shift, flat in itertools.product(router.SHIFTS, (False, True)):
            shapes = router.contact_shapes(terminal, y, flat, shift)
            if all(rect.distance(other.rect) >= space[layer] for layer, rect in shapes for other in fixed
                   if other.layer == layer and (other.net != terminal.net or layer == "licon")) and \
                    all(shapes[0][1].distance(diff.rect) >= (RULES["licon.14"] if diff.net == "n" else RULES["licon.9"])
                        for diff in fixed if diff.layer == "diff"):
                return shapes
        y += step
    raise place.PlaceError(f"{cell.name}: no room for a contact on the gate of {terminal.net} at x = {terminal.x / 1000:.3f} um")


def problem(cell, placement):
    """Fixed shapes and nets for the router."""
    width = placement.width
    fixed = template.rails(width) + placement.shapes()
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = router.Net(name, pin=name in cell.ports)
            if name in ("VGND", "VPWR"):
                nets[name].stripes = [shape for shape in template.rails(width) if shape.net == name and shape.layer != "mcon"]
        return nets[name]

    for contact in placement.contacts:
        net(contact.net).stripes.append(Shape("li1", contact.stripe, contact.net))
    for gate in placement.gates:
        terminals = gate_terminals(gate)
        if gate.continuous:
            net(terminals[0].net).gates.append(terminals[0])
            continue
        # a split column takes its contacts as near each diffusion as they go, as far apart as can be
        pads = {}
        for terminal in terminals:
            pads[terminal.part] = split_contact(cell, terminal, fixed)
            for layer, rect in pads[terminal.part]:
                fixed.append(Shape(layer, rect, terminal.net))
            fixed.append(Shape("npc", pads[terminal.part][0][1].grown(RULES["licon.15"]), ""))
            net(terminal.net).stripes.append(Shape("li1", pads[terminal.part][1][1], terminal.net))
        if len(pads) == 2:
            low = max(rect.y1 for layer, rect in pads["n"] if layer == "poly")
            high = min(rect.y0 for layer, rect in pads["p"] if layer == "poly")
            if high - low < RULES["poly.2"]:
                raise place.PlaceError(f"{cell.name}: the split gate at x = {gate.x / 1000:.3f} um has no room for "
                                       f"two contacts ({high - low} nm of poly spacing, {RULES['poly.2']} needed)")
    for name in ("VGND", "VPWR"):
        if name in nets:
            rail = nets[name].stripes[:2]
            tied = [stripe for stripe in nets[name].stripes[2:] if any(stripe.rect.overlaps(r.rect) for r in rail)]
            loose = [stripe for stripe in nets[name].stripes[2:] if stripe not in tied]
            nets[name].stripes = rail + tied + loose
            nets[name].joined = len(rail) + len(tied)
    wanted = []
    for item in nets.values():
        if item.name in ("VGND", "VPWR"):
            if len(item.stripes) > item.joined or item.gates:
                wanted.append(item)
        elif item.pin or len(item.stripes) + len(item.gates) > 1:
            wanted.append(item)
    return fixed, wanted


def npc_cover(rects, width):
    """npc boxes merged where closer than npc.2, and run to an edge they come near, so that neighbours merge too."""
    space = RULES["npc.1"]
    boxes = list(rects)
    changed = True
    while changed:
        changed = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                if boxes[first].distance(boxes[second]) < space:
                    boxes[first] = boxes[first].union(boxes[second])
                    del boxes[second]
                    changed = True
                    break
            if changed:
                break
    edged = []
    for box in boxes:
        x0 = 0 if box.x0 < space else box.x0
        x1 = width if width - box.x1 < space else box.x1
        edged.append(Rect(x0, box.y0, x1, box.y1))
    return edged


def logic(cell):
    """The cell in the order that its ROWS give, or else in the first of the least demanding orders that
    routes."""
    if cell.rows:
        return ordered(cell, cell.rows)
    candidates = place.orders(cell)
    if not candidates:
        raise place.PlaceError(f"{cell.name}: no order of its devices fits {cell.sites} sites")
    failures = []
    for rows in candidates:
        try:
            drawn = ordered(cell, rows)
        except (place.PlaceError, router.RouteError) as problem:
            failures.append(f"{place.rows_text(rows)}\n  {problem}")
            continue
        drawn.searched = True
        return drawn
    raise router.RouteError("*", f"none of the {len(candidates)} least demanding orders routes:\n" + "\n".join(failures))


def ordered(cell, rows):
    placement = place.place(cell, rows)
    fixed, nets = problem(cell, placement)
    result = router.Router(placement.width, fixed, nets).run()
    shapes = template.wells(placement.width, standard=place.standard_spans(placement))
    shapes += [Shape(shape.layer, shape.rect, "" if shape.layer == "diff" else shape.net)
               for shape in fixed if shape.layer != "npc"]
    shapes += [shape for shape in result.shapes if shape.layer != "npc"]
    npc = [shape.rect for shape in fixed + result.shapes if shape.layer == "npc"]
    shapes += [Shape("npc", rect) for rect in npc_cover(npc, placement.width)]
    check_npc(shapes)
    shapes = tidy(shapes, placement.width)
    shapes = join_poly(shapes, placement.width)
    layout = Layout(cell.name, placement.width, shapes, rows=rows)
    for port in cell.ports:
        # li1.pin marks only the landing, as the kit's cells mark theirs. Magic reads the pin layer as li1,
        # so a copy over the whole net would stand in for a li1 wire that is missing.
        x, y = result.access[port]
        landing = Rect.centred(x, y, PIN_SQUARE, PIN_SQUARE)
        own = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in layout.layer("li1", port)])
        if not (db.Region(db.Box(landing.x0, landing.y0, landing.x1, landing.y1)) - own).is_empty():
            raise router.RouteError(port, f"li1 does not cover the landing at {landing.microns()}")
        layout.pins[port] = [landing]
        layout.labels.append(("li1", port, x, y))
        # the pin's own met1 is part of the pin, so that the block's router may land on it or beside it
        layout.pin_metal[port] = [shape.rect for shape in shapes if shape.layer == "met1" and shape.net == port]
        for piece in groups(layout.pin_metal[port]):
            x, y = piece[0].centre
            layout.labels.append(("met1", port, x, y))
    check_areas(layout)
    return layout


def check_npc(shapes):
    """npc kept licon.4 from every diffusion contact."""
    for rect in (shape.rect for shape in shapes if shape.layer == "licon"):
        if any(rect.overlaps(p.rect) for p in shapes if p.layer == "poly"):
            continue
        for box in (shape.rect for shape in shapes if shape.layer == "npc"):
            if rect.distance(box) < RULES["licon.4"]:
                raise router.RouteError("npc", f"comes within {RULES['licon.4']} nm of a diffusion contact at "
                                        f"{rect.microns()}")


def between(pair):
    """The gap between two parallel edges of a fault, over the length where they face each other."""
    first, second = pair.first, pair.second
    if first.x1 == first.x2 and second.x1 == second.x2:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        left, right = sorted((first.x1, second.x1))
        if high > low and right > left:
            return Rect(left, low, right, high)
    if first.y1 == first.y2 and second.y1 == second.y2:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        bottom, top = sorted((first.y1, second.y1))
        if high > low and top > bottom:
            return Rect(low, bottom, high, top)
    return None


def patches(box, least):
    """Boxes that fill a neck or notch: the pair's bounding box as it is, then widened to `least` across
    one side or both, each way about the box."""
    def spans(low, high):
        if high - low >= least:
            return [(low, high)]
        extra = least - (high - low)
        return [(low - extra // 2, low - extra // 2 + least), (low - extra, high), (low, low + least)]

    found = [Rect(box.left, box.bottom, box.right, box.top)]
    for xs in spans(box.left, box.right):
        found.append(Rect(xs[0], box.bottom, xs[1], box.top))
    for ys in spans(box.bottom, box.top):
        found.append(Rect(box.left, ys[0], box.right, ys[1]))
    for xs in spans(box.left, box.right):
        for ys in spans(box.bottom, box.top):
            found.append(Rect(xs[0], ys[0], xs[1], ys[1]))
    snapped = []
    for rect in found:
        rect = Rect(rect.x0 - rect.x0 % 5, rect.y0 - rect.y0 % 5, rect.x1 + (-rect.x1) % 5, rect.y1 + (-rect.y1) % 5)
        if rect not in snapped:
            snapped.append(rect)
    return snapped


def tidy(shapes, width, rounds=8):
    """Fill the necks and notches where a wire meets a stripe off its axis, then check the spacing between nets."""
    width_rule = {"li1": RULES["li.1"], "met1": RULES["m1.1"]}
    space_rule = {"li1": RULES["li.3"], "met1": RULES["m1.2"]}
    out = [shape for shape in shapes if shape.layer not in width_rule or not shape.net]

    for layer in width_rule:
        regions = net_regions(shapes, layer)
        nets = list(regions)
        margin = template.EDGE_MARGIN[layer]
        for net in nets:
            others = other_nets(regions, net)
            region = regions[net]
            for _ in range(rounds):
                faults = region.width_check(width_rule[layer]) + region.space_check(space_rule[layer])
                if faults.is_empty():
                    break
                for pair in faults.each():
                    before = faults.count()
                    gap = between(pair)
                    for patch in ([gap] if gap else []) + patches(pair.bbox(), width_rule[layer]):
                        inside = patch.x0 >= margin and patch.x1 <= width - margin
                        patch_region = boxes([patch])
                        if not inside or not patch_region.separation_check(others, space_rule[layer]).is_empty():
                            continue
                        trial = (region + patch_region).merged()
                        if (trial.width_check(width_rule[layer]) + trial.space_check(space_rule[layer])).count() < before:
                            region = trial
                            break
            regions[net] = region
            left = region.width_check(width_rule[layer]) + region.space_check(space_rule[layer])
            if not left.is_empty():
                raise router.RouteError(net, f"{layer} keeps a neck or notch at {next(left.each()).bbox()}")
            for polygon in region.decompose_trapezoids_to_region().each():
                box = polygon.bbox()
                out.append(Shape(layer, Rect(box.left, box.bottom, box.right, box.top), net))
        check_spacing(regions, layer, space_rule[layer])
    return out


def boxes(rects):
    return db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects])


def net_regions(shapes, layer):
    """Each net's merged shapes on one layer, by net name."""
    nets = sorted({shape.net for shape in shapes if shape.layer == layer and shape.net})
    return {net: boxes(s.rect for s in shapes if s.layer == layer and s.net == net).merged() for net in nets}


def other_nets(regions, net):
    found = db.Region()
    for other, region in regions.items():
        if other != net:
            found += region
    return found


def check_spacing(regions, layer, space):
    for net, region in regions.items():
        close = region.separation_check(other_nets(regions, net), space)
        if not close.is_empty():
            raise router.RouteError(net, f"{layer} comes within {space} nm of another net at {next(close.each()).bbox()}")


def join_poly(shapes, width):
    """Fill the gaps under poly.2 between pieces of one net's poly, off the diffusion. Gate contacts of
    neighbouring fingers can land a few nanometres apart, which the router does not see because it routes
    li1 and met1."""
    space, least = RULES["poly.2"], RULES["poly.1a"]
    margin = template.EDGE_MARGIN["poly"]
    diffusion = boxes(shape.rect for shape in shapes if shape.layer == "diff").sized(RULES["poly.4"])
    regions = net_regions(shapes, "poly")
    out = list(shapes)
    for net in list(regions):
        others = other_nets(regions, net)
        region = regions[net]
        faults = region.width_check(least) + region.space_check(space)
        if faults.is_empty():
            continue
        for pair in faults.each():
            before = faults.count()
            gap = between(pair)
            for patch in ([gap] if gap else []) + patches(pair.bbox(), least):
                patch_region = boxes([patch])
                if patch.x0 < margin or patch.x1 > width - margin or not (patch_region & diffusion).is_empty():
                    continue
                if not patch_region.separation_check(others, space).is_empty():
                    continue
                trial = (region + patch_region).merged()
                left = trial.width_check(least) + trial.space_check(space)
                if left.count() < before:
                    region, faults = trial, left
                    break
        if not faults.is_empty():
            raise router.RouteError(net, f"poly keeps a neck or gap at {next(faults.each()).bbox()}")
        regions[net] = region
        out = [shape for shape in out if not (shape.layer == "poly" and shape.net == net)]
        for polygon in region.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            out.append(Shape("poly", Rect(box.left, box.bottom, box.right, box.top), net))
    check_spacing(regions, "poly", space)
    return out


def check_areas(layout):
    for layer, least in (("li1", RULES["li.6"]), ("met1", RULES["m1.6"])):
        for group in groups(layout.layer(layer)):
            if merged_area(group) < least:
                box = group[0]
                for rect in group[1:]:
                    box = box.union(rect)
                raise router.RouteError(layer, f"a piece at {box.microns()} is under the least area")


def tap(cell):
    width = cell.sites * template.SITE
    shapes = template.wells(width, implants=False) + template.rails(width)
    shapes += [
        Shape("nsdm", Rect(0, -template.RAIL_BAND, width, template.RAIL_BAND)),
        Shape("psdm", Rect(0, template.RAIL_BAND, width, template.TAP_PSDM_TOP)),
        Shape("nsdm", Rect(0, template.TAP_NSDM_BOTTOM, width, template.HEIGHT - template.RAIL_BAND)),
        Shape("psdm", Rect(0, template.HEIGHT - template.RAIL_BAND, width, template.HEIGHT + template.RAIL_BAND)),
    ]
    centre = width // 2
    licon = RULES["licon.1"]
    enclosure = RULES["licon.7"]
    half = 95                                   # a 190 nm tap clears nsd.10b's area with one licon

    # substrate tap below the well by difftap.11, well tap inside it by difftap.10 and in its nsdm by nsd.5a,
    # each with its licon at the rail end
    taps = (("VGND", template.TAP_P_BOTTOM, template.TAP_P_TOP),
            ("VPWR", max(template.TAP_NSDM_BOTTOM + RULES["nsd.5a"], template.WELL_EDGE + RULES["difftap.10"]),
             template.TAP_N_TOP))
    if template.TAP_P_TOP > template.WELL_EDGE - RULES["difftap.11"]:
        raise place.PlaceError(f"{cell.name}: the substrate tap reaches within difftap.11 of the well")
    for net, bottom, top in taps:
        if top - bottom < licon + 2 * enclosure:
            raise place.PlaceError(f"{cell.name}: the {net} tap is {top - bottom} nm tall, under the "
                                   f"{licon + 2 * enclosure} nm that one licon takes")
        shapes.append(Shape("tap", Rect(centre - half, bottom, centre + half, top), net))
        if net == "VGND":
            cut = Rect.centred(centre, bottom + enclosure + licon // 2, licon, licon)
            wire = Rect(centre - licon // 2, 0, centre + licon // 2, cut.y1 + RULES["li.5"])
        else:
            cut = Rect.centred(centre, top - enclosure - licon // 2, licon, licon)
            wire = Rect(centre - licon // 2, cut.y0 - RULES["li.5"], centre + licon // 2, template.HEIGHT)
        shapes += [Shape("licon", cut, net), Shape("li1", wire, net)]
    return Layout(cell.name, width, shapes)


def fill(cell):
    width = cell.sites * template.SITE
    return Layout(cell.name, width, template.wells(width) + template.rails(width))


def draw(cell):
    layout = {"logic": logic, "tap": tap, "fill": fill}[cell.kind](cell)
    half = template.HEIGHT
    for rail, y in (("VGND", 0), ("VPWR", half)):
        layout.labels.append(("met1", rail, layout.width // 2, y))
    if "VPB" in cell.power:
        layout.labels.append(("nwell", "VPB", template.SITE // 2, template.HEIGHT))
    if "VNB" in cell.power:
        layout.labels.append(("pwell", "VNB", template.SITE // 2, 0))
    return layout


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.name)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        top.add(gdstk.rectangle((shape.rect.x0 / 1000, shape.rect.y0 / 1000),
                                (shape.rect.x1 / 1000, shape.rect.y1 / 1000), layer=layer, datatype=datatype))
    for net, rects in layout.pins.items():
        layer, datatype = LAYERS["li1.pin"]
        for rect in rects:
            top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=layer, datatype=datatype))
    for net, rects in layout.pin_metal.items():
        layer, datatype = LAYERS["met1.pin"]
        for rect in rects:
            top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=layer, datatype=datatype))
    for rail in ("VGND", "VPWR"):
        layer, datatype = LAYERS["met1.pin"]
        for rect in layout.layer("met1", rail):
            if rect.x0 == 0 and rect.x1 == layout.width:
                top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                        layer=layer, datatype=datatype))
    for layer_name, text, x, y in layout.labels:
        layer, texttype = LAYERS[f"{layer_name}.label"]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def write_rows(layout, folder):
    """The order chosen for a cell that leaves it open, in the form of a description's ROWS."""
    path = Path(folder) / f"{layout.name}.rows"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {layout.name}: device order chosen by bowl.place and routed by bowl.router (generated)\n"
                    + place.rows_text(layout.rows) + "\n")
    return path
