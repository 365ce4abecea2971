import pytest

from bowl import describe, layout, schematic, tech
from bowl.tech import nm

# kind, W, L, and the size the refusal must name
REFUSED = [
    ("nfet_01v8", 0.35, 0.15, "W = 0.35 um"),
    ("nfet_01v8", 0.36, 0.19, "L = 0.19 um"),
    ("nfet_01v8", 0.415, 0.19, "L = 0.19 um"),
    ("pfet_01v8_hvt", 0.41, 0.15, "W = 0.41 um"),
    ("pfet_01v8", 0.41, 0.15, "W = 0.41 um"),
    ("nfet_01v8", 0.42, 0.145, "L = 0.145 um"),
    ("pfet_01v8_hvt", 0.42, 0.145, "L = 0.145 um"),
    ("pfet_01v8", 0.42, 0.145, "L = 0.145 um"),
    ("nfet_01v8", 100.005, 0.15, "W = 100.005 um"),
    ("nfet_01v8", 0.362, 0.15, "W = 0.362 um"),
]

ACCEPTED = [
    ("nfet_01v8", 0.36, 0.15),
    ("nfet_01v8", 0.36, 0.18),
    ("nfet_01v8", 0.42, 0.19),
    ("pfet_01v8_hvt", 0.42, 0.15),
    ("pfet_01v8", 0.42, 0.15),
    ("nfet_01v8", 100.0, 100.0),
]


# bowl.tech.check_size alone
@pytest.mark.parametrize("kind, w, l, size", REFUSED)
def test_check_size_refuses(kind, w, l, size):
    with pytest.raises(tech.SizeError) as caught:
        tech.check_size(kind, w, l, "cell/m1")
    assert "cell/m1" in str(caught.value) and size in str(caught.value)


@pytest.mark.parametrize("kind, w, l", ACCEPTED)
def test_check_size_accepts(kind, w, l):
    tech.check_size(kind, w, l, "cell/m1")


def test_check_size_refuses_unknown_kind():
    with pytest.raises(tech.SizeError, match="cell/m1: unknown device kind 'nfet_01v8_lvt'"):
        tech.check_size("nfet_01v8_lvt", 0.42, 0.15, "cell/m1")


@pytest.mark.parametrize("kind, w, name", [
    ("nfet_01v8", 0.36, "sky130_fd_pr__special_nfet_01v8"),
    ("nfet_01v8", 0.415, "sky130_fd_pr__special_nfet_01v8"),
    ("nfet_01v8", 0.42, "sky130_fd_pr__nfet_01v8"),
    ("pfet_01v8_hvt", 0.42, "sky130_fd_pr__pfet_01v8_hvt"),
    ("pfet_01v8", 0.42, "sky130_fd_pr__pfet_01v8"),
])
def test_model_names(kind, w, name):
    assert tech.model(kind, w) == name


# the same limits through a cell description; each size goes in through the inverter's SIZES
THROUGH_CASE = [
    ("range_inverter", {"wn": 0.35}, "pulldown", "W = 0.35 um"),
    ("range_inverter", {"wn": 0.36, "l": 0.19}, "pulldown", "L = 0.19 um"),
    ("range_inverter", {"wp": 0.41}, "pullup", "W = 0.41 um"),
    ("range_inverter_svt", {"wp": 0.41}, "pullup", "W = 0.41 um"),
    ("range_inverter", {"l": 0.145}, "pulldown", "L = 0.145 um"),
]


@pytest.mark.parametrize("case, sizes, device, size", THROUGH_CASE)
def test_description_refuses_before_drawing(cases, case, sizes, device, size):
    with pytest.raises(describe.CellError) as caught:
        describe.load(cases / f"{case}.py", sizes)
    assert f"{case}/{device}" in str(caught.value) and size in str(caught.value)


@pytest.mark.parametrize("case, sizes", [
    ("range_inverter", {"wn": 0.36, "wp": 0.42, "l": 0.15}),
    ("range_inverter", {"wn": 0.36, "wp": 0.42, "l": 0.18}),
    ("range_inverter_svt", {"wn": 0.42, "wp": 0.42, "l": 0.15}),
])
def test_description_draws_at_the_limit(cases, case, sizes):
    cell = describe.load(cases / f"{case}.py", sizes)
    drawing = layout.draw(cell)
    heights = sorted(rect.height for rect in drawing.layer("diff"))
    assert heights == sorted([nm(sizes["wn"]), nm(sizes["wp"])])
    widths = {rect.width for rect in drawing.layer("poly") if rect.height > 1000}
    assert widths == {nm(sizes["l"])}
    assert set(drawing.pins) == {"A", "Y"} and all(drawing.pins.values())


# schematic names of narrow and full-width devices
def models(cell):
    found = {}
    for line in schematic.netlist(cell).splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = words[5]
    return found


def test_schematic_names_narrow_nfet_special(cases):
    cell = describe.load(cases / "range_inverter.py", {"wn": 0.36})
    assert models(cell) == {"pulldown": "sky130_fd_pr__special_nfet_01v8", "pullup": "sky130_fd_pr__pfet_01v8_hvt"}


def test_schematic_names_full_width_nfet(cases):
    cell = describe.load(cases / "range_inverter_svt.py", {"wn": 0.42})
    assert models(cell) == {"pulldown": "sky130_fd_pr__nfet_01v8", "pullup": "sky130_fd_pr__pfet_01v8"}
