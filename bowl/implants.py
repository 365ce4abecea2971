"""Our own implant deck: n/psd.7 and nsdm over psdm, which the kit's decks leave out beside taps.

    python3 -m bowl.implants --pairs build/gds/bowl_*.gds     every cell against every other
    python3 -m bowl.implants --block build/block/.../6_final.gds
"""

import argparse
import itertools
import multiprocessing
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import template
from .tech import LAYERS, RULES

SPACING = RULES["nsd.7"]
IMPLANTS = ("nsdm", "psdm", "diff", "tap")

# Placements stand this far apart, so that no two of them come within any rule of each other
PITCH = 40000
MARGIN = 1000
SHOWN = 20
PARTS = 16


class ImplantError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    x: float
    y: float
    text: str
    where: str = ""

    def line(self):
        place = f" in {self.where}" if self.where else ""
        return f"{self.rule}: {self.text} at ({self.x:.3f}, {self.y:.3f}){place}"


# reading
def read(path):
    path = Path(path)
    if not path.is_file():
        raise ImplantError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise ImplantError(f"{path} can't be read: {str(problem).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def regions(layout, cell):
    found = {}
    for name in IMPLANTS:
        index = layout.find_layer(*LAYERS[name])
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    empty = [name for name in ("nsdm", "psdm") if found[name].is_empty()]
    if found["diff"].is_empty() and found["tap"].is_empty():
        empty.append("diff or tap")
    if empty:
        raise ImplantError(f"{cell.name} has no {', '.join(empty)}, so there is nothing to judge")
    return found


# the rules
def findings(layout, cell):
    """Every place where a diffusion or tap comes within nsd.7 of the other implant, touching or under it
    included, and every overlap of nsdm and psdm. We draw no butted junction, so touching is a finding too."""
    shapes = regions(layout, cell)
    unit = layout.dbu
    active = shapes["diff"] + shapes["tap"]
    found = []
    for overlap in (shapes["nsdm"] & shapes["psdm"]).each():
        box = overlap.bbox()
        found.append(Finding("nsdm over psdm", box.center().x * unit, box.center().y * unit,
                             f"{box.width() * unit:.3f} by {box.height() * unit:.3f} um"))
    for rule, implant, other in (("nsd.7", "psdm", "nsdm"), ("psd.7", "nsdm", "psdm")):
        # p+ is diff or tap under psdm, and nsdm must keep its distance from it; n+ the other way about
        plus = active & shapes[implant]
        for polygon in plus.interacting(shapes[other]).each():
            box = polygon.bbox()
            found.append(Finding(rule, box.center().x * unit, box.center().y * unit,
                                 f"{other} touches or covers {implant[0]}+"))
        pairs = plus.separation_check(shapes[other], round(SPACING / 1000 / unit), False, db.Metrics.Euclidian)
        for pair in pairs.each():
            middle = pair.bbox().center()
            found.append(Finding(rule, middle.x * unit, middle.y * unit, f"{other} {pair.distance() * unit:.3f} um "
                                 f"from {implant[0]}+, under {SPACING / 1000:g}"))
    return found


# every row cell against every other
def placements(names, widths):
    """(label, [(cell, transformation)]) for each arrangement of two cells: side by side in each flip, and
    across each shared rail at each site offset, the far cell flipped about the rail and turned either way."""
    site, height = template.SITE, template.HEIGHT
    found = []
    for first, second in itertools.product(names, repeat=2):
        left, right = widths[first], widths[second]
        for left_turned, right_turned in itertools.product((False, True), repeat=2):
            label = (f"{first}{' flipped' if left_turned else ''} beside "
                     f"{second}{' flipped' if right_turned else ''}")
            found.append((label, [(first, db.Trans(db.Trans.M90, left, 0) if left_turned else db.Trans(0, 0)),
                                  (second, db.Trans(db.Trans.M90, left + right, 0) if right_turned
                                   else db.Trans(left, 0))]))
        for rail, y in (("VPWR", 2 * height), ("VGND", 0)):
            for offset in range(-(right // site), left // site + 1):
                for turned in (False, True):
                    x = offset * site
                    far = db.Trans(db.Trans.R180, x + right, y) if turned else db.Trans(db.Trans.M0, x, y)
                    label = (f"{first} with {second} across {rail}{', turned' if turned else ''}, "
                             f"{offset:+d} sites")
                    found.append((label, [(first, db.Trans(0, 0)), (second, far)]))
    return found


def pair_layout(paths, part=0, parts=1):
    """Every drawn cell of `paths` placed against every other, in one layout, and each placement's label and box;
    or, with `parts`, every parts-th placement from `part` on, so that the parts can run side by side."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for path in paths:
        single, top = read(path)
        if top.name in cells:
            raise ImplantError(f"{top.name} is given twice")
        target = layout.create_cell(top.name)
        target.copy_tree(top)
        cells[top.name] = target
    if not cells:
        raise ImplantError("no cell to place")
    widths = {}
    for name, cell in cells.items():
        index = layout.find_layer(*LAYERS["prBoundary"])
        box = cell.bbox_per_layer(index) if index is not None else db.Box()
        if box.empty() or box.bottom != 0 or box.top != template.HEIGHT or box.left != 0 or box.width() % template.SITE:
            raise ImplantError(f"{name} has no outline on the row template")
        widths[name] = box.width()
    top = layout.create_cell("implant_pairs")
    arrangements = placements(sorted(cells), widths)[part::parts]
    columns = max(1, int(len(arrangements) ** 0.5))
    boxes = []
    for number, (label, parts) in enumerate(arrangements):
        origin = db.Trans(PITCH * (number % columns), PITCH * (number // columns))
        box = db.Box()
        for name, transformation in parts:
            placed = top.insert(db.CellInstArray(cells[name].cell_index(), origin * transformation))
            box += placed.bbox()
        boxes.append((label, origin, box.enlarged(MARGIN, MARGIN)))
    return layout, top, boxes


def part_findings(job):
    paths, part, parts = job
    layout, top, boxes = pair_layout(paths, part, parts)
    if not boxes:
        return [], 0
    found = []
    for finding in findings(layout, top):
        point = db.Point(round(finding.x / layout.dbu), round(finding.y / layout.dbu))
        label, origin = next((label, origin) for label, origin, box in boxes if box.contains(point))
        local = origin.inverted() * point
        found.append(Finding(finding.rule, local.x * layout.dbu, local.y * layout.dbu, finding.text, label))
    return found, len(boxes)


def pair_findings(paths, workers=1, parts=PARTS):
    """The findings of every placement, and their count. The placements are split into parts, each judged in a
    layout of its own, because KLayout's flat checks slow down more than in proportion to the shapes they hold."""
    jobs = [(paths, part, parts) for part in range(parts)]
    if workers <= 1:
        results = [part_findings(job) for job in jobs]
    else:
        with multiprocessing.Pool(workers) as pool:
            results = pool.map(part_findings, jobs, chunksize=1)
    return [finding for found, _ in results for finding in found], sum(count for _, count in results)


def block_findings(path):
    layout, top = read(path)
    return findings(layout, top)


def report(found, what):
    lines = [finding.line() for finding in found[:SHOWN]]
    if len(found) > SHOWN:
        lines.append(f"... and {len(found) - SHOWN} more")
    verdict = f"{len(found)} implant findings in {what}" if found else f"no implant finding in {what}"
    return "\n".join(lines + [verdict])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowl.implants")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--pairs", nargs="+", metavar="GDS")
    group.add_argument("--block", metavar="GDS")
    options = parser.parse_args(argv)
    try:
        if options.pairs:
            found, count = pair_findings(options.pairs, len(os.sched_getaffinity(0)))
            what = f"{count} placements of {len(options.pairs)} cells"
        else:
            found, what = block_findings(options.block), options.block
    except ImplantError as problem:
        print(f"implant check failed: {problem}", file=sys.stderr)
        return 2
    print(report(found, what))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
