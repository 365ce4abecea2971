"""The fine-tuning study: bowl_ptm_1 redrawn, extracted and simulated at each size of four sweeps.

    python3 -m bowl.study --out doc/study.csv --plots build/doc [--workers N]
"""

import argparse
import csv
import datetime
import itertools
import json
import math
import multiprocessing
import shlex
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

from . import characterise, describe, figures, layout, lef, place, router, schematic, spice, template, tech

DESCRIPTION = "cells/bowl_ptm_1.py"
BASE_NAME = "bowl_ptm_1"
WORK = Path("build/study")
LIMITS = "signoff/bowl.limits.toml"
TAP = "bowl_tap_1"
CORNERS = ("tt", "ss")
C_WIDTH = 0.48                   # option c's pass W, um
KIT = "sky130_fd_sc_hd__mux2i_1"

# sites past a point's own width that are tried before the point counts as not routing
WIDER = 2

# the widest finger that each row of the template holds, um
ROW_WIDTH = {"n": (template.N_TOP_MAX - template.N_BOTTOM) / 1000, "p": (template.P_TOP - template.P_BOTTOM_MIN) / 1000}

# gate capacitance of S: S rises and S_N falls over CAP_RAMP, and the charge from S's source over CAP_WINDOW,
# over the supply, is the capacitance; the mean over the four states of A0 and A1
CAP_START = 0.2e-9
CAP_RAMP = 100e-12
CAP_WINDOW = 1e-9
CAP_STEP = 5e-12

# option d holds the gate capacitance of S on the schematic, the devices' own, to that of its first point
CAPACITANCE_SHARE = 0.02
D_START = (0.84, 0.15)           # pass W and L, um
D_STEP = 0.02                    # L step, um
D_POINTS = 16                    # L steps at most
# The sweep stops at a pass W of 0.44 um rather than the models' 0.42 um. At 0.42 um the ss model of
# pfet_01v8_hvt leaks 0.1 uA off at L = 0.39 um and 33 uA at 0.41 um (1.6 V, 100 C), against 2 pA at 0.44 um.
D_FLOOR = 0.44


class StudyError(RuntimeError):
    pass


class Miss(RuntimeError):
    """A point that can't be drawn, routed or signed off as it stands: recorded, and the sweep goes on."""

    def __init__(self, status, message):
        super().__init__(message)
        self.status = status


@dataclass(frozen=True)
class Point:
    """One size of one sweep. Widths are the device's whole width over its fingers, um."""
    option: str
    index: int
    swept: float
    pass_wn: float
    pass_wp: float
    pass_l: float
    pass_fingers: int
    inv_wn: float
    inv_wp: float
    inv_fingers: int
    sites: int

    @property
    def name(self):
        return f"{BASE_NAME}_{self.option}{self.index}" if self.option != "base" else f"{BASE_NAME}_base"

    def sizes(self):
        """The description's SIZES, per finger."""
        found = {"pass_l": self.pass_l, "pass_fingers": self.pass_fingers, "inv_fingers": self.inv_fingers}
        for key, whole, fingers in (("pass_wn", self.pass_wn, self.pass_fingers), ("pass_wp", self.pass_wp, self.pass_fingers),
                                    ("inv_wn", self.inv_wn, self.inv_fingers), ("inv_wp", self.inv_wp, self.inv_fingers)):
            each = round(whole * 1000 / fingers)
            if each % tech.GRID or abs(each * fingers - whole * 1000) > 0.01:
                raise StudyError(f"{self.name}: {key} of {whole:g} um does not split into {fingers} fingers on the "
                                 f"{tech.GRID} nm grid")
            found[key] = each / 1000
        return found


BASE = Point("base", 0, 0.0, 0.36, 0.42, 0.15, 1, 0.42, 0.63, 1, 7)


def sweeps():
    """Options a to c, each point with the width it is drawn at first, the least that routed in a trial run
    with four sites to spare. Option d's widths come from its capacitance search."""
    points = []

    # a: output inverter nfet W, pfet W at 1.5 times it
    for index, (wn, fingers, sites) in enumerate(((0.48, 1, 7), (0.72, 2, 8), (0.84, 2, 10), (0.96, 2, 10),
                                                   (1.08, 3, 10), (1.26, 3, 10)), 1):
        points.append(replace(BASE, option="a", index=index, swept=wn, inv_wn=wn, inv_wp=round(1.5 * wn, 3),
                              inv_fingers=fingers, sites=sites))

    # b: pass nfet and pfet W together
    for index, (wn, wp, fingers, sites) in enumerate(((0.42, 0.48, 1, 7), (0.48, 0.54, 1, 8), (0.72, 0.84, 2, 12),
                                                       (0.84, 0.90, 2, 11), (0.96, 0.96, 2, 12), (1.08, 1.08, 2, 11)), 1):
        points.append(replace(BASE, option="b", index=index, swept=wn, pass_wn=wn, pass_wp=wp, pass_fingers=fingers,
                              sites=sites))

    # c: pass L at a pass W of 0.48 um. At 0.42 um the ss models of pfet_01v8_hvt fail their own parameter
    # check from L = 0.43 um (Dsub and Pclm go negative at 100 C), and ngspice, which runs without that check
    # here, stops on a time step too small.
    for index, (length, sites) in enumerate(((0.15, 8), (0.22, 8), (0.29, 7), (0.36, 7), (0.43, 8), (0.50, 7)), 1):
        points.append(replace(BASE, option="c", index=index, swept=length, pass_wn=C_WIDTH, pass_wp=C_WIDTH,
                              pass_l=length, sites=sites))
    return points


def d_first():
    # 12 sites: at 11 no order routed in an early trial, the first leaving a li1 piece under li.6
    width, length = D_START
    return replace(BASE, option="d", index=1, swept=length, pass_wn=width, pass_wp=width, pass_l=length,
                   pass_fingers=fingers_for(width, length), sites=12)


def fingers_for(width, length):
    """The fewest fingers of one pass width that both rows hold and the models cover, or None."""
    for fingers in (1, 2, 3):
        each = width / fingers
        if round(width * 1000) % (tech.GRID * fingers):
            continue
        if each > min(ROW_WIDTH.values()) + 1e-9:
            continue
        try:
            for kind in ("nfet_01v8", "pfet_01v8_hvt"):
                tech.check_size(kind, each, length)
        except tech.SizeError:
            return None
        return fingers
    return None


# variants
def variant(point):
    cell = describe.load(DESCRIPTION, point.sizes())
    cell.name = point.name
    cell.sites = point.sites
    return cell


def one_line(problem):
    """A router's or placer's message in one line: the first order's reason where it lists several."""
    lines = [line.strip() for line in str(problem).splitlines() if line.strip()]
    if len(lines) > 3 and lines[0].endswith("routes:"):
        return f"{lines[0].split(' least')[0].replace('none of the ', '')} orders fail, the first with {lines[3]}"
    return " ".join(lines)


def draw(point, folder):
    """The variant drawn at its own width or up to WIDER sites more; its GDS, schematic and LEF in `folder`."""
    problems = []
    for sites in range(point.sites, point.sites + WIDER + 1):
        cell = variant(replace(point, sites=sites))
        try:
            drawn = layout.draw(cell)
        except (place.PlaceError, router.RouteError) as problem:
            problems.append(f"{sites} sites: {one_line(problem)}")
            continue
        gds = layout.write_gds(drawn, folder / "gds" / f"{cell.name}.gds")
        if drawn.searched:
            layout.write_rows(drawn, folder)
        schematic.write(cell, folder)
        lef.write(gds, cell, folder)
        return cell, sites, problems
    raise Miss("no route", "; ".join(problems))


def config(point, folder):
    """A sign-off configuration of the variant alone, with the library's tap cell for the well ties."""
    path = folder / "variant.toml"
    path.write_text(f"""include = "{LIMITS}"
name = "{point.name}"

[library]
cells = ["{point.name}", "{TAP}"]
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
        raise StudyError(f"{name}: sign-off wrote no {report}")
    try:
        checks = dict(json.loads(report.read_text())["checks"])
    except (ValueError, KeyError, TypeError) as problem:
        raise StudyError(f"{name}: {report} can't be read ({problem})") from None
    for check in ("drc", "lvs"):
        if check not in checks:
            raise StudyError(f"{name}: {report} has no {check} check")
        items = [item for item in checks[check].get("items", [])
                 if item.get("name") == name or str(item.get("name", "")).startswith(name + "/")]
        if not items:
            raise StudyError(f"{name}: {report} judges no item of {name} in {check}")
        failed = [item for item in items if item.get("status") != "pass"]
        if failed:
            raise Miss(check, "; ".join(f"{item.get('name')}: {item.get('text')}" for item in failed))


def last_line(done):
    lines = (done.stdout + done.stderr).strip().splitlines()
    return lines[-1] if lines else f"exit status {done.returncode}"


def sign_off(point, folder):
    path = config(point, folder)
    done = subprocess.run(["signoff", "run", str(path), "--only", "drc,lvs"], capture_output=True, text=True)
    report = Path("build/signoff") / point.name / "report.json"
    if done.returncode not in (0, 1):
        raise StudyError(f"{point.name}: signoff run failed: {last_line(done)}")
    signed(point.name, report)
    extracted = folder / "extracted"
    done = subprocess.run(["signoff", "extract", str(path), point.name, "--to", str(extracted)], capture_output=True, text=True)
    netlist = extracted / f"{point.name}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"{point.name}: signoff extract failed: {last_line(done)}")
    return netlist


# gate capacitance of S
def capacitance_lines(name, ports, vdd, prefix):
    """Four copies of the cell, one for each state of A0 and A1, with S rising and S_N falling; the lines and
    the currents of the S sources."""
    lines, vectors = [], []
    for index, (a0, a1) in enumerate(itertools.product((0, 1), repeat=2)):
        copy = f"{prefix}{index}"
        lines += [f"v{copy}_pwr {copy}_pwr 0 {vdd}",
                  f"v{copy}_a0 {copy}_a0 0 {a0 * vdd}",
                  f"v{copy}_a1 {copy}_a1 0 {a1 * vdd}",
                  f"v{copy}_s {copy}_s 0 {characterise.ramp(0, vdd, CAP_START, CAP_RAMP)}",
                  f"v{copy}_sn {copy}_sn 0 {characterise.ramp(vdd, 0, CAP_START, CAP_RAMP)}"]
        nets = {"A0": f"{copy}_a0", "A1": f"{copy}_a1", "S": f"{copy}_s", "S_N": f"{copy}_sn", "Y": f"{copy}_y",
                "VPWR": f"{copy}_pwr", "VPB": f"{copy}_pwr"}
        lines.append(characterise.instance(SimpleNamespace(name=name), ports, copy, nets))
        vectors.append(f"i(v{copy}_s)")
    return lines, vectors


def charge_capacitance(time, currents, vdd):
    """The mean over the copies of the charge that each S source gives over the window, over vdd."""
    values = []
    for name, current in currents.items():
        charge = -spice.integral(time, current, CAP_START, CAP_START + CAP_WINDOW)
        if not charge > 0:
            raise spice.MeasureError(f"{name} gives {charge:.4g} C as S rises, not a positive charge")
        values.append(charge / vdd)
    if not values:
        raise spice.MeasureError("no S source to take a capacitance from")
    return sum(values) / len(values)


def schematic_capacitances(points, folder):
    """The gate capacitance of S at tt on each point's schematic, all in one run. Each device has one finger
    whatever the point's own count, so that a width with no legal finger split can still be judged."""
    corner = spice.CORNERS["tt"]
    lines = [f"* gate capacitance of S on {len(points)} schematics", spice.models(corner).rstrip(),
             f".option gmin={figures.GMIN:g}", characterise.SOLVER]
    copies = []
    for number, point in enumerate(points):
        cell = variant(replace(point, pass_fingers=1, inv_fingers=1))
        cell.name = f"{BASE_NAME}_search{number}"
        more, vectors = capacitance_lines(cell.name, cell.port_order, corner.vdd, f"cap{number}_")
        lines += schematic.netlist(cell).splitlines() + more
        copies.append(vectors)
    written = [vector for vectors in copies for vector in vectors]
    lines += [".control", f"tran 1p {CAP_START + CAP_WINDOW:.9g} 0 {CAP_STEP:.6g}",
              "wrdata caps.txt " + " ".join(written), "quit", ".endc", ".end"]
    (Path(folder) / "caps.txt").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, "capacitance")
    time, waves = spice.read_columns(Path(folder) / "caps.txt", written)
    return [charge_capacitance(time, {vector: waves[vector] for vector in vectors}, corner.vdd) for vectors in copies]


def check_capacitance(reference, value, share=CAPACITANCE_SHARE):
    """Option d's rule: the gate capacitance of S within `share` of the first point's."""
    for what, number in (("the first point's", reference), ("this point's", value)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise StudyError(f"{what} gate capacitance of S is not measured ({number!r})")
    error = value / reference - 1
    if abs(error) > share:
        raise StudyError(f"the gate capacitance of S, {value:.5g}, is {error * 100:+.2f} % off the first "
                         f"point's {reference:.5g}, past {share * 100:g} %")
    return error


# the FO4 bench
def path_text(edge):
    side = " ".join(f"{name}={bit}" for name, bit in edge.side.items())
    return f"{edge.pin} {edge.input_edge} to {edge.output} {'rise' if edge.output_rose else 'fall'} ({side})"


def extremes(edges):
    """The fastest and the slowest edge; the first of equals."""
    if not edges:
        raise spice.MeasureError("no edge to take the fastest and slowest from")
    return min(edges, key=lambda edge: edge.delay), max(edges, key=lambda edge: edge.delay)


@dataclass
class Outcome:
    point: Point
    sites: int = 0
    area: float = 0.0
    status: str = "ok"
    message: str = ""
    corners: dict = field(default_factory=dict)      # corner: {fastest, slowest, capacitance}
    gate: float = math.nan                           # gate capacitance of S on the schematic, tt


def simulate(cell, netlist, folder, slew, load):
    """Each corner's FO4 edges, with the gate capacitance of S in the same run."""
    corners = {}
    for name in CORNERS:
        corner = spice.CORNERS[name]
        run = folder / name
        bench = figures.Bench(cell, netlist, load, figures.data_pins(cell), 0.0)
        more, vectors = capacitance_lines(cell.name, characterise.subckt_ports(netlist, cell.name), corner.vdd, "cap")
        text, planned, written, _, back, stop = figures.deck(bench, slew, corner, False, (more, "caps.txt", vectors))
        for file in ("waves.txt", "caps.txt"):
            (run / file).unlink(missing_ok=True)
        spice.run(text, run, "study")
        time, waves = spice.read_columns(run / "waves.txt", written)
        fastest, slowest = extremes(figures.measure(time, waves, cell, planned, corner.vdd, back, stop))
        time, currents = spice.read_columns(run / "caps.txt", vectors)
        corners[name] = {"fastest": fastest, "slowest": slowest,
                         "capacitance": charge_capacitance(time, currents, corner.vdd)}
    return corners


def run_point(job):
    """One point drawn, signed off for drc and lvs, extracted and simulated; a Miss is recorded, not raised."""
    point, slew, load = job
    folder = WORK / point.name
    outcome = Outcome(point, sites=point.sites)
    try:
        cell, outcome.sites, narrower = draw(point, folder)
        outcome.message = "; ".join(narrower)
        outcome.area = outcome.sites * template.SITE * template.HEIGHT / 1e6
        netlist = sign_off(point, folder)
        outcome.corners = simulate(cell, netlist, folder, slew, load)
    except Miss as miss:
        outcome.status, outcome.message = miss.status, str(miss)
    except (spice.SpiceError, spice.MeasureError, StudyError) as problem:
        # kept so that the rest of the sweep is written; the run still fails at the end
        outcome.status, outcome.message = "error", " ".join(str(problem).split())
    return outcome


# option d
@dataclass(frozen=True)
class Line:
    """Schematic capacitance of S against pass W at one L, through two widths."""
    length: float
    low: float
    high: float
    at_low: float
    at_high: float

    def width(self, capacitance):
        """The width on twice the grid, within [low, high], whose capacitance on the line is nearest."""
        slope = (self.at_high - self.at_low) / (self.high - self.low)
        if not slope > 0:
            raise StudyError(f"at L {self.length:g} um the gate capacitance of S does not grow with W")
        exact = self.low + (capacitance - self.at_low) / slope
        step = 2 * tech.GRID / 1000
        return round(min(max(exact, self.low), self.high) / step) * step


def width_floor(length):
    models = max(tech.KINDS[kind][1] if length <= tech.NARROW_MAX_L + 1e-9 else tech.NARROW_W
                 for kind in ("nfet_01v8", "pfet_01v8_hvt"))
    return max(models, D_FLOOR)


def d_lengths():
    _, length = D_START
    return [round(length + D_STEP * step, 3) for step in range(1, D_POINTS + 1)]


def d_points(target, folder):
    """Option d's later points, each with the W whose schematic capacitance of S is nearest `target`, and L
    stepped up until that W reaches its floor. A floor W whose capacitance is past the rule ends the sweep
    without a point. Two runs: the line at each L through its floor and D_START's W, then each L at the
    line's W and one grid step either side."""
    lengths = d_lengths()
    ends = [replace(BASE, pass_wn=width, pass_wp=width, pass_l=length)
            for length in lengths for width in (width_floor(length), D_START[0])]
    values = schematic_capacitances(ends, folder / "lines")
    lines = [Line(length, width_floor(length), D_START[0], values[2 * index], values[2 * index + 1])
             for index, length in enumerate(lengths)]
    step = 2 * tech.GRID / 1000
    candidates = []
    for line in lines:
        middle = line.width(target)
        for width in (middle - step, middle, middle + step):
            if line.low - 1e-9 <= width <= line.high + 1e-9:
                candidates.append((line, round(width, 3)))
    values = schematic_capacitances([replace(BASE, pass_wn=width, pass_wp=width, pass_l=line.length)
                                     for line, width in candidates], folder / "widths")
    points = []
    for index, line in enumerate(lines, 2):
        measured = [(width, value) for (owner, width), value in zip(candidates, values) if owner is line]
        width, stops = pick(measured, target, line.low)
        if width is None:
            break
        points.append((replace(BASE, option="d", index=index, swept=line.length, pass_wn=width, pass_wp=width,
                               pass_l=line.length), dict(measured)[width]))
        if stops:
            break
    return points


def pick(candidates, target, floor, share=CAPACITANCE_SHARE):
    """The width of (width, capacitance) `candidates` whose capacitance is nearest `target`, and whether the
    sweep stops there. It stops at `floor`, and a floor width past the rule gives no width at all."""
    if not candidates:
        raise StudyError("no candidate width to pick from")
    for width, value in candidates:
        for what, number in (("width", width), ("capacitance", value)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
                raise StudyError(f"a candidate's {what} is not a measured positive number ({number!r})")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise StudyError(f"the target capacitance is not a measured positive number ({target!r})")

    # Distances equal to a part in 1e9 are a tie, and the narrower width wins it, because it loads the data
    # inputs and the mux node less. The pick then does not hang on the candidates' order or on float noise.
    width, value = min(candidates, key=lambda candidate: (round(abs(candidate[1] - target) / target, 9), candidate[0]))
    if width > floor + 1e-9:
        return width, False
    try:
        check_capacitance(target, value, share)
    except StudyError:
        return None, True
    return width, True


def no_split(width, length):
    return (f"W {width:g} um at L {length:g} um fits neither one finger (the rows hold {ROW_WIDTH['n']:g} um of n "
            f"and {ROW_WIDTH['p']:g} um of p) nor fingers that the models cover")


def run_d_point(job):
    """An option d point at the width that its search chose, or a miss where no finger split draws it."""
    point, slew, load = job
    fingers = fingers_for(point.pass_wn, point.pass_l)
    if fingers is None:
        return Outcome(point, status="no finger split", message=no_split(point.pass_wn, point.pass_l))
    return run_point((replace(point, pass_fingers=fingers), slew, load))


# the run
def study(workers=None):
    load = figures.extracted([BASE_NAME])[BASE_NAME]
    slew = figures.input_slew([KIT])
    points = [BASE] + sweeps() + [d_first()]
    count = figures.workers(len(points) + D_POINTS, workers)
    with multiprocessing.Pool(count) as pool:
        jobs = [pool.apply_async(run_point, ((point, slew, load),)) for point in points]
        gates = schematic_capacitances(points, WORK / "gates")
        later = d_points(gates[-1], WORK / "d_search")
        jobs += [pool.apply_async(run_d_point, ((point, slew, load),)) for point, _ in later]
        gates += [value for _, value in later]
        outcomes = [job.get() for job in jobs]
    for outcome, value in zip(outcomes, gates):
        outcome.gate = value
    return outcomes, slew


COLUMNS = ["option", "point", "variant", "swept_um", "pass_wn", "pass_wp", "pass_l", "pass_fingers", "inv_wn", "inv_wp",
           "inv_fingers", "sites", "area_um2", "corner", "status", "s_gate_ff", "s_cap_ff", "fastest_ps", "fastest_path",
           "slowest_ps", "slowest_path", "spread_ps", "message"]


def rows(outcomes):
    found = []
    for outcome in outcomes:
        point = outcome.point
        for corner in CORNERS:
            row = {"option": point.option, "point": str(point.index), "variant": point.name, "swept_um": f"{point.swept:g}",
                   "pass_wn": f"{point.pass_wn:g}", "pass_wp": f"{point.pass_wp:g}", "pass_l": f"{point.pass_l:g}",
                   "pass_fingers": str(point.pass_fingers), "inv_wn": f"{point.inv_wn:g}", "inv_wp": f"{point.inv_wp:g}",
                   "inv_fingers": str(point.inv_fingers), "sites": str(outcome.sites) if outcome.status == "ok" else "",
                   "area_um2": f"{outcome.area:.4f}" if outcome.status == "ok" else "", "corner": corner,
                   "status": outcome.status, "message": outcome.message, "s_gate_ff": f"{outcome.gate * 1e15:.4f}"}
            figures_at = outcome.corners.get(corner)
            if figures_at:
                fastest, slowest = figures_at["fastest"], figures_at["slowest"]
                row |= {"s_cap_ff": f"{figures_at['capacitance'] * 1e15:.4f}",
                        "fastest_ps": f"{fastest.delay * 1e12:.1f}", "fastest_path": path_text(fastest),
                        "slowest_ps": f"{slowest.delay * 1e12:.1f}", "slowest_path": path_text(slowest),
                        "spread_ps": f"{(slowest.delay - fastest.delay) * 1e12:.1f}"}
            found.append({column: row.get(column, "") for column in COLUMNS})
    return found


def write(path, command, slew, table, made=None, revision=None):
    made = made or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = revision or figures.commit(path)
    header = [f"# generated by bowl.study: `{command}`, {made}, commit {revision}",
              f"# each point is bowl_ptm_1 drawn with the sizes given (widths over all fingers, um), signed off for drc "
              f"and lvs and extracted by signoff, at tt ({spice.CORNERS['tt'].vdd:.2f} V, {spice.CORNERS['tt'].temp} C) "
              f"and ss ({spice.CORNERS['ss'].vdd:.2f} V, {spice.CORNERS['ss'].temp} C)",
              f"# FO4 bench of doc/cells.csv: A0 of {figures.LOAD_COUNT} bowl_ptm_1 (the base) on Y; A0 and A1 driven by "
              f"an inverter of the base output inverter's sizes with 2 fF on the net; straight ramps of "
              f"{slew * 1e12:.2f} ps from 20 % to 80 %; every arc and both edges over the legal states; delays from 50 % "
              f"of the pin's swing to 50 % of Y's",
              f"# s_cap_ff: the charge from S's source as S rises and S_N falls over {CAP_RAMP * 1e12:g} ps, over "
              f"{CAP_WINDOW * 1e9:g} ns, over the supply; the mean over the four states of A0 and A1, on the extracted "
              f"netlist at the row's corner",
              "# s_gate_ff: the same on the point's schematic at tt, each device as one finger, so the devices' own "
              "gate capacitance with no wiring",
              f"# option d holds s_gate_ff within {CAPACITANCE_SHARE * 100:g} % of its first point's",
              ",".join(COLUMNS)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writerows(table)
    return path


def read(path):
    """doc/study.csv's rows, each checked for its columns and numbers."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no study table at {path}; `make study` writes it")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise StudyError(f"{path} holds no header")
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise StudyError(f"{path}: the columns are {reader.fieldnames}, not {COLUMNS}")
    table = []
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise StudyError(f"{path}: row {number} does not have {len(COLUMNS)} fields")
        if row["corner"] not in CORNERS:
            raise StudyError(f"{path}: row {number} is at corner '{row['corner']}'")
        numbers = ["swept_um", "pass_wn", "pass_wp", "pass_l", "inv_wn", "inv_wp", "s_gate_ff"]
        if row["status"] == "ok":
            numbers += ["area_um2", "s_cap_ff", "fastest_ps", "slowest_ps", "spread_ps"]
        for column in numbers:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise StudyError(f"{path}: row {number}: {column} '{row[column]}' is not a number") from None
            if not math.isfinite(row[column]):
                raise StudyError(f"{path}: row {number}: {column} is {row[column]}")
        if row["status"] == "ok" and not row["fastest_ps"] <= row["slowest_ps"]:
            raise StudyError(f"{path}: row {number}: the fastest path is slower than the slowest")
        if row["status"] != "ok" and not row["message"]:
            raise StudyError(f"{path}: row {number} is a miss ({row['status']}) with no message")
        table.append(row)
    return table


def check_table(table, least=6):
    """Every option with at least `least` measured points at both corners, and option d's points within its
    rule."""
    for option in "abcd":
        for corner in CORNERS:
            points = {row["point"] for row in table
                      if row["option"] == option and row["corner"] == corner and row["status"] == "ok"}
            if len(points) < least:
                raise StudyError(f"option {option} has {len(points)} measured points at {corner}, not {least} or more")
    base = [row for row in table if row["option"] == "base"]
    if sorted(row["corner"] for row in base) != sorted(CORNERS) or any(row["status"] != "ok" for row in base):
        raise StudyError("the base is not in the table once at each corner, measured")
    first = [row for row in table if row["option"] == "d" and row["point"] == "1" and row["corner"] == "tt"]
    if len(first) != 1 or first[0]["status"] != "ok":
        raise StudyError("option d's first point at tt is not in the table once, measured")
    for row in table:
        if row["option"] == "d" and row["corner"] == "tt" and row["status"] == "ok":
            try:
                check_capacitance(first[0]["s_gate_ff"], row["s_gate_ff"])
            except StudyError as problem:
                raise StudyError(f"option d, point {row['point']}: {problem}") from None
    return True


# plots
TITLES = {
    "a": ("output inverter nfet W (pfet W 1.5 times it)", "nfet W (um)"),
    "b": ("pass-transistor W, nfet and pfet together", "pass nfet W (um)"),
    "c": (f"pass-transistor L at W {C_WIDTH:g} um", "pass L (um)"),
    "d": ("pass W and L at constant gate capacitance of S", "pass L (um)"),
}


def plot(table, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for option, (title, label) in TITLES.items():
        figure, axes = pyplot.subplots(figsize=(6, 4))
        for corner, style in (("tt", "-"), ("ss", "--")):
            measured = [row for row in table if row["corner"] == corner and row["status"] == "ok"
                        and (row["option"] == option or (option in "ab" and row["option"] == "base"))]
            swept = {"a": "inv_wn", "b": "pass_wn"}.get(option, "swept_um")
            measured.sort(key=lambda row: row[swept])
            xs = [row[swept] for row in measured]
            for column, marker in (("slowest_ps", "o"), ("fastest_ps", "s")):
                axes.plot(xs, [row[column] for row in measured], style, marker=marker,
                          label=f"{column.split('_')[0]}, {corner}")
        axes.set_title(f"Option {option}: {title}")
        axes.set_xlabel(label)
        axes.set_ylabel("delay at FO4 (ps)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        path = folder / f"study_{option}.png"
        figure.savefig(path, dpi=120)
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m bowl.study")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plots", required=True)
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(argv)
    command = "python3 -m bowl.study " + shlex.join(argv)
    revision = figures.commit(options.out)
    outcomes, slew = study(options.workers)
    table = rows(outcomes)
    path = write(options.out, command, slew, table, revision=revision)
    print(f"wrote {path}")
    for image in plot(read(path), options.plots):
        print(f"wrote {image}")
    for outcome in outcomes:
        if outcome.status != "ok":
            print(f"miss: {outcome.point.name}: {outcome.status}: {outcome.message}")
    check_table(read(path))
    errors = [outcome.point.name for outcome in outcomes if outcome.status == "error"]
    if errors:
        print(f"failed: {', '.join(errors)} could not be measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
