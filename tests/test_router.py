import math

import pytest

from bowl import router, template
from bowl.geometry import Rect, Shape

SPACE = {"li1": 170, "met1": 140}       # li.3 and m1.2
WIDTH = 4 * template.SITE


def stripe(net, x0, y0, x1, y1, layer="li1"):
    return Shape(layer, Rect(x0, y0, x1, y1), net)


def gap(first, second):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def spacing_faults(shapes, layer, space):
    """Pairs of shapes of different nets on `layer` that come closer than `space`."""
    found = []
    chosen = [shape for shape in shapes if shape.layer == layer]
    if not chosen:
        raise ValueError(f"no {layer} shapes to check")
    for index, first in enumerate(chosen):
        for second in chosen[index + 1:]:
            if first.net != second.net and gap(first.rect, second.rect) < space:
                found.append((first, second, gap(first.rect, second.rect)))
    return found


def touching(first, second):
    """Joined through a shared area or a shared edge of some length; a corner alone does not join."""
    overlap_x = min(first.x1, second.x1) - max(first.x0, second.x0)
    overlap_y = min(first.y1, second.y1) - max(first.y0, second.y0)
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


JOINS = {("li1", "li1"), ("met1", "met1"), ("poly", "poly"), ("mcon", "li1"), ("mcon", "met1"),
         ("licon", "li1"), ("licon", "poly")}


def groups(shapes):
    """Shapes split into connected groups, with mcon joining li1 to met1 and licon joining li1 to poly."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            a, b = shapes[first], shapes[second]
            if (a.layer, b.layer) not in JOINS and (b.layer, a.layer) not in JOINS:
                continue
            cut = a.layer in ("mcon", "licon") or b.layer in ("mcon", "licon")
            if (a.rect.overlaps(b.rect) if cut else touching(a.rect, b.rect)):
                parent[root(first)] = root(second)
    found = {}
    for index, shape in enumerate(shapes):
        found.setdefault(root(index), []).append(shape)
    return list(found.values())


# the checks on their own
def test_gap_and_spacing_faults_at_the_limit():
    left = stripe("a", 0, 0, 170, 400)
    clear = stripe("b", 340, 0, 510, 400)
    close = stripe("b", 335, 0, 505, 400)
    assert gap(left.rect, clear.rect) == 170
    assert spacing_faults([left, clear], "li1", 170) == []
    assert len(spacing_faults([left, close], "li1", 170)) == 1
    assert len(spacing_faults([close, left], "li1", 170)) == 1
    assert spacing_faults([left, stripe("a", 200, 0, 370, 400)], "li1", 170) == []


def test_spacing_faults_corner_and_overlap():
    corner = stripe("a", 0, 0, 100, 100, "met1")
    assert spacing_faults([corner, stripe("b", 200, 200, 300, 300, "met1")], "met1", 140) == []     # 141.4 nm
    assert len(spacing_faults([corner, stripe("b", 195, 195, 300, 300, "met1")], "met1", 140)) == 1  # 134.4 nm
    assert len(spacing_faults([corner, stripe("b", 50, 50, 300, 300, "met1")], "met1", 140)) == 1


def test_spacing_faults_needs_shapes():
    with pytest.raises(ValueError, match="no met1"):
        spacing_faults([stripe("a", 0, 0, 170, 170)], "met1", 140)


def test_groups_join_through_cuts_only():
    li = stripe("a", 0, 0, 170, 400)
    metal = stripe("a", 0, 0, 400, 230, "met1")
    assert len(groups([li, metal])) == 2
    assert len(groups([li, metal, stripe("a", 0, 30, 170, 200, "mcon")])) == 1
    assert len(groups([li, stripe("a", 170, 400, 340, 800)])) == 2
    assert len(groups([li, stripe("a", 170, 300, 340, 800)])) == 1


# a routable problem: a and b cross, g joins a gate to a stripe, a and g are pins
def routable():
    gate = router.GateTerminal(1380, "both", "g", 150, 870, 1405, Rect(1305, 105, 1455, 2275))
    nets = [
        router.Net("a", [stripe("a", 300, 400, 470, 800), stripe("a", 910, 1580, 1080, 1980)], pin=True),
        router.Net("b", [stripe("b", 910, 400, 1080, 800), stripe("b", 300, 1580, 470, 1980)]),
        router.Net("g", [stripe("g", 1580, 300, 1750, 700)], [gate], pin=True),
    ]
    fixed = template.rails(WIDTH) + [shape for net in nets for shape in net.stripes] + [Shape("poly", gate.stub, "g")]
    return fixed, nets


@pytest.fixture(scope="module")
def routed():
    fixed, nets = routable()
    return fixed, nets, router.Router(WIDTH, fixed, nets).run()


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_routed_nets_keep_spacing(routed, layer):
    fixed, _, result = routed
    shapes = [shape for shape in fixed + result.shapes if shape.layer in ("li1", "met1")]
    assert any(shape.layer == layer for shape in result.shapes)
    assert spacing_faults(shapes, layer, SPACE[layer]) == []


def test_routed_nets_join_their_terminals(routed):
    fixed, nets, result = routed
    for net in nets:
        terminals = net.stripes + [Shape("poly", gate.stub, net.name) for gate in net.gates]
        own = terminals + [shape for shape in result.shapes if shape.net == net.name and shape.layer != "npc"]
        joined = [group for group in groups(own) if any(terminal in group for terminal in terminals)]
        assert len(joined) == 1, f"net {net.name} is in {len(joined)} pieces"
    assert any(shape.layer == "licon" and shape.net == "g" for shape in result.shapes)


def test_routed_pins_land_on_tracks(routed):
    _, _, result = routed
    assert set(result.access) == {"a", "g"}
    for name, (x, y) in result.access.items():
        assert y in template.TRACKS
        square = Rect.centred(x, y, 170, 170)
        assert any(shape.layer == "li1" and shape.net == name and shape.rect.contains(square)
                   for shape in result.shapes), f"no li1 of {name} under its landing at {x}, {y}"


# an unroutable problem: a's left stripe sits in a ring of w's li1, at li.3, under a lid of w's met1
def walled(lid=True):
    inner = Rect(500, 1000, 670, 1300)
    hole = inner.grown(SPACE["li1"])
    ring = [Rect(hole.x0 - 170, hole.y0 - 170, hole.x1 + 170, hole.y0), Rect(hole.x0 - 170, hole.y1, hole.x1 + 170, hole.y1 + 170),
            Rect(hole.x0 - 170, hole.y0, hole.x0, hole.y1), Rect(hole.x1, hole.y0, hole.x1 + 170, hole.y1)]
    fixed = [Shape("li1", rect, "w") for rect in ring]
    if lid:
        fixed.append(Shape("met1", Rect(hole.x0 - 170, hole.y0 - 170, hole.x1 + 170, hole.y1 + 170), "w"))
    nets = [
        router.Net("a", [Shape("li1", inner, "a"), stripe("a", 1500, 1000, 1670, 1300)]),
        router.Net("c", [stripe("c", 1500, 300, 1670, 600), stripe("c", 1500, 1700, 1670, 2000),
                         stripe("c", 1200, 1700, 1370, 2000)]),
    ]
    fixed += template.rails(WIDTH) + [shape for net in nets for shape in net.stripes]
    return fixed, nets


def test_walled_terminal_raises_route_error_naming_its_net():
    fixed, nets = walled()
    with pytest.raises(router.RouteError) as caught:
        router.Router(WIDTH, fixed, nets).run()
    assert caught.value.net == "a"
    assert str(caught.value).startswith("net a:")


def test_walled_terminal_escapes_on_met1_without_the_lid():
    fixed, nets = walled(lid=False)
    result = router.Router(WIDTH, fixed, nets).run()
    assert any(shape.layer == "met1" and shape.net == "a" for shape in result.shapes)
    shapes = [shape for shape in fixed + result.shapes if shape.layer in ("li1", "met1")]
    assert spacing_faults(shapes, "li1", SPACE["li1"]) == []


# two nets across a corridor between walls of w's li1 that holds one li1 wire, under a lid of w's met1 or
# without it
CORRIDOR_WIDTH = 8 * template.SITE


def corridor(lid):
    wall = [Rect(1400, 255, 2280, 850), Rect(1400, 1360, 2280, 2125)]
    fixed = [Shape("li1", rect, "w") for rect in wall]
    if lid:
        fixed.append(Shape("met1", Rect(1230, 380, 2450, 2000), "w"))
    nets = [
        router.Net("p", [stripe("p", 300, 950, 470, 1250), stripe("p", 3200, 950, 3370, 1250)]),
        router.Net("q", [stripe("q", 900, 1500, 1070, 1900), stripe("q", 2600, 1500, 2770, 1900)]),
    ]
    fixed += template.rails(CORRIDOR_WIDTH) + [shape for net in nets for shape in net.stripes]
    return fixed, nets


def test_two_nets_on_one_track_route_with_a_detour():
    fixed, nets = corridor(lid=False)
    result = router.Router(CORRIDOR_WIDTH, fixed, nets).run()
    assert any(shape.layer == "met1" and shape.net in ("p", "q") for shape in result.shapes)
    shapes = [shape for shape in fixed + result.shapes if shape.layer in ("li1", "met1")]
    for layer in ("li1", "met1"):
        assert spacing_faults(shapes, layer, SPACE[layer]) == []


def test_two_nets_on_one_track_without_a_detour_name_the_clashes():
    fixed, nets = corridor(lid=True)
    with pytest.raises(router.RouteError) as caught:
        router.Router(CORRIDOR_WIDTH, fixed, nets).run(rounds=8)
    clashes = caught.value.clashes
    assert {name for name, _ in clashes} == {"p", "q"}
    assert clashes == router.ranked(dict(clashes))
    assert "after 8 rounds" in str(caught.value)
    assert str(caught.value).index(f"{clashes[0][0]} ({clashes[0][1]})") < str(caught.value).index(f"{clashes[1][0]} (")


@pytest.mark.parametrize("counts", [{"a": 2, "b": 5, "c": 2}, {"c": 2, "b": 5, "a": 2}])
def test_clashes_rank_most_first_then_by_name(counts):
    assert router.ranked(counts) == [("b", 5), ("a", 2), ("c", 2)]


def test_history_keeps_pace_with_the_present_price():
    fixed, nets = corridor(lid=True)
    routing = router.Router(CORRIDOR_WIDTH, fixed, nets)
    with pytest.raises(router.RouteError):
        routing.run(rounds=30)
    history, present = routing.prices
    growth = [router.PRESENT_START * router.PRESENT_GROWTH ** k for k in range(30)]
    assert present == pytest.approx(growth[-1] * router.PRESENT_GROWTH)
    # an element that clashed in every round has gathered the step times every round's present price
    assert max(history.values()) == pytest.approx(router.HISTORY_STEP * sum(growth) / router.PRESENT_START)
    assert max(history.values()) > present
