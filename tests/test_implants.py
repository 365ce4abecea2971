# The implant deck on layouts made of shapes, on the library's cells placed in pairs, and on a planted fill
import klayout.db as db
import pytest

from bowl import describe, implants, layout, template
from bowl.geometry import Rect, Shape
from bowl.tech import LAYERS
from conftest import ROOT

# a p+ tap in psdm and an n+ diffusion in nsdm, each 0.5 um square, far apart; each implant ends at its
# active's right or top edge, so that the other implant can come up to it from there
P_TAP = {"tap": [(0, 0, 0.5, 0.5)], "psdm": [(-0.2, -0.2, 0.5, 0.7)]}
N_DIFF = {"diff": [(10, 0, 10.5, 0.5)], "nsdm": [(9.8, -0.2, 10.7, 0.5)]}


def write(path, shapes, name="top"):
    """A GDS of one cell holding `shapes`, {layer: [(x0, y0, x1, y1) in um]}."""
    target = db.Layout()
    target.dbu = 0.001
    cell = target.create_cell(name)
    for layer, boxes in shapes.items():
        index = target.layer(*LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    target.write(str(path))
    return path


def merged(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def rules(path):
    return sorted({finding.rule for finding in implants.block_findings(path)})


# spacing to the opposite implant, on each side of nsd.7 and for both kinds of active
@pytest.mark.parametrize("gap, found", [(0.125, ["nsd.7"]), (0.135, [])])
def test_nsdm_beside_a_p_tap(tmp_path, gap, found):
    shapes = merged(P_TAP, N_DIFF, {"nsdm": [(0.5 + gap, 0, 1.5, 0.5)]})
    assert rules(write(tmp_path / "a.gds", shapes)) == found


@pytest.mark.parametrize("gap, found", [(0.125, ["psd.7"]), (0.135, [])])
def test_psdm_beside_an_n_diffusion(tmp_path, gap, found):
    shapes = merged(P_TAP, N_DIFF, {"psdm": [(10, 0.5 + gap, 10.5, 1.5)]})
    assert rules(write(tmp_path / "a.gds", shapes)) == found


# corner to corner the distance is euclidean: 0.1 by 0.1 um is 0.141 um, 0.09 by 0.09 um is 0.127 um
@pytest.mark.parametrize("step, found", [(0.1, []), (0.09, ["nsd.7"])])
def test_corner_to_corner(tmp_path, step, found):
    shapes = merged(P_TAP, N_DIFF, {"nsdm": [(0.5 + step, 0.5 + step, 1.5, 1.5)]})
    assert rules(write(tmp_path / "a.gds", shapes)) == found


def test_nsdm_touching_a_p_tap_is_found(tmp_path):
    shapes = merged(P_TAP, N_DIFF, {"nsdm": [(0.5, 0, 1.5, 0.5)]})
    assert "nsd.7" in rules(write(tmp_path / "a.gds", shapes))


def test_an_overlap_of_the_implants_is_found(tmp_path):
    shapes = merged(P_TAP, N_DIFF, {"nsdm": [(5, 5, 6, 6)], "psdm": [(5.5, 5.5, 7, 7)]})
    found = implants.block_findings(write(tmp_path / "a.gds", shapes))
    assert [finding.rule for finding in found] == ["nsdm over psdm"]
    assert (found[0].x, found[0].y) == pytest.approx((5.75, 5.75))
    assert found[0].text == "0.500 by 0.500 um"


def test_the_clean_layout_has_no_finding(tmp_path):
    assert rules(write(tmp_path / "a.gds", merged(P_TAP, N_DIFF))) == []


# inputs that can't be judged
def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(implants.ImplantError, match="no GDS"):
        implants.block_findings(tmp_path / "missing.gds")


def test_an_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(implants.ImplantError, match="can't be read"):
        implants.block_findings(path)


@pytest.mark.parametrize("shapes, words", [
    ({"tap": [(0, 0, 0.5, 0.5)], "psdm": [(-0.2, -0.2, 0.7, 0.7)]}, "no nsdm"),
    (N_DIFF, "no psdm"),
    ({"nsdm": [(0, 0, 1, 1)], "psdm": [(2, 0, 3, 1)]}, "no diff or tap"),
])
def test_a_layout_without_a_layer_to_judge_fails(tmp_path, shapes, words):
    with pytest.raises(implants.ImplantError, match=words):
        implants.block_findings(write(tmp_path / "a.gds", shapes))


def test_the_command_line_fails_on_a_find_and_on_a_bad_input(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", merged(P_TAP, N_DIFF))
    faulty = write(tmp_path / "faulty.gds", merged(P_TAP, N_DIFF, {"nsdm": [(0.6, 0, 1.5, 0.5)]}))
    assert implants.main(["--block", str(clean)]) == 0
    assert implants.main(["--block", str(faulty)]) == 1
    assert "1 implant findings" in capsys.readouterr().out
    assert implants.main(["--block", str(tmp_path / "missing.gds")]) == 2


# placements
def test_every_pair_is_placed_side_by_side_and_across_each_rail():
    site = template.SITE
    found = implants.placements(["a", "b"], {"a": site, "b": 2 * site})
    # per ordered pair: four flips side by side, and each rail at sites(first) + sites(second) + 1 offsets, turned
    # or not
    counts = {("a", "a"): 4 + 2 * 3 * 2, ("a", "b"): 4 + 2 * 4 * 2, ("b", "a"): 4 + 2 * 4 * 2,
              ("b", "b"): 4 + 2 * 5 * 2}
    assert len(found) == sum(counts.values())
    boxes = {}
    for label, parts in found:
        boxes[label] = [transformation * db.Box(0, 0, site if name == "a" else 2 * site, template.HEIGHT)
                        for name, transformation in parts]
    assert boxes["a beside b flipped"] == [db.Box(0, 0, site, 2380), db.Box(site, 0, 3 * site, 2380)]
    assert boxes["a with b across VPWR, turned, -2 sites"][1] == db.Box(-2 * site, 2380, 0, 4760)
    assert boxes["b with a across VGND, +2 sites"][1] == db.Box(2 * site, -2380, 3 * site, 0)


# the library's own cells
def drawn(name, folder, change=None):
    cell = describe.load(ROOT / "cells" / f"{name}.py")
    drawing = layout.draw(cell)
    if change:
        drawing.shapes = [change(shape) for shape in drawing.shapes]
    return layout.write_gds(drawing, folder / f"{name}.gds")


def test_every_cell_pair_is_clean(library, tmp_path):
    paths = [entry.gds for entry in library.values()]
    paths += [drawn(name, tmp_path) for name in ("bowl_tap_1", "bowl_fill_1", "bowl_fill_2", "bowl_fill_4")]
    found, count = implants.pair_findings(paths)
    assert count > len(paths) ** 2
    assert found == [], "\n".join(finding.line() for finding in found[:10])


# A fill_1 whose nsdm reaches 0.32 um below its edge, so that it covers the p+ tap of a tap mirrored below it
def test_a_fill_whose_nsdm_reaches_over_a_mirrored_tap_is_found(tmp_path):
    def lowered(shape):
        if shape.layer == "nsdm" and shape.rect.y0 == -template.RAIL_BAND:
            return Shape("nsdm", Rect(shape.rect.x0, -320, shape.rect.x1, shape.rect.y1), shape.net)
        return shape

    paths = [drawn("bowl_tap_1", tmp_path), drawn("bowl_fill_1", tmp_path, lowered)]
    found, _ = implants.pair_findings(paths)
    across = [finding for finding in found if finding.where.startswith("bowl_tap_1 with bowl_fill_1 across VGND")]
    assert {finding.rule for finding in across} == {"nsd.7", "nsdm over psdm"}


def test_split_placements_find_the_same(tmp_path):
    def lowered(shape):
        if shape.layer == "nsdm" and shape.rect.y0 == -template.RAIL_BAND:
            return Shape("nsdm", Rect(shape.rect.x0, -320, shape.rect.x1, shape.rect.y1), shape.net)
        return shape

    paths = [drawn("bowl_tap_1", tmp_path), drawn("bowl_fill_1", tmp_path, lowered), drawn("bowl_fill_2", tmp_path)]
    whole, count = implants.pair_findings(paths, parts=1)
    split, split_count = implants.pair_findings(paths, workers=2, parts=5)
    assert whole and split_count == count
    assert sorted(whole, key=repr) == sorted(split, key=repr)

    # more parts than placements leaves some parts empty
    few = [drawn("bowl_tap_1", tmp_path / "alone")]
    assert implants.pair_findings(few, parts=1)[1] == implants.pair_findings(few, parts=40)[1] == 16


# bowl_tap_1 as drawn at 8f31b92: psdm over its VGND band and nsdm over its VPWR band
def test_the_earlier_tap_is_found(library, tmp_path):
    earlier = {"tap": [(0.135, 0.27, 0.325, 0.68), (0.135, 1.42, 0.325, 2.17)], "psdm": [(0, -0.19, 0.46, 0.805)],
               "nsdm": [(0, 1.295, 0.46, 2.57)], "prBoundary": [(0, 0, 0.46, 2.38)]}
    paths = [write(tmp_path / "bowl_tap_1.gds", earlier, "bowl_tap_1"), drawn("bowl_fill_1", tmp_path),
             library["bowl_ptm_1"].gds]
    found, _ = implants.pair_findings(paths)
    assert {finding.rule for finding in found} == {"nsd.7", "psd.7", "nsdm over psdm"}
    assert all("bowl_tap_1" in finding.where for finding in found)
