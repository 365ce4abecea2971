import os
from pathlib import Path

import klayout.db as db
import pytest

from bowl import describe, layout, template
from bowl.geometry import Rect, Shape
from bowl.tech import RULES
from conftest import ROOT

WIDTH = 8 * template.SITE
CLEAR = RULES["hvtp.4"]
LEAST = RULES["hvtp.1"]


def test_hvt_cell_keeps_one_hvtp_band():
    assert template.hvtp_spans(WIDTH) == [(0, WIDTH)]


def test_standard_strip_is_cut_out_with_its_clearance():
    spans = template.hvtp_spans(WIDTH, [(1500, 2200)])
    assert spans == [(0, 1500 - CLEAR), (2200 + CLEAR, WIDTH)]


def test_piece_just_under_the_least_width_is_dropped():
    # two strips leaving hvtp.1 less 5 nm between their clearances
    left_end = 1000
    right_start = left_end + 2 * CLEAR + LEAST - 5
    spans = template.hvtp_spans(WIDTH, [(400, left_end), (right_start, right_start + 500)])
    assert all(high - low >= LEAST for low, high in spans)
    assert not any(low == left_end + CLEAR for low, _ in spans)


def test_piece_of_exactly_the_least_width_is_kept():
    left_end = 1000
    right_start = left_end + 2 * CLEAR + LEAST
    spans = template.hvtp_spans(WIDTH, [(400, left_end), (right_start, right_start + 500)])
    assert (left_end + CLEAR, right_start - CLEAR) in spans


def test_gap_at_an_edge_is_widened_to_the_least_spacing_either_side():
    near_left = template.hvtp_spans(WIDTH, [(0, LEAST - CLEAR - 5)])
    assert near_left == [(LEAST, WIDTH)]
    near_right = template.hvtp_spans(WIDTH, [(WIDTH - LEAST + CLEAR + 5, WIDTH)])
    assert near_right == [(0, WIDTH - LEAST)]


def test_gap_of_the_least_spacing_at_an_edge_stays():
    assert template.hvtp_spans(WIDTH, [(0, LEAST - CLEAR)]) == [(LEAST, WIDTH)]


def test_sliver_left_at_an_edge_is_dropped():
    spans = template.hvtp_spans(WIDTH, [(CLEAR + LEAST - 5, 1400)])
    assert spans == [(1400 + CLEAR, WIDTH)]


# the drawn cells against the template's table (doc/template.rst, Site and rails, Wells and implants)
LAYERS = {"nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "tap": (65, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "areaid.standardc": (81, 4), "prBoundary": (236, 0)}
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def boxes(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in region.each()))


def region(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()


def covered(found, band):
    return (db.Region(db.Box(*band)) - found).is_empty()


def rails(found, width, half):
    """The bands along both edges that `found` covers across the whole width, each as wide as it is drawn
    (from `half` each side of the edge, checked 5 nm either way)."""
    bands = []
    for y in (0, 2380):
        low, high = y - half, y + half
        if covered(found, (0, low, width, high)) and not covered(found, (0, low, width, high + 5)) \
                and not covered(found, (0, low - 5, width, high)):
            bands.append((0, low, width, high))
    return bands


def template_of(path, name, tap=False):
    """The template's values as drawn: boundary, rails, wells and implants, in nm."""
    width = boxes(path, name, "prBoundary")[0][2]
    return {
        "prBoundary": [(0, 0, width, 2380)],
        "areaid.standardc": [(0, 0, width, 2380)],
        "nwell": [(-190, 1130, width + 190, 2570)],
        "nsdm": [(0, -190, width, 190), (0, 1295, width, 2190)] if tap else [(0, -190, width, 915)],
        "psdm": [(0, 190, width, 855), (0, 2190, width, 2570)] if tap else [(0, 1235, width, 2570)],
        "rails": [(0, -240, width, 240), (0, 2140, width, 2620)],
        "li1 rails": [(0, -85, width, 85), (0, 2295, width, 2465)],
        "mcon": [(230 + 460 * k - 85, y - 85, 230 + 460 * k + 85, y + 85) for y in (0, 2380)
                 for k in range(width // 460)],
    }


def drawn_template(path, name):
    width = boxes(path, name, "prBoundary")[0][2]
    met1 = region(path, name, "met1")
    li1 = region(path, name, "li1")
    return {
        "prBoundary": boxes(path, name, "prBoundary"),
        "areaid.standardc": boxes(path, name, "areaid.standardc"),
        "nwell": boxes(path, name, "nwell"),
        "nsdm": boxes(path, name, "nsdm"),
        "psdm": boxes(path, name, "psdm"),
        "rails": rails(met1, width, 240),
        "li1 rails": rails(li1, width, 85),
        "mcon": [box for box in boxes(path, name, "mcon") if box[1] in (-85, 2295)],
    }


def test_logic_cells_follow_the_template(library):
    for name, entry in library.items():
        found, wanted = drawn_template(entry.gds, name), template_of(entry.gds, name)
        wanted["mcon"] = sorted(wanted["mcon"])
        assert found == wanted, name
        # hvtp over the p row, from the well edge to the top edge, wherever it is drawn
        assert all(box[1] == 1130 and box[3] == 2380 for box in boxes(entry.gds, name, "hvtp")), name


@pytest.mark.parametrize("name, tap", [("bowl_tap_1", True), ("bowl_fill_1", False), ("bowl_fill_4", False)])
def test_tap_and_fill_follow_the_template(tmp_path, name, tap):
    drawing = layout.draw(describe.load(ROOT / "cells" / f"{name}.py"))
    gds = layout.write_gds(drawing, tmp_path / f"{name}.gds")
    found, wanted = drawn_template(gds, name), template_of(gds, name, tap)
    wanted["mcon"] = sorted(wanted["mcon"])
    assert found == wanted


# the tap table of doc/template.rst (Taps): p+ from 0.32 to 0.73 and n+ from 1.42 to 2.06, 0.135 from each side
def test_tap_diffusions_sit_as_the_table_gives(tmp_path):
    drawing = layout.draw(describe.load(ROOT / "cells" / "bowl_tap_1.py"))
    gds = layout.write_gds(drawing, tmp_path / "bowl_tap_1.gds")
    assert boxes(gds, "bowl_tap_1", "tap") == [(135, 320, 325, 730), (135, 1420, 325, 2060)]


def test_a_moved_well_edge_is_seen(tmp_path):
    drawing = layout.draw(describe.load(ROOT / "cells" / "bowl_fill_1.py"))
    drawing.shapes = [Shape(shape.layer, Rect(shape.rect.x0, shape.rect.y0 + 5, shape.rect.x1, shape.rect.y1), shape.net)
                      if shape.layer == "nwell" else shape for shape in drawing.shapes]
    gds = layout.write_gds(drawing, tmp_path / "bowl_fill_1.gds")
    assert drawn_template(gds, "bowl_fill_1")["nwell"] != template_of(gds, "bowl_fill_1")["nwell"]


def test_kit_inverter_has_the_same_overhang_and_rails():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS
    if not path.is_file():
        raise FileNotFoundError(f"no kit GDS at {path}")
    name = "sky130_fd_sc_hd__inv_1"
    width = boxes(path, name, "prBoundary")[0][2]
    well = boxes(path, name, "nwell")
    assert len(well) == 1 and well[0][0] == -190 and well[0][2] == width + 190 and well[0][3] == 2720 + 190
    rails = [box for box in boxes(path, name, "met1") if box[0] == 0 and box[2] == width]
    assert [box[3] - box[1] for box in rails] == [480, 480]


# the pin landing table of doc/template.rst (Pins and tracks) against bowl_ptm_1 as drawn
def landing_table(text):
    start = text.index("Pin  x       Track y")
    rows = {}
    for line in text[start:].splitlines()[2:]:
        if line.startswith("==="):
            break
        pin, x, y = line.split()
        rows[pin] = (round(float(x) * 1000), round(float(y) * 1000))
    if not rows:
        raise ValueError("the landing table has no rows")
    return rows


def test_landing_table_is_the_drawing(library):
    table = landing_table((ROOT / "doc" / "template.rst").read_text())
    layout_ = db.Layout()
    layout_.read(str(library["bowl_ptm_1"].gds))
    labels = {shape.text_string: (shape.text_trans.disp.x, shape.text_trans.disp.y)
              for shape in layout_.cell("bowl_ptm_1").shapes(layout_.find_layer(67, 5)).each() if shape.is_text()}
    assert table == labels


def test_landing_table_reader():
    text = "Pin  x       Track y\n===  ======  =========\nA0   1.610   0.51\n===  ======  =========\n"
    assert landing_table(text) == {"A0": (1610, 510)}
    with pytest.raises(ValueError):
        landing_table(text.replace("Pin  x", "Pins x"))
    with pytest.raises(ValueError):
        landing_table("Pin  x       Track y\n===  ======  =========\n===  ======  =========\n")
