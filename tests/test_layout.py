import math

import gdstk
import klayout.db as db
import pytest

from bowl import layout, lef, place, template
from bowl.geometry import Shape
from conftest import ROOT

LI1, LI1_LABEL, LI1_PIN = (67, 20), (67, 5), (67, 16)
MCON, MET1 = (67, 44), (68, 20)
LICON, POLY = (66, 44), (66, 20)
TRACKS = (510, 850, 1190, 1530, 1870)
CUT = 170                                # mcon
LANDING = (320, 260)                     # met1 of an mcon with a via1 on it, long side along the track
SITE, SITE_CENTRE = 460, 230
MET1_SPACE = 140                         # m1.2


# GDS reading
class Drawing:
    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise ValueError(f"{path} has no cell {name}")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    def labels(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [(shape.text_string, shape.text_trans.disp.x, shape.text_trans.disp.y)
                for shape in self.cell.shapes(index).each() if shape.is_text()]

    def under(self, layer, text, label_layer):
        """Polygons of `layer` that hold a label `text`; fails where there is no such label."""
        points = [(x, y) for name, x, y in self.labels(label_layer) if name == text]
        if not points:
            raise ValueError(f"{self.cell.name}: no label {text} on {label_layer}")
        return db.Region([polygon for polygon in self.region(layer).each()
                          if any(polygon.inside(db.Point(x, y)) for x, y in points)])

    def net(self, start):
        """li1 and met1 joined to the li1 region `start` through mcon, and through licon and poly."""
        li1, met1, mcon = self.region(LI1), self.region(MET1), self.region(MCON)
        poly, licon = self.region(POLY), self.region(LICON)
        own_li, own_met1, own_poly = li1.interacting(start), db.Region(), db.Region()
        while True:
            size = (own_li.count(), own_met1.count(), own_poly.count())
            own_met1 = met1.interacting(mcon.interacting(own_li))
            own_poly = poly.interacting(licon.interacting(own_li))
            own_li = li1.interacting(mcon.interacting(own_met1)) + li1.interacting(licon.interacting(own_poly)) + own_li
            own_li = li1.interacting(own_li)
            if (own_li.count(), own_met1.count(), own_poly.count()) == size:
                return own_li, own_met1


def boxes(region):
    return [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()]


def gap(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


# pin access
def access_points(pin, others, tracks=TRACKS):
    """Site centres on a met1 track where an mcon fits inside the pin's li1 and its met1 landing keeps
    m1.2 from every met1 shape in `others`."""
    if pin.is_empty():
        raise ValueError("the pin has no li1")
    blockers = boxes(others)
    area = pin.bbox()
    half = CUT // 2
    width, height = LANDING
    found = []
    for y in tracks:
        if y - half < area.bottom or y + half > area.top:
            continue
        first = area.left + half + (SITE_CENTRE - area.left - half) % SITE
        for x in range(first, area.right - half + 1, SITE):
            square = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if not (square - pin).is_empty():
                continue
            landing = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
            if all(gap(landing, blocker) >= MET1_SPACE for blocker in blockers):
                found.append((x, y))
    return found


def square_pin(x, y):
    return db.Region(db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))


# the landing around (1150, 850) spans x 990 to 1310 and y 720 to 980
def test_access_landing_just_clear():
    pin = square_pin(1150, 850)
    right, above = db.Box(1450, 700, 1700, 1000), db.Box(900, 1120, 1300, 1300)
    assert access_points(pin, db.Region([right, above])) == [(1150, 850)]
    assert access_points(pin, db.Region([above, right])) == [(1150, 850)]


@pytest.mark.parametrize("close, clear", [
    (db.Box(1445, 700, 1700, 1000), db.Box(900, 1120, 1300, 1300)),
    (db.Box(900, 1115, 1300, 1300), db.Box(1450, 700, 1700, 1000)),
])
def test_access_landing_5nm_closer(close, clear):
    pin = square_pin(1150, 850)
    assert access_points(pin, db.Region([close, clear])) == []
    assert access_points(pin, db.Region([clear, close])) == []


def test_access_corner_gap_is_euclidean():
    # 100 nm each way from the landing's corner is 141 nm, 95 nm each way is 134 nm
    pin = square_pin(1150, 850)
    assert access_points(pin, db.Region([db.Box(1410, 1080, 1600, 1200)])) == [(1150, 850)]
    assert access_points(pin, db.Region([db.Box(1405, 1075, 1600, 1200)])) == []


def test_access_blocked_by_the_rail():
    # on the lowest track the landing clears the VGND rail by exactly m1.2, and by 135 nm once the rail grows
    pin = square_pin(1150, 510)
    assert access_points(pin, db.Region([db.Box(0, -240, 2000, 240)])) == [(1150, 510)]
    assert access_points(pin, db.Region([db.Box(0, -240, 2000, 245)])) == []


def test_access_pin_off_every_track_or_site_centre():
    assert access_points(square_pin(1150, 680), db.Region()) == []
    assert access_points(square_pin(1000, 850), db.Region()) == []
    narrow = db.Region(db.Box(1065, 300, 1230, 2000))
    assert access_points(narrow, db.Region()) == []
    assert access_points(db.Region(db.Box(1065, 300, 1235, 2000)), db.Region()) == [(1150, y) for y in TRACKS]


def test_access_pin_without_li1():
    with pytest.raises(ValueError, match="no li1"):
        access_points(db.Region(), db.Region())


def test_net_follows_mcon_licon_and_poly(tmp_path):
    # P's li1 reaches a second li1 over met1, and a third through licon and poly; Q stands apart
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("joined")
    shapes = [
        (LI1, (0, 0, 170, 1000)), (LI1_PIN, (0, 0, 170, 1000)), (MCON, (0, 800, 170, 970)),
        (MET1, (-30, 770, 1200, 1000)), (MCON, (1000, 800, 1170, 970)), (LI1, (1000, 0, 1170, 1000)),
        (LICON, (1000, 100, 1170, 270)), (POLY, (950, 50, 1620, 320)), (LICON, (1400, 100, 1570, 270)),
        (LI1, (1400, 0, 1570, 450)), (MCON, (1400, 280, 1570, 450)), (MET1, (1370, 250, 1800, 480)),
        (LI1, (2000, 0, 2170, 1000)), (MCON, (2000, 600, 2170, 770)), (MET1, (1970, 570, 2400, 800)),
    ]
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    cell.shapes(layout.layer(*LI1_LABEL)).insert(db.Text("P", db.Trans(db.Point(85, 100))))
    cell.shapes(layout.layer(*LI1_LABEL)).insert(db.Text("Q", db.Trans(db.Point(2085, 100))))
    path = tmp_path / "joined.gds"
    layout.write(str(path))

    drawing = Drawing(path, "joined")
    own_li, own_met1 = drawing.net(drawing.under(LI1, "P", LI1_LABEL))
    assert own_li.area() == 170 * 1000 * 2 + 170 * 450
    assert own_met1.area() == 1230 * 230 + 430 * 230
    other_li, other_met1 = drawing.net(drawing.under(LI1, "Q", LI1_LABEL))
    assert other_li.area() == 170 * 1000 and other_met1.area() == 430 * 230
    with pytest.raises(ValueError, match="no label R"):
        drawing.under(LI1, "R", LI1_LABEL)


@pytest.mark.parametrize("name", ["bowl_ptm_1", "bowl_xor2dr_1", "bowl_and2dr_1", "bowl_dly_1"])
def test_every_signal_pin_has_track_access(library, name):
    drawing = Drawing(library[name].gds, name)
    met1 = drawing.region(MET1)
    missing = []
    for port in library[name].cell.ports:
        pin = drawing.under(LI1_PIN, port, LI1_LABEL) & drawing.region(LI1)
        _, own_met1 = drawing.net(pin)
        if not access_points(pin, met1 - own_met1):
            missing.append(port)
    assert missing == []


# li1 pin shapes
def landing_faults(drawing, ports):
    """Where the li1 pin shapes differ from one landing square under each port's li1 label."""
    faults = []
    labels = drawing.labels(LI1_LABEL)
    if sorted(name for name, _, _ in labels) != sorted(ports):
        faults.append(f"li1 labels {sorted(name for name, _, _ in labels)} for ports {sorted(ports)}")
    pins, li1 = drawing.region(LI1_PIN), drawing.region(LI1)
    squares = db.Region()
    for name, x, y in labels:
        square = square_pin(x, y)
        squares += square
        if not (square - pins).is_empty():
            faults.append(f"{name}: the landing at ({x}, {y}) is not all li1 pin shape")
        if not (square - li1).is_empty():
            faults.append(f"{name}: the landing at ({x}, {y}) is not all li1")
    for polygon in (pins - squares).each():
        faults.append(f"li1 pin shape beyond every landing at {polygon.bbox()}")
    return faults


@pytest.mark.parametrize("name", ["bowl_ptm_1", "bowl_xor2dr_1", "bowl_and2dr_1", "bowl_dly_1"])
def test_li1_pin_shapes_are_the_landings(library, name):
    drawing = Drawing(library[name].gds, name)
    assert landing_faults(drawing, library[name].cell.ports) == []
    assert drawing.region(LI1_PIN).count() == len(library[name].cell.ports)


def test_landing_check_refuses_a_pin_shape_over_the_wire(tmp_path):
    # Magic reads li1.pin as li1, so a pin shape over the whole wire would hide a gap in it
    def gds(pin_box, name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("wire")
        cell.shapes(layout.layer(*LI1)).insert(db.Box(1065, 300, 1235, 2000))
        cell.shapes(layout.layer(*LI1_PIN)).insert(pin_box)
        cell.shapes(layout.layer(*LI1_LABEL)).insert(db.Text("A", db.Trans(db.Point(1150, 510))))
        layout.write(str(tmp_path / name))
        return Drawing(tmp_path / name, "wire")

    assert landing_faults(gds(db.Box(1065, 425, 1235, 595), "square.gds"), ["A"]) == []
    faults = landing_faults(gds(db.Box(1065, 300, 1235, 2000), "whole.gds"), ["A"])
    assert faults == ["li1 pin shape beyond every landing at (1065,300;1235,425)",
                      "li1 pin shape beyond every landing at (1065,595;1235,2000)"]
    shifted = landing_faults(gds(db.Box(1065, 430, 1235, 600), "shifted.gds"), ["A"])
    assert len(shifted) == 2 and "not all li1 pin shape" in shifted[0]
    assert landing_faults(gds(db.Box(1065, 425, 1235, 595), "square.gds"), ["A", "B"])[0].startswith("li1 labels")


# a GDS with one pin label taken away or moved must not give a LEF
def relabel(source, target, name, text, point):
    drawing = Drawing(source, name)
    index = drawing.layout.find_layer(*LI1_LABEL)
    moved = 0
    for shape in list(drawing.cell.shapes(index).each()):
        if shape.is_text() and shape.text_string == text:
            if point is None:
                drawing.cell.shapes(index).erase(shape)
            else:
                shape.text = db.Text(text, db.Trans(db.Point(*point)))
            moved += 1
    assert moved == 1, f"{name} has {moved} labels {text}"
    drawing.layout.write(str(target))
    return target


def off_shape_point(drawing, port):
    """A point inside the bounding box of the port's li1 but off every li1 shape."""
    shape = drawing.under(LI1, port, LI1_LABEL)
    hollow = (db.Region(shape.bbox()) - drawing.region(LI1)).sized(-20)
    if hollow.is_empty():
        return None
    polygon = next(hollow.each())
    corner = next(polygon.each_point_hull())
    return corner.x, corner.y


def test_lef_refuses_missing_label(library, tmp_path):
    entry = library["bowl_ptm_1"]
    gds = relabel(entry.gds, tmp_path / "bowl_ptm_1.gds", entry.cell.name, "A0", None)
    with pytest.raises(ValueError, match="A0"):
        lef.write(gds, entry.cell, tmp_path / "lef")


def test_lef_refuses_label_clear_of_every_shape(library, tmp_path):
    entry = library["bowl_ptm_1"]
    gds = relabel(entry.gds, tmp_path / "bowl_ptm_1.gds", entry.cell.name, "A0", (10, template.HEIGHT // 2))
    with pytest.raises(ValueError, match="A0"):
        lef.write(gds, entry.cell, tmp_path / "lef")


def test_lef_refuses_label_inside_its_pin_bbox_but_off_the_shape(library, tmp_path):
    entry = library["bowl_ptm_1"]
    drawing = Drawing(entry.gds, entry.cell.name)
    chosen = [(port, off_shape_point(drawing, port)) for port in entry.cell.ports]
    chosen = [(port, point) for port, point in chosen if point is not None]
    assert chosen, "no pin of bowl_ptm_1 has li1 that is not a rectangle"
    port, point = chosen[0]
    gds = relabel(entry.gds, tmp_path / "bowl_ptm_1.gds", entry.cell.name, port, point)
    with pytest.raises(ValueError, match=port):
        lef.write(gds, entry.cell, tmp_path / "lef")


def test_lef_refuses_pin_shape_without_li1(library, tmp_path):
    entry = library["bowl_ptm_1"]
    drawing = Drawing(entry.gds, entry.cell.name)
    _, x, y = next(label for label in drawing.labels(LI1_LABEL) if label[0] == "A0")
    index = drawing.layout.find_layer(*LI1)
    for shape in list(drawing.cell.shapes(index).each()):
        if shape.bbox().overlaps(square_pin(x, y).bbox()):
            drawing.cell.shapes(index).erase(shape)
    gds = tmp_path / "bowl_ptm_1.gds"
    drawing.layout.write(str(gds))
    with pytest.raises(ValueError, match="A0 lies on no drawn li1"):
        lef.write(gds, entry.cell, tmp_path / "lef")


def test_lef_refuses_label_on_another_pins_shape(library, tmp_path):
    entry = library["bowl_ptm_1"]
    drawing = Drawing(entry.gds, entry.cell.name)
    _, x, y = next(label for label in drawing.labels(LI1_LABEL) if label[0] == "S")
    gds = relabel(entry.gds, tmp_path / "bowl_ptm_1.gds", entry.cell.name, "A0", (x, y))
    with pytest.raises(ValueError, match="A0"):
        lef.write(gds, entry.cell, tmp_path / "lef")


# the order search and the negotiation both run in a fixed order, so a cell is drawn alike every time
def contents(path):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    polygons = sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
                      for polygon in cell.polygons)
    labels = sorted((label.layer, label.texttype, label.text, tuple(label.origin)) for label in cell.labels)
    return cell.name, polygons, labels


def test_xor_is_drawn_alike_twice(library):
    # the other drawing is the one that `make drawing` wrote, in another process
    built = ROOT / "build" / "gds" / "bowl_xor2dr_1.gds"
    if not built.is_file():
        raise FileNotFoundError(f"no {built}; run make drawing first")
    first = contents(library["bowl_xor2dr_1"].gds)
    assert first[1] and first[2]
    assert contents(built) == first, f"{built} differs from this drawing (stale? run make drawing)"
    rows = ROOT / "build" / "cells" / "bowl_xor2dr_1.rows"
    assert rows.read_text().splitlines()[1:] == place.rows_text(library["bowl_xor2dr_1"].layout.rows).splitlines()


def test_contents_differ_on_a_moved_shape(library, tmp_path):
    drawing = library["bowl_xor2dr_1"].layout
    moved = layout.Layout(drawing.name, drawing.width, list(drawing.shapes), list(drawing.labels), dict(drawing.pins),
                          dict(drawing.pin_metal))
    index = next(index for index, shape in enumerate(moved.shapes) if shape.layer == "met1" and shape.net == "A")
    shape = moved.shapes[index]
    moved.shapes[index] = Shape(shape.layer, shape.rect.moved(5, 0), shape.net)
    assert contents(layout.write_gds(moved, tmp_path / "bowl_xor2dr_1.gds")) != contents(library["bowl_xor2dr_1"].gds)


# poly gaps between gate contacts of one net
def poly_pads(gap, net="m", other="m", diffusion=None):
    from bowl.geometry import Rect
    shapes = [Shape("poly", Rect(700, 825, 1170, 1095), net), Shape("poly", Rect(1170 + gap, 965, 1540, 1235), other)]
    if diffusion:
        shapes.append(Shape("diff", Rect(*diffusion), "n"))
    return shapes


def test_poly_gap_just_under_the_rule_is_joined():
    shapes = layout.join_poly(poly_pads(205), 3220)
    region = db.Region([db.Box(s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1) for s in shapes if s.layer == "poly"]).merged()
    assert region.count() == 1
    assert region.space_check(210).is_empty() and region.width_check(150).is_empty()


def test_poly_gap_at_the_rule_is_left_alone():
    shapes = poly_pads(210)
    assert layout.join_poly(shapes, 3220) == shapes


def test_poly_gap_to_another_net_fails():
    with pytest.raises(layout.router.RouteError, match="another net"):
        layout.join_poly(poly_pads(205, other="S"), 3220)


def test_poly_gap_that_needs_poly_on_diffusion_fails():
    with pytest.raises(layout.router.RouteError, match="neck or gap"):
        layout.join_poly(poly_pads(15, diffusion=(1100, 900, 1300, 1300)), 3220)


# npc near a diffusion contact
@pytest.mark.parametrize("gap, clear", [(90, True), (85, False), (0, False)])
def test_npc_to_a_diffusion_contact(gap, clear):
    from bowl.geometry import Rect
    shapes = [Shape("licon", Rect(1000, 1000, 1170, 1170), "A0"), Shape("npc", Rect(1170 + gap, 900, 1600, 1300))]
    if clear:
        layout.check_npc(shapes)
    else:
        with pytest.raises(layout.router.RouteError, match="licon|diffusion contact"):
            layout.check_npc(shapes)


def test_npc_over_a_poly_contact_is_allowed():
    from bowl.geometry import Rect
    shapes = [Shape("licon", Rect(1000, 1000, 1170, 1170), "m"), Shape("poly", Rect(950, 950, 1220, 1220), "m"),
              Shape("npc", Rect(900, 900, 1300, 1300))]
    layout.check_npc(shapes)
