"""The fine-tuning study: bowl_ptm_1 redrawn, extracted and simulated at each size of four sweeps.

    python3 -m bowl.study --out doc/study.csv --plots build/doc [--workers N]
    python3 -m bowl.study --base
"""

import argparse
import datetime
import itertools
import math
import multiprocessing
import re
import shlex
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

from . import characterise, describe, figures, schematic, spice, template, tech, variant as variants
from .variant import Miss

DESCRIPTION = "cells/bowl_ptm_1.py"
BASE_NAME = "bowl_ptm_1"
WORK = Path("build/study")
CORNERS = ("tt", "ss")
C_WIDTH = 0.48                   # option c's pass W, um
KIT = "sky130_fd_sc_hd__mux2i_1"

# the widest finger that each row of the template holds, um
ROW_WIDTH = {"n": (template.N_TOP_MAX - template.N_BOTTOM) / 1000, "p": (template.P_TOP - template.P_BOTTOM_MIN) / 1000}
MOST_FINGERS = 3

# pin capacitance: the pin rises over CAP_RAMP, its complement falling, and the charge from its source over
# CAP_WINDOW, over the supply, is its capacitance; the mean over the legal states of the other inputs
CAP_START = 0.2e-9
CAP_RAMP = 100e-12
CAP_WINDOW = 1e-9
CAP_STEP = 5e-12
CAP_PINS = ("S", "S_N", "A0")
NET_TAGS = {"A0": "a0", "A1": "a1", "S": "s", "S_N": "sn"}
COPY_TAGS = {"S": "", "S_N": "n", "A0": "a"}

# option d holds the gate capacitance of S on the schematic, the devices' own, to that of its first point
CAPACITANCE_SHARE = 0.02
D_START = (0.84, 0.15)           # pass W and L, um
D_STEP = 0.02                    # L step, um
D_POINTS = 16                    # L steps at most
# The sweep stops at a pass W of 0.44 um rather than the models' 0.42 um. At 0.42 um the ss model of
# pfet_01v8_hvt leaks 0.1 uA off at L = 0.39 um and 33 uA at 0.41 um (1.6 V, 100 C), against 2 pA at 0.44 um.
D_FLOOR = 0.44
# Where equal pass widths split into no fingers that the rows and the models allow, the nfet is held at one
# finger as wide as the n row takes and the pfet takes the rest of the capacitance. Above L 0.18 um the models
# take no nfet finger under 0.42 um, so equal widths between the n row's most and 0.84 um have no split there.
D_HELD_N = math.floor(round(ROW_WIDTH["n"] * 1000) / tech.GRID) * tech.GRID / 1000
D_HELD_P_TOP = 2 * D_START[0]    # the unequal line's widest pfet, um


# every status that a point's outcome can take: measured, or the kind of miss
STATUSES = ("ok", "no finger split", "no order", "no route", "drc", "lvs", "error")
COUNTS = ("pass_fingers_n", "pass_fingers_p", "inv_fingers")


class StudyError(variants.VariantError):
    pass


@dataclass(frozen=True)
class Point:
    """One size of one sweep. Widths are the device's whole width over its fingers, um."""
    option: str
    index: int
    swept: float
    pass_wn: float
    pass_wp: float
    pass_l: float
    pass_fingers_n: int
    pass_fingers_p: int
    inv_wn: float
    inv_wp: float
    inv_fingers: int
    sites: int

    @property
    def name(self):
        return f"{BASE_NAME}_{self.option}{self.index}" if self.option != "base" else f"{BASE_NAME}_base"

    def sizes(self):
        """The description's SIZES, per finger."""
        found = {"pass_l": self.pass_l, "pass_fingers_n": self.pass_fingers_n, "pass_fingers_p": self.pass_fingers_p,
                 "inv_fingers": self.inv_fingers}
        for key, whole, fingers in (("pass_wn", self.pass_wn, self.pass_fingers_n),
                                    ("pass_wp", self.pass_wp, self.pass_fingers_p),
                                    ("inv_wn", self.inv_wn, self.inv_fingers), ("inv_wp", self.inv_wp, self.inv_fingers)):
            each = round(whole * 1000 / fingers)
            if each % tech.GRID or abs(each * fingers - whole * 1000) > 0.01:
                raise StudyError(f"{self.name}: {key} of {whole:g} um does not split into {fingers} fingers on the "
                                 f"{tech.GRID} nm grid")
            found[key] = each / 1000
        return found


BASE = Point("base", 0, 0.0, 0.36, 0.42, 0.15, 1, 1, 0.42, 0.63, 1, 7)


def sweeps():
    """Options a to c, each point with the width it is drawn at first, the least that routed in a trial run
    with four sites to spare. Option d's widths come from its capacitance search."""
    points = []

    # a: output inverter nfet W, pfet W at 1.5 times it
    for index, (wn, fingers, sites) in enumerate(((0.36, 1, 7), (0.48, 1, 7), (0.72, 2, 8), (0.84, 2, 10), (0.96, 2, 10),
                                                   (1.08, 3, 10), (1.26, 3, 10)), 1):
        points.append(replace(BASE, option="a", index=index, swept=wn, inv_wn=wn, inv_wp=round(1.5 * wn, 3),
                              inv_fingers=fingers, sites=sites))

    # b: pass nfet and pfet W together
    for index, (wn, wp, fingers, sites) in enumerate(((0.42, 0.48, 1, 7), (0.48, 0.54, 1, 8), (0.72, 0.84, 2, 12),
                                                       (0.84, 0.90, 2, 11), (0.96, 0.96, 2, 12), (1.08, 1.08, 2, 11)), 1):
        points.append(replace(BASE, option="b", index=index, swept=wn, pass_wn=wn, pass_wp=wp, pass_fingers_n=fingers,
                              pass_fingers_p=fingers, sites=sites))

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
    fingers_n, fingers_p = pass_fingers(width, width, length)
    return replace(BASE, option="d", index=1, swept=length, pass_wn=width, pass_wp=width, pass_l=length,
                   pass_fingers_n=fingers_n, pass_fingers_p=fingers_p, sites=12)


# finger counts
class SplitError(StudyError):
    pass


def fingers(kind, width, length):
    """The fewest fingers of `width` that the device's row holds and the models cover. The SplitError
    names what refused each count."""
    if kind not in tech.KINDS:
        raise SplitError(f"unknown device kind '{kind}' (one of {', '.join(tech.KINDS)})")
    polarity = tech.KINDS[kind][0]
    row = ROW_WIDTH[polarity]
    whole = round(width * 1000)
    refused = []
    for count in range(1, MOST_FINGERS + 1):
        label = "one finger" if count == 1 else f"{count} fingers"
        if whole % (tech.GRID * count):
            refused.append(f"{label}: off the {tech.GRID} nm grid")
            continue
        each = whole / count / 1000
        if each > row + 1e-9:
            refused.append(f"{label}: {each:g} um passes the {polarity} row's {row:g} um")
            continue
        try:
            tech.check_size(kind, each, length, label)
        except tech.SizeError as problem:
            # more fingers are narrower still
            refused.append(str(problem))
            break
        return count
    raise SplitError(f"{kind} W {width:g} um at L {length:g} um fits no finger count: {'; '.join(refused)}")


def pass_fingers(wn, wp, length):
    """The pass nfet's and pfet's finger counts, each the fewest that its row and the models allow."""
    return fingers("nfet_01v8", wn, length), fingers("pfet_01v8_hvt", wp, length)


# variants
def variant(point):
    cell = describe.load(DESCRIPTION, point.sizes())
    cell.name = point.name
    cell.sites = point.sites
    return cell


def draw(point, folder):
    """The variant drawn at the point's own width or a wider one, as bowl.variant draws it."""
    return variants.draw(lambda sites: variant(replace(point, sites=sites)), point.sites, folder)


def base_netlist():
    """The base point drawn and extracted on its own, for the study's plain deck."""
    folder = WORK / BASE.name
    draw(BASE, folder)
    variants.config(BASE.name, folder)
    return variants.extract(BASE.name, folder)


# pin capacitances
def capacitance_states(pin):
    """Each copy's inputs as `pin` is measured, each 'rise', 'fall' or a held bit. S and S_N switch as a pair
    with the data inputs in each of their four states, and A0 rises in each legal state of S, S_N and A1."""
    if pin in ("S", "S_N"):
        other = "S_N" if pin == "S" else "S"
        return [{pin: "rise", other: "fall", "A0": a0, "A1": a1} for a0, a1 in itertools.product((0, 1), repeat=2)]
    if pin == "A0":
        return [{"A0": "rise", "S": select, "S_N": 1 - select, "A1": a1}
                for select, a1 in itertools.product((0, 1), repeat=2)]
    raise StudyError(f"no capacitance copies for pin {pin}")


def capacitance_lines(name, ports, vdd, prefix, pins=("S",)):
    """Copies of the cell that measure each pin's capacitance; the lines and, for each pin, the currents of
    its sources."""
    lines, vectors = [], {}
    for pin in pins:
        vectors[pin] = []
        for index, state in enumerate(capacitance_states(pin)):
            copy = f"{prefix}{COPY_TAGS[pin]}{index}"
            nets = {"Y": f"{copy}_y", "VPWR": f"{copy}_pwr", "VPB": f"{copy}_pwr"}
            lines.append(f"v{copy}_pwr {copy}_pwr 0 {vdd}")
            for input_pin, level in state.items():
                net = nets[input_pin] = f"{copy}_{NET_TAGS[input_pin]}"
                if level in ("rise", "fall"):
                    low, high = (0, vdd) if level == "rise" else (vdd, 0)
                    lines.append(f"v{net} {net} 0 {characterise.ramp(low, high, CAP_START, CAP_RAMP)}")
                else:
                    lines.append(f"v{net} {net} 0 {level * vdd}")
            lines.append(characterise.instance(SimpleNamespace(name=name), ports, copy, nets))
            vectors[pin].append(f"i(v{copy}_{NET_TAGS[pin]})")
    return lines, vectors


def charge_capacitance(time, currents, vdd, pin="S"):
    """The mean over the copies of the charge that each of the pin's sources gives over the window, over vdd."""
    values = []
    for name, current in currents.items():
        charge = -spice.integral(time, current, CAP_START, CAP_START + CAP_WINDOW)
        if not charge > 0:
            raise spice.MeasureError(f"{name} gives {charge:.4g} C as {pin} rises, not a positive charge")
        values.append(charge / vdd)
    if not values:
        raise spice.MeasureError(f"no {pin} source to take a capacitance from")
    return sum(values) / len(values)


def schematic_capacitances(points, folder):
    """The gate capacitance of S at tt on each point's schematic, all in one run. Each device has one finger
    whatever the point's own count, so that a width with no legal finger split can still be judged."""
    corner = spice.CORNERS["tt"]
    lines = [f"* gate capacitance of S on {len(points)} schematics", spice.models(corner).rstrip(),
             f".option gmin={figures.GMIN:g}", characterise.SOLVER]
    copies = []
    for number, point in enumerate(points):
        cell = variant(replace(point, pass_fingers_n=1, pass_fingers_p=1, inv_fingers=1))
        cell.name = f"{BASE_NAME}_search{number}"
        more, vectors = capacitance_lines(cell.name, cell.port_order, corner.vdd, f"cap{number}_")
        lines += schematic.netlist(cell).splitlines() + more
        copies.append(vectors["S"])
    written = [vector for vectors in copies for vector in vectors]
    lines += [".control", f"tran 1p {CAP_START + CAP_WINDOW:.9g} 0 {CAP_STEP:.6g}",
              "wrdata caps.txt " + " ".join(written), "quit", ".endc", ".end"]
    (Path(folder) / "caps.txt").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, "capacitance")
    time, waves = spice.read_columns(Path(folder) / "caps.txt", written)
    return [charge_capacitance(time, {vector: waves[vector] for vector in vectors}, corner.vdd) for vectors in copies]


def measured(number):
    """A finite positive number, as a measurement must be; a bool or a text is not one."""
    return not isinstance(number, bool) and isinstance(number, (int, float)) and math.isfinite(number) and number > 0


def check_capacitance(reference, value, share=CAPACITANCE_SHARE):
    """Option d's rule: the gate capacitance of S within `share` of the first point's."""
    for what, number in (("the first point's", reference), ("this point's", value)):
        if not measured(number):
            raise StudyError(f"{what} gate capacitance of S is not measured ({number!r})")
    error = value / reference - 1
    if abs(error) > share:
        raise StudyError(f"the gate capacitance of S, {value:.5g}, is {error * 100:+.2f} % off the first "
                         f"point's {reference:.5g}, past {share * 100:g} %")
    return error


# the FO4 bench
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
    corners: dict = field(default_factory=dict)      # corner: {fastest, slowest, capacitance: {pin: farads}}
    gate: float = math.nan                           # gate capacitance of S on the schematic, tt


def simulate(cell, netlist, folder, slew, load):
    """Each corner's FO4 edges, with the capacitances of CAP_PINS in the same run."""
    corners = {}
    for name in CORNERS:
        corner = spice.CORNERS[name]
        run = folder / name
        bench = figures.Bench(cell, netlist, load, figures.data_pins(cell), 0.0)
        ports = characterise.subckt_ports(netlist, cell.name)
        more, vectors = capacitance_lines(cell.name, ports, corner.vdd, "cap", CAP_PINS)
        currents_written = [vector for pin in CAP_PINS for vector in vectors[pin]]
        text, planned, written, _, back, stop = figures.deck(bench, slew, corner, False,
                                                             (more, "caps.txt", currents_written))
        for file in ("waves.txt", "caps.txt"):
            (run / file).unlink(missing_ok=True)
        spice.run(text, run, "study")
        time, waves = spice.read_columns(run / "waves.txt", written)
        fastest, slowest = extremes(figures.measure(time, waves, cell, planned, corner.vdd, back, stop))
        time, currents = spice.read_columns(run / "caps.txt", currents_written)
        capacitances = {pin: charge_capacitance(time, {vector: currents[vector] for vector in vectors[pin]},
                                                corner.vdd, pin) for pin in CAP_PINS}
        corners[name] = {"fastest": fastest, "slowest": slowest, "capacitance": capacitances}
    return corners


def run_point(job):
    """One point drawn, signed off for drc and lvs, extracted and simulated; a Miss is recorded, not raised."""
    point, slew, load = job
    folder = WORK / point.name
    outcome = Outcome(point, sites=point.sites)
    try:
        cell, outcome.sites, outcome.message = draw(point, folder)
        outcome.area = outcome.sites * template.SITE * template.HEIGHT / 1e6
        netlist = variants.sign_off(point.name, folder)
        outcome.corners = simulate(cell, netlist, folder, slew, load)
    except Miss as miss:
        outcome.status, outcome.message = miss.status, str(miss)
    except (spice.SpiceError, spice.MeasureError, variants.VariantError) as problem:
        # kept so that the rest of the sweep is written; the run still fails at the end
        outcome.status, outcome.message = "error", " ".join(str(problem).split())
    return outcome


# option d
@dataclass(frozen=True)
class Line:
    """Schematic capacitance of S against one swept pass W at one L, through two widths."""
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


@dataclass(frozen=True)
class Plan:
    """Option d at one L: equal pass widths swept along `line`, or the nfet held at `held` um and the pfet
    swept along it."""
    length: float
    line: Line
    held: float = None

    def widths(self, width):
        return (width, width) if self.held is None else (self.held, width)

    def sized(self, width):
        wn, wp = self.widths(width)
        return replace(BASE, pass_wn=wn, pass_wp=wp, pass_l=self.length)

    def fingers(self, width):
        """The pass nfet's and pfet's finger counts at a swept width, each the fewest that its row and the
        models allow."""
        return pass_fingers(*self.widths(width), self.length)

    def candidates(self, target):
        """The line's width for `target` and one step of twice the grid either side, within the line."""
        step = 2 * tech.GRID / 1000
        middle = self.line.width(target)
        return [round(width, 3) for width in (middle - step, middle, middle + step)
                if self.line.low - 1e-9 <= width <= self.line.high + 1e-9]


def width_floor(length):
    models = max(tech.KINDS[kind][1] if length <= tech.NARROW_MAX_L + 1e-9 else tech.NARROW_W
                 for kind in ("nfet_01v8", "pfet_01v8_hvt"))
    return max(models, D_FLOOR)


def d_lengths():
    _, length = D_START
    return [round(length + D_STEP * step, 3) for step in range(1, D_POINTS + 1)]


def d_plan(equal, unequal, target):
    """Equal widths where the equal line's width for `target` splits into fingers that the rows and the models
    allow, n and p counts apart. Otherwise the nfet is held at the n row's most and the pfet's width comes from
    the unequal line, simulated at that nfet width."""
    width = equal.width(target)
    try:
        pass_fingers(width, width, equal.length)
    except SplitError:
        return Plan(unequal.length, unequal, D_HELD_N)
    return Plan(equal.length, equal)


def nearest(candidates, target):
    """The (width, capacitance) candidate whose capacitance is nearest `target`."""
    if not candidates:
        raise StudyError("no candidate width to pick from")
    for width, value in candidates:
        for what, number in (("width", width), ("capacitance", value)):
            if not measured(number):
                raise StudyError(f"a candidate's {what} is not a measured positive number ({number!r})")
    if not measured(target):
        raise StudyError(f"the target capacitance is not a measured positive number ({target!r})")

    # Distances equal to a part in 1e9 are a tie, and the narrower width wins it, because it loads the data
    # inputs and the mux node less. The pick then does not hang on the candidates' order or on float noise.
    return min(candidates, key=lambda candidate: (round(abs(candidate[1] - target) / target, 9), candidate[0]))


def pick(candidates, target, floor, share=CAPACITANCE_SHARE):
    """The width of (width, capacitance) `candidates` whose capacitance is nearest `target`, and whether the
    sweep stops there. It stops at `floor`, and a floor width past the rule gives no width at all."""
    width, value = nearest(candidates, target)
    if width > floor + 1e-9:
        return width, False
    try:
        check_capacitance(target, value, share)
    except StudyError:
        return None, True
    return width, True


def d_choice(plan, measured, target):
    """The width that option d draws at one L, from its measured (width, capacitance) pairs, whether the sweep
    stops there, and why it can't be drawn where no measured width splits into fingers. That last case is a
    miss at the nearest width, and the sweep goes on."""
    legal, refused = [], {}
    for width, value in measured:
        try:
            plan.fingers(width)
        except SplitError as problem:
            refused[width] = str(problem)
            continue
        legal.append((width, value))
    if not legal:
        width, _ = nearest(measured, target)
        return width, False, refused[width]
    width, stops = pick(legal, target, plan.line.low)
    return width, stops, ""


def d_points(target, folder):
    """Option d's later points, each with its schematic capacitance of S and the reason, if any, that it can't
    be drawn. L steps up until the swept width reaches its floor. Two runs: both lines at each L through the
    ends of their range, then the widths that each L's plan names."""
    lengths = d_lengths()
    ends = []
    for length in lengths:
        floor = width_floor(length)
        ends += [(length, floor, floor), (length, D_START[0], D_START[0]), (length, D_HELD_N, floor),
                 (length, D_HELD_N, D_HELD_P_TOP)]
    values = iter(schematic_capacitances([replace(BASE, pass_wn=wn, pass_wp=wp, pass_l=length) for length, wn, wp in ends],
                                         folder / "lines"))
    plans = []
    for length in lengths:
        floor = width_floor(length)
        equal = Line(length, floor, D_START[0], next(values), next(values))
        unequal = Line(length, floor, D_HELD_P_TOP, next(values), next(values))
        plans.append(d_plan(equal, unequal, target))

    candidates = [(plan, width) for plan in plans for width in plan.candidates(target)]
    values = schematic_capacitances([plan.sized(width) for plan, width in candidates], folder / "widths")
    points = []
    for index, plan in enumerate(plans, 2):
        measured = [(width, value) for (owner, width), value in zip(candidates, values) if owner is plan]
        width, stops, refusal = d_choice(plan, measured, target)
        if width is None:
            break
        point = replace(plan.sized(width), option="d", index=index, swept=plan.length)
        if not refusal:
            fingers_n, fingers_p = plan.fingers(width)
            point = replace(point, pass_fingers_n=fingers_n, pass_fingers_p=fingers_p)
        points.append((point, dict(measured)[width], refusal))
        if stops:
            break
    return points


def run_d_point(job):
    """An option d point at the width that its search chose, or a miss where its widths split into no fingers."""
    point, slew, load, refusal = job
    if refusal:
        return Outcome(point, status="no finger split", message=refusal)
    return run_point((point, slew, load))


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
        jobs += [pool.apply_async(run_d_point, ((point, slew, load, refusal),)) for point, _, refusal in later]
        gates += [value for _, value, _ in later]
        outcomes = [job.get() for job in jobs]
    for outcome, value in zip(outcomes, gates):
        outcome.gate = value
    return outcomes, slew


# Each delay in the table is rounded to 0.1 ps on its own, so the spread may differ from the difference of the
# rounded delays by one step.
SPREAD_ROUNDING = 0.1

COLUMNS = ["option", "point", "variant", "swept_um", "pass_wn", "pass_wp", "pass_l", "pass_fingers_n", "pass_fingers_p",
           "inv_wn", "inv_wp", "inv_fingers", "sites", "area_um2", "corner", "status", "s_gate_ff", "s_cap_ff",
           "s_n_cap_ff", "a0_cap_ff", "fastest_ps", "fastest_path", "slowest_ps", "slowest_path", "spread_ps", "message"]


def rows(outcomes):
    found = []
    for outcome in outcomes:
        point = outcome.point
        for corner in CORNERS:
            row = {"option": point.option, "point": str(point.index), "variant": point.name, "swept_um": f"{point.swept:g}",
                   "pass_wn": f"{point.pass_wn:g}", "pass_wp": f"{point.pass_wp:g}", "pass_l": f"{point.pass_l:g}",
                   "pass_fingers_n": str(point.pass_fingers_n), "pass_fingers_p": str(point.pass_fingers_p),
                   "inv_wn": f"{point.inv_wn:g}", "inv_wp": f"{point.inv_wp:g}",
                   "inv_fingers": str(point.inv_fingers), "sites": str(outcome.sites) if outcome.status == "ok" else "",
                   "area_um2": f"{outcome.area:.4f}" if outcome.status == "ok" else "", "corner": corner,
                   "status": outcome.status, "message": outcome.message, "s_gate_ff": f"{outcome.gate * 1e15:.4f}"}
            figures_at = outcome.corners.get(corner)
            if figures_at:
                fastest, slowest = figures_at["fastest"], figures_at["slowest"]
                capacitance = figures_at["capacitance"]
                row |= {"s_cap_ff": f"{capacitance['S'] * 1e15:.4f}", "s_n_cap_ff": f"{capacitance['S_N'] * 1e15:.4f}",
                        "a0_cap_ff": f"{capacitance['A0'] * 1e15:.4f}",
                        "fastest_ps": f"{fastest.delay * 1e12:.1f}", "fastest_path": figures.edge_text(fastest),
                        "slowest_ps": f"{slowest.delay * 1e12:.1f}", "slowest_path": figures.edge_text(slowest),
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
              "# s_n_cap_ff: the same for S_N, rising as S falls",
              "# a0_cap_ff: the same for A0, rising alone; the mean over the four legal states of S, S_N and A1",
              "# s_gate_ff: the S measurement on the point's schematic at tt, each device as one finger, so the "
              "devices' own gate capacitance with no wiring",
              f"# option d holds s_gate_ff within {CAPACITANCE_SHARE * 100:g} % of its first point's; where equal pass "
              f"widths split into no fingers that the rows and the models allow, the pass nfet is held at {D_HELD_N:g} "
              f"um, one finger as wide as the n row takes, and the pass pfet takes the rest in as few fingers as its "
              f"row and the models allow"]
    return figures.write_csv(path, header, COLUMNS, table)


def read(path):
    """doc/study.csv's rows, each checked for its columns, status, numbers and counts."""
    rows, _ = figures.read_csv(path, COLUMNS, "study table", "study", StudyError)
    table = []
    for number, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()):
            raise StudyError(f"{path}: row {number} does not have {len(COLUMNS)} fields")
        if row["corner"] not in CORNERS:
            raise StudyError(f"{path}: row {number} is at corner '{row['corner']}'")
        if row["status"] not in STATUSES:
            raise StudyError(f"{path}: row {number}: status '{row['status']}' is none that the study writes "
                             f"({', '.join(STATUSES)})")
        numbers = ["swept_um", "pass_wn", "pass_wp", "pass_l", "inv_wn", "inv_wp", "s_gate_ff"]
        if row["status"] == "ok":
            numbers += ["area_um2", "s_cap_ff", "s_n_cap_ff", "a0_cap_ff", "fastest_ps", "slowest_ps", "spread_ps"]
        for column in numbers:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise StudyError(f"{path}: row {number}: {column} '{row[column]}' is not a number") from None
            if not math.isfinite(row[column]):
                raise StudyError(f"{path}: row {number}: {column} is {row[column]}")
        counts = COUNTS + ("sites",) if row["status"] == "ok" else COUNTS
        for column in counts:
            if not re.fullmatch("[0-9]+", row[column]) or int(row[column]) < 1:
                raise StudyError(f"{path}: row {number}: {column} '{row[column]}' is not a positive whole number")
            row[column] = int(row[column])
        if row["status"] != "ok" and row["sites"]:
            raise StudyError(f"{path}: row {number} is a miss ({row['status']}) with sites '{row['sites']}'")
        if row["status"] == "ok":
            if not row["fastest_ps"] <= row["slowest_ps"]:
                raise StudyError(f"{path}: row {number}: the fastest path is slower than the slowest")
            difference = row["slowest_ps"] - row["fastest_ps"]
            if abs(row["spread_ps"] - difference) > SPREAD_ROUNDING + 1e-9:
                raise StudyError(f"{path}: row {number}: spread_ps {row['spread_ps']:g} is not slowest_ps less "
                                 f"fastest_ps ({difference:.1f}) to within {SPREAD_ROUNDING:g} ps")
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
    parser.add_argument("--out")
    parser.add_argument("--plots")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--base", action="store_true", help="only draw and extract the base point")
    options = parser.parse_args(argv)
    if options.base:
        print(f"wrote {base_netlist()}")
        return 0
    if not options.out or not options.plots:
        parser.error("--out and --plots are needed for the whole study")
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
