"""A cell redrawn at other sizes in a folder of its own, signed off for drc and lvs and extracted by signoff."""

import json
import subprocess
from pathlib import Path

from . import layout, lef, place, router, schematic

LIMITS = "signoff/bowl.limits.toml"
TAP = "bowl_tap_1"

# A variant is routed at its first width and wider ones until ROUTED widths have failed to route. Widths where
# the order search finds no order don't count, since fingers that the rows can't pair need more sites first,
# but no width past the first plus WIDEST is tried.
ROUTED = 4
WIDEST = 6


class VariantError(RuntimeError):
    pass


class Miss(RuntimeError):
    """A variant that can't be drawn, routed or signed off as it stands: recorded, and the run goes on."""

    def __init__(self, status, message):
        super().__init__(message)
        self.status = status


def one_line(problem):
    """A router's or placer's message in one line: the first order's reason where it lists several."""
    lines = [line.strip() for line in str(problem).splitlines() if line.strip()]
    if len(lines) > 3 and lines[0].endswith("routes:"):
        count = lines[0].removeprefix("net *: ").split(" least")[0].replace("none of the ", "")
        return f"{count} orders fail, the first with {lines[3]}"
    return " ".join(lines)


def by_width(problems):
    """(sites, reason) pairs as one line, neighbouring widths with the same reason joined ('7 to 9 sites')."""
    groups = []
    for sites, reason in problems:
        if groups and groups[-1][2] == reason and groups[-1][1] == sites - 1:
            groups[-1][1] = sites
        else:
            groups.append([sites, sites, reason])
    return "; ".join(f"{first} sites: {reason}" if first == last else f"{first} to {last} sites: {reason}"
                     for first, last, reason in groups)


def draw(cell_at, first, folder, routed_most=ROUTED):
    """The cell that `cell_at(sites)` describes, drawn at `first` sites or a wider width; its GDS, schematic
    and LEF in `folder`, the sites it took and what refused the narrower widths. A miss names what refused
    each width: the order search, or routing of the orders that it chose. Routing stops after `routed_most`
    widths have failed."""
    folder = Path(folder)
    problems, routed = [], 0
    for sites in range(first, first + WIDEST + 1):
        cell = cell_at(sites)
        try:
            drawn = layout.draw(cell)
        except place.PlaceError as problem:
            problems.append((sites, f"the order search: {one_line(problem)}"))
            continue
        except router.RouteError as problem:
            problems.append((sites, f"routing: {one_line(problem)}"))
            routed += 1
            if routed == routed_most:
                break
            continue
        gds = layout.write_gds(drawn, folder / "gds" / f"{cell.name}.gds")
        if drawn.searched:
            layout.write_rows(drawn, folder)
        schematic.write(cell, folder)
        lef.write(gds, cell, folder)
        return cell, sites, by_width(problems)
    raise Miss("no route" if routed else "no order", by_width(problems))


def config(name, folder):
    """A sign-off configuration of the variant alone, with the library's tap cell for the well ties."""
    folder = Path(folder)
    path = folder / "variant.toml"
    path.write_text(f"""include = "{LIMITS}"
name = "{name}"

[library]
cells = ["{name}", "{TAP}"]
layout = "{folder.as_posix()}/gds/{{cell}}.gds"
schematic = "{folder.as_posix()}/{{cell}}.spice"
lef = ["{folder.as_posix()}/{{cell}}.lef", "lef/bowl_site.lef"]
tap = "{TAP}"

[[cell]]
name = "{TAP}"
layout = "build/gds/{TAP}.gds"
schematic = "cells/{TAP}.spice"
lef = ["lef/{TAP}.lef", "lef/bowl_site.lef"]
""")
    return path


def signed(name, report):
    """drc and lvs of the variant from sign-off's report: a Miss for the first that fails."""
    report = Path(report)
    if not report.is_file():
        raise VariantError(f"{name}: sign-off wrote no {report}")
    try:
        checks = dict(json.loads(report.read_text())["checks"])
    except (ValueError, KeyError, TypeError) as problem:
        raise VariantError(f"{name}: {report} can't be read ({problem})") from None
    for check in ("drc", "lvs"):
        if check not in checks:
            raise VariantError(f"{name}: {report} has no {check} check")
        items = [item for item in checks[check].get("items", [])
                 if item.get("name") == name or str(item.get("name", "")).startswith(name + "/")]
        if not items:
            raise VariantError(f"{name}: {report} judges no item of {name} in {check}")
        failed = [item for item in items if item.get("status") != "pass"]
        if failed:
            raise Miss(check, f"signoff {check}: " + "; ".join(f"{item.get('name')}: {item.get('text')}"
                                                             for item in failed))


def last_line(done):
    lines = (done.stdout + done.stderr).strip().splitlines()
    return lines[-1] if lines else f"exit status {done.returncode}"


def check(name, folder):
    """drc and lvs of the drawn variant; a Miss for the first that fails."""
    path = config(name, folder)
    done = subprocess.run(["signoff", "run", str(path), "--only", "drc,lvs"], capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise VariantError(f"{name}: signoff run failed: {last_line(done)}")
    signed(name, Path("build/signoff") / name / "report.json")
    return path


def extract(name, folder):
    """The variant's netlist as signoff extracts it."""
    folder = Path(folder)
    extracted = folder / "extracted"
    done = subprocess.run(["signoff", "extract", str(folder / "variant.toml"), name, "--to", str(extracted)],
                          capture_output=True, text=True)
    netlist = extracted / f"{name}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise VariantError(f"{name}: signoff extract failed: {last_line(done)}")
    return netlist


def sign_off(name, folder):
    check(name, folder)
    return extract(name, folder)
