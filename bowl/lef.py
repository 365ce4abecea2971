"""LEF abstracts written from the layout's own shapes in its GDS."""

from pathlib import Path

import klayout.db as db

from . import template
from .tech import LAYERS

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
USES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


def um(value):
    return f"{value / 1000:.3f}"


def rects(region):
    return [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()]


def region(cell, name):
    layer, datatype = LAYERS[name]
    index = cell.layout().find_layer(layer, datatype)
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def port_lines(layer, boxes):
    lines = ["    PORT", f"      LAYER {layer} ;"]
    lines += [f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]
    return lines + ["    END"]


def label_nets(cell, name, drawn=False):
    """Shapes of one layer by the label text that lies on them: its pin shapes, or with `drawn` the drawn
    metal that holds the label. A label off every pin shape, or a shape under two nets' labels, is
    refused."""
    layer, texttype = LAYERS[f"{name}.label"]
    index = cell.layout().find_layer(layer, texttype)
    pins = list(region(cell, f"{name}.pin").merged().each())
    polygons = list(region(cell, name).merged().each()) if drawn else pins
    found, owners = {}, {}
    if index is None:
        return found
    for text in cell.shapes(index).each():
        if not text.is_text():
            continue
        point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
        if not any(pin.inside(point) for pin in pins):
            raise ValueError(f"{cell.name}: the label {text.text_string} lies on no {name} pin shape")
        touched = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
        if not touched:
            raise ValueError(f"{cell.name}: the label {text.text_string} lies on no drawn {name}")
        for number in touched:
            if owners.setdefault(number, text.text_string) != text.text_string:
                raise ValueError(f"{cell.name}: one {name} shape carries both {owners[number]} and "
                                 f"{text.text_string}")
        found.setdefault(text.text_string, db.Region())
        found[text.text_string] += db.Region([polygons[number] for number in touched])
    return found


def macro(cell, description):
    layout = cell.layout()
    box = region(cell, "prBoundary").bbox()
    if box.left != 0 or box.bottom != 0 or box.top != template.HEIGHT or box.right % template.SITE:
        raise ValueError(f"{cell.name}: prBoundary {box} is not the row template's")
    lines = [f"MACRO {cell.name}", f"  CLASS {CLASSES[description.kind]} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(box.right)} BY {um(box.top)} ;", "  SYMMETRY X Y ;",
             f"  SITE {template.SITE_NAME} ;"]
    # li1.pin marks only each pin's landing, so a pin takes the whole li1 polygon under its label
    signals = label_nets(cell, "li1", drawn=True)
    metals = label_nets(cell, "met1")
    rails = {name: region for name, region in metals.items() if name in description.power}
    pin_li, pin_met1 = db.Region(), db.Region()
    for name, direction in description.ports.items():
        if name not in signals:
            raise ValueError(f"{cell.name}: pin {name} has no li1 pin shape")
        lines += [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;", "    USE SIGNAL ;"]
        ports = port_lines("li1", rects(signals[name]))
        if name in metals:
            ports = ports[:-1] + [f"      LAYER met1 ;"] + port_lines("met1", rects(metals[name]))[2:]
            pin_met1 += metals[name]
        lines += ports + [f"  END {name}"]
        pin_li += signals[name]
    strays = [name for name in metals if name not in description.ports and name not in description.power]
    if strays:
        raise ValueError(f"{cell.name}: met1 pin shapes carry {', '.join(strays)}, which is no port")
    for name in description.power:
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {USES[name]} ;"]
        if name in ("VPWR", "VGND"):
            if name not in rails:
                raise ValueError(f"{cell.name}: rail {name} has no met1 pin shape")
            lines += ["    SHAPE ABUTMENT ;"] + port_lines("met1", rects(rails[name]))
        elif name == "VPB":
            lines += port_lines("nwell", rects(region(cell, "nwell")))
        else:
            lines += port_lines("pwell", [db.Box(0, 0, box.right, template.WELL_EDGE)])
        lines.append(f"  END {name}")
    obstruction = []
    rail_metal = db.Region()
    for shapes in rails.values():
        rail_metal += shapes
    for layer, rest in (("li1", region(cell, "li1") - pin_li), ("met1", region(cell, "met1") - rail_metal - pin_met1)):
        if not rest.is_empty():
            obstruction += [f"      LAYER {layer} ;"]
            obstruction += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def site():
    return (HEADER + f"SITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(template.SITE)} BY {um(template.HEIGHT)} ;\nEND {template.SITE_NAME}\n\nEND LIBRARY\n")


def write(gds, description, folder):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(description.name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {description.name}")
    text = f"# {description.name}: generated from its GDS by bowl.lef; do not edit\n" + HEADER + "\n" + \
        macro(cell, description) + "\nEND LIBRARY\n"
    path = Path(folder) / f"{description.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_site(folder):
    path = Path(folder) / f"{template.SITE_NAME}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {template.SITE_NAME}: generated by bowl.lef; do not edit\n" + site())
    return path
