"""Liberty at each corner from the netlists that `signoff extract` writes.

Every arc is simulated in every side state that sensitises it, on the kit's 7 by 7 grid of input slew and
output load, with one copy of the cell for each grid point in a single ngspice run, so that the models
load once a run. Inputs are straight ramps, and a complementary pair switches together. Delays are taken
at 50 % and transitions from 20 % to 80 %. A table holds the slowest side state, internal energy is what
the supplies give less the CV2 of each load that rises on the edge, pin capacitance is charge over swing, and leakage
is the supplies' power in every legal state.

    python3 -m bowl.characterise [--corners tt,ss] [--out build/lib] [--verilog build/verilog] cells/NAME.py ...
"""

import argparse
import itertools
import multiprocessing
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import describe, expression, liberty, place, spice, template, verilog

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
EXTRACTED = Path("build/extracted")
WORK = Path("build/characterise")
START = 0.2e-9
SETTLE = 15e-9
RAMP_SHARE = 0.6                 # a straight ramp's 20-80 % time over its whole time
MAX_STEP = 10e-12
LIBRARY = "bowl"
LEAKAGE_GMIN = 1e-15


@dataclass
class Arc:
    pin: str
    moved: tuple
    output: str
    sense: str
    sides: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)


@dataclass
class CellResult:
    name: str
    area: float
    inputs: list
    functions: dict
    slews: list
    loads: list
    arcs: list
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    sleep: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


# arcs from the function
def pairs(cell):
    """Inputs that every legal state holds at opposite values, as {follower: leader}."""
    legal = expression.states(cell.inputs, cell.legal)
    found = {}
    for first, second in itertools.combinations(cell.inputs, 2):
        if legal and all(state[first] != state[second] for state in legal) and first not in found:
            found[second] = first
    return found


def arcs(cell):
    functions = {output: expression.parse(text) for output, text in cell.function.items()}
    legal = expression.states(cell.inputs, cell.legal)
    keys = [tuple(sorted(state.items())) for state in legal]
    followers = pairs(cell)
    found = {}
    for pin in cell.inputs:
        if pin in followers:
            continue
        moved = (pin,) + tuple(name for name, leader in followers.items() if leader == pin)
        for state in legal:
            if state[pin]:
                continue
            after = dict(state)
            for name in moved:
                after[name] = 1 - after[name]
            if tuple(sorted(after.items())) not in keys:
                continue
            side = {name: bit for name, bit in state.items() if name not in moved}
            for output, tree in functions.items():
                before_value, after_value = expression.value(tree, state), expression.value(tree, after)
                if before_value != after_value:
                    sense = "positive_unate" if after_value else "negative_unate"
                    arc = found.setdefault((pin, output, sense), Arc(pin, moved, output, sense))
                    arc.sides.append(side)
    return list(found.values())


# the kit's grid
def kit_block(kit_cell):
    """The text of one cell's group in the kit's typical Liberty."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SpiceError("PDK_ROOT is not set, so the kit's Liberty can't be read")
    path = Path(root) / KIT_LIBERTY
    if not path.is_file():
        raise spice.SpiceError(f"no kit Liberty at {path}")
    match = re.search(rf'\n    cell \("{re.escape(kit_cell)}"\) \{{(.*?)\n    \}}', path.read_text(), re.S)
    if not match:
        raise spice.SpiceError(f"the kit's Liberty has no cell {kit_cell}")
    return match[1]


def kit_grid(kit_cell):
    block = kit_block(kit_cell)
    table = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);', block)
    if not table:
        raise spice.SpiceError(f"{kit_cell} has no 7 by 7 cell_rise table in the kit's Liberty")
    slews, loads = ([float(value) for value in text_.split(",")] for text_ in table.groups())
    return slews, loads


# decks
def subckt_ports(netlist, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise spice.SpiceError(f"{netlist} has no subcircuit {name}")
    return match[1].split()


def ramp(low, high, start, whole, back=None):
    points = [(0, low), (start, low), (start + whole, high)]
    if back is not None:
        points += [(back, high), (back + whole, low)]
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def instance(cell, ports, copy, nets):
    """An X line that ties each port to `nets`, with VPWR and VPB on the copy's own supply."""
    wired = {"VPWR": f"vdd{copy}", "VPB": f"vdd{copy}", "VGND": "0", "VNB": "0"} | nets
    missing = [port for port in ports if port not in wired]
    if missing:
        raise spice.SpiceError(f"{cell.name}: no net for {', '.join(missing)}")
    return f"x{copy} " + " ".join(wired[port] for port in ports) + f" {cell.name}"


def timing_deck(cell, corner, netlist, pin, moved, sides, slews, loads):
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    back = START + max(slews) / RAMP_SHARE + SETTLE
    stop = back + max(slews) / RAMP_SHARE + SETTLE
    lines = [f"* {cell.name} {corner.name}: {pin} switching", spice.models(corner), f".include {netlist.resolve()}",
             f"vhigh high 0 {vdd}"]
    vectors, copies = [], []
    for side_index, side in enumerate(sides):
        for slew_index, slew in enumerate(slews):
            for load_index, load in enumerate(loads):
                copy = len(copies)
                whole = slew / RAMP_SHARE
                nets = {name: ("high" if bit else "0") for name, bit in side.items()}
                lines.append(f"vdd{copy} vdd{copy} 0 {vdd}")
                for number, name in enumerate(moved):
                    low, high = (0, vdd) if number == 0 else (vdd, 0)
                    lines.append(f"v{copy}_{name} in{copy}_{name} 0 {ramp(low, high, START, whole, back)}")
                    nets[name] = f"in{copy}_{name}"
                for output in cell.outputs:
                    nets[output] = f"out{copy}_{output}"
                    lines.append(f"c{copy}_{output} out{copy}_{output} 0 {load * 1e-12:.6g}")
                lines.append(instance(cell, ports, copy, nets))
                copies.append((side_index, slew_index, load_index))
                vectors += [f"v(in{copy}_{pin})"] + [f"v(out{copy}_{output})" for output in cell.outputs] + [f"i(vdd{copy})"]
    lines += [".control", f"tran 1p {stop:.9g} 0 {MAX_STEP:.6g}", "wrdata waves.txt " + " ".join(vectors), "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors, copies, back, stop


def capacitance_deck(cell, corner, netlist, groups, slew, load):
    """One copy for each pin group and legal state it can leave; the moved pins' sources give the charge."""
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    whole = slew / RAMP_SHARE
    back = START + whole + SETTLE
    stop = back + whole + SETTLE
    lines = [f"* {cell.name} {corner.name}: pin charge", spice.models(corner), f".include {netlist.resolve()}",
             f"vhigh high 0 {vdd}"]
    vectors, copies = [], []
    for moved, state in groups:
        copy = len(copies)
        nets = {name: ("high" if bit else "0") for name, bit in state.items() if name not in moved}
        lines.append(f"vdd{copy} vdd{copy} 0 {vdd}")
        for name in moved:
            low, high = (0, vdd) if state[name] == 0 else (vdd, 0)
            lines.append(f"v{copy}_{name} in{copy}_{name} 0 {ramp(low, high, START, whole, back)}")
            nets[name] = f"in{copy}_{name}"
            vectors.append(f"i(v{copy}_{name})")
        for output in cell.outputs:
            nets[output] = f"out{copy}_{output}"
            lines.append(f"c{copy}_{output} out{copy}_{output} 0 {load * 1e-12:.6g}")
        lines.append(instance(cell, ports, copy, nets))
        copies.append((moved, state))
    lines += [".control", f"tran 1p {stop:.9g} 0 {MAX_STEP:.6g}", "wrdata charge.txt " + " ".join(vectors), "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors, copies, back, stop


def leakage_deck(cell, corner, netlist, states):
    """The operating point of each legal state. gmin is lowered from ngspice's 1e-12 S, which alone would put
    about 2 pA across every reversed junction at 1.8 V and swamp the leakage."""
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    lines = [f"* {cell.name} {corner.name}: leakage", spice.models(corner), f".include {netlist.resolve()}",
             f".option gmin={LEAKAGE_GMIN}"]
    prints = []
    for copy, state in enumerate(states):
        nets = {}
        lines.append(f"vdd{copy} vdd{copy} 0 {vdd}")
        terms = [f"-{vdd}*i(vdd{copy})"]
        for name, bit in state.items():
            lines.append(f"v{copy}_{name} in{copy}_{name} 0 {vdd if bit else 0}")
            nets[name] = f"in{copy}_{name}"
            if bit:
                terms.append(f"-{vdd}*i(v{copy}_{name})")
        for output in cell.outputs:
            nets[output] = f"out{copy}_{output}"
        lines.append(instance(cell, ports, copy, nets))
        prints += [f"let supplies{copy} = {terms[0]}", f"print supplies{copy}",
                   f"let sources{copy} = {' + '.join(terms)}", f"print sources{copy}"]
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement
def measure_timing(time, waves, vectors, copies, cell, pin, moved, sides, vdd, loads, back, stop):
    """{(side, slew, load): {output: {'rise'|'fall' of the input: (delay, slew, energy, output rose)}}}."""
    functions = {output: expression.parse(text) for output, text in cell.function.items()}
    found = {}
    for copy, (side_index, slew_index, load_index) in enumerate(copies):
        side = sides[side_index]
        low_state = dict(side) | {name: (0 if number == 0 else 1) for number, name in enumerate(moved)}
        high_state = dict(side) | {name: (1 if number == 0 else 0) for number, name in enumerate(moved)}
        before = waves[f"v(in{copy}_{pin})"]
        supply = waves[f"i(vdd{copy})"]
        load = loads[load_index] * 1e-12
        result = {}
        # the supply charges the load of every output that rises on the edge, whichever output is measured
        rising = {"rise": sum(expression.value(tree, high_state) > expression.value(tree, low_state)
                              for tree in functions.values()),
                  "fall": sum(expression.value(tree, low_state) > expression.value(tree, high_state)
                              for tree in functions.values())}
        for output in cell.outputs:
            after = waves[f"v(out{copy}_{output})"]
            first = expression.value(functions[output], low_state)
            second = expression.value(functions[output], high_state)
            if first == second:
                continue
            for edge, (start, end, rising_in, level_before, level_after) in {
                    "rise": (START, back, True, first, second), "fall": (back, stop, False, second, first)}.items():
                if not spice.settled(time, after, vdd, level_before, start):
                    raise spice.MeasureError(f"{cell.name}: {output} is not at its rail before {pin} {edge}s "
                                             f"(side {side}, copy {copy})")
                if not spice.settled(time, after, vdd, level_after, end):
                    raise spice.MeasureError(f"{cell.name}: {output} does not settle after {pin} {edge}s "
                                             f"(side {side}, copy {copy})")
                delay, transition = spice.edge(time, before, after, vdd, (rising_in, bool(level_after)), start, end)
                drawn = -vdd * spice.integral(time, supply, start, end)
                internal = drawn - rising[edge] * load * vdd ** 2
                result.setdefault(output, {})[edge] = (delay, transition, internal, bool(level_after))
        found[side_index, slew_index, load_index] = result
    return found


def measure_charge(time, waves, copies, vdd, back, stop):
    """{pin: (rise charge over swing, fall charge over swing)} per copy."""
    found = []
    for copy, (moved, state) in enumerate(copies):
        entry = {}
        for name in moved:
            current = waves[f"i(v{copy}_{name})"]
            first = -spice.integral(time, current, START, back)
            second = -spice.integral(time, current, back, stop)
            rising_first = state[name] == 0
            rise, fall = (first, second) if rising_first else (second, first)
            entry[name] = (abs(rise) / vdd, abs(fall) / vdd)
        found.append(entry)
    return found


# jobs
def run_job(job):
    kind, cell_path, corner_name, folder, extra = job
    cell = describe.load(cell_path)
    corner = spice.CORNERS[corner_name]
    netlist = EXTRACTED / f"{cell.name}.spice"
    if not netlist.is_file():
        raise spice.SpiceError(f"no extracted netlist {netlist}; run signoff extract first")
    if kind == "timing":
        pin, moved, sides, slews, loads = extra
        deck, vectors, copies, back, stop = timing_deck(cell, corner, netlist, pin, moved, sides, slews, loads)
        spice.run(deck, folder, "timing")
        time, waves = spice.read_columns(Path(folder) / "waves.txt", vectors)
        return measure_timing(time, waves, vectors, copies, cell, pin, moved, sides, corner.vdd, loads, back, stop)
    if kind == "charge":
        groups, slew, load = extra
        deck, vectors, copies, back, stop = capacitance_deck(cell, corner, netlist, groups, slew, load)
        spice.run(deck, folder, "charge")
        time, waves = spice.read_columns(Path(folder) / "charge.txt", vectors)
        return measure_charge(time, waves, copies, corner.vdd, back, stop)
    states = extra
    log = spice.run(leakage_deck(cell, corner, netlist, states), folder, "leakage")
    names = [f"{kind_}{copy}" for copy in range(len(states)) for kind_ in ("supplies", "sources")]
    values = spice.read_values(log, names)
    return [(values[f"supplies{copy}"], values[f"sources{copy}"]) for copy in range(len(states))]


def plan(cell, corner_name, grid):
    slews, loads = grid
    found = []
    folder = WORK / corner_name / cell.name
    pins = {}
    for arc in arcs(cell):
        entry = pins.setdefault(arc.pin, (arc.moved, []))
        for side in arc.sides:
            if side not in entry[1]:
                entry[1].append(side)
    for pin, (moved, sides) in pins.items():
        found.append(("timing", cell.source, corner_name, str(folder / f"timing_{pin}"), (pin, moved, sides,
                                                                                            [s * 1e-9 for s in slews], loads)))
    legal = expression.states(cell.inputs, cell.legal)
    groups = []
    for pin, (moved, _) in pins.items():
        for state in legal:
            if state[pin] == 0:
                flipped = dict(state) | {name: 1 - state[name] for name in moved}
                if flipped in legal:
                    groups.append((moved, state))
    found.append(("charge", cell.source, corner_name, str(folder / "charge"), (groups, slews[2] * 1e-9, loads[0])))
    found.append(("leakage", cell.source, corner_name, str(folder / "leakage"), legal))
    return found


def slowest(values):
    """The largest delay of the side states, with the transition and energy of that same side state."""
    if not values:
        raise spice.MeasureError("no side state gives this edge")
    return max(values, key=lambda item: item[0])


def assemble(cell, grid, outcomes):
    slews, loads = grid
    timing = {pin: outcome for (kind, pin), outcome in outcomes.items() if kind == "timing"}
    result = CellResult(cell.name, cell_area(cell), list(cell.inputs),
                        {output: expression.liberty(expression.parse(text)) for output, text in cell.function.items()},
                        slews, loads, [])
    pin_sides = {}
    for arc in arcs(cell):
        pin_sides.setdefault(arc.pin, [])
        for side in arc.sides:
            if side not in pin_sides[arc.pin]:
                pin_sides[arc.pin].append(side)
    energies = {}
    for arc in arcs(cell):
        points = timing[arc.pin]
        sides = [pin_sides[arc.pin].index(side) for side in arc.sides]
        # a positive arc rises with its input; a negative one falls as its input rises
        edges = {"rise": "rise" if arc.sense == "positive_unate" else "fall",
                 "fall": "fall" if arc.sense == "positive_unate" else "rise"}
        for output_edge, input_edge in edges.items():
            delay_rows, slew_rows = [], []
            for slew_index in range(len(slews)):
                delay_row, slew_row = [], []
                for load_index in range(len(loads)):
                    chosen = slowest([points[side, slew_index, load_index][arc.output][input_edge] for side in sides])
                    delay_row.append(chosen[0] * 1e9)
                    slew_row.append(chosen[1] * 1e9)
                delay_rows.append(delay_row)
                slew_rows.append(slew_row)
            arc.tables[f"cell_{output_edge}"] = delay_rows
            arc.tables[f"{output_edge}_transition"] = slew_rows
        result.arcs.append(arc)
        for side in sides:
            for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
                for input_edge, (_, _, joules, rose) in points[side, slew_index, load_index][arc.output].items():
                    key = (arc.pin, arc.output, "rise_power" if rose else "fall_power", slew_index, load_index)
                    energies.setdefault(key, []).append(joules)
    for pin in pin_sides:
        for output in cell.outputs:
            if (pin, output, "rise_power", 0, 0) not in energies:
                continue
            result.energy[pin, output] = {
                kind: [[float(np.mean(energies[pin, output, kind, i, j])) * 1e12 for j in range(len(loads))]
                       for i in range(len(slews))] for kind in ("rise_power", "fall_power")}
    charges = outcomes["charge", None]
    for pin in cell.inputs:
        rises = [entry[pin][0] for entry in charges if pin in entry]
        falls = [entry[pin][1] for entry in charges if pin in entry]
        if not rises:
            raise spice.MeasureError(f"{cell.name}: {pin} never moves in a legal state")
        result.capacitance[pin] = (max(rises), max(falls))
    legal = expression.states(cell.inputs, cell.legal)
    if len(outcomes["leakage", None]) != len(legal):
        raise spice.MeasureError(f"{cell.name}: {len(outcomes['leakage', None])} leakage results for "
                                 f"{len(legal)} legal states")
    for state, (supplies, sources) in zip(legal, outcomes["leakage", None]):
        when = expression.condition(state)
        result.leakage[when] = supplies
        result.sleep[when] = sources
    return result


def characterise(paths, corners, out, verilog_folder=None, workers=None):
    cells = sorted((describe.load(path) for path in paths), key=lambda cell: cell.name)
    cells = [cell for cell in cells if cell.kind == "logic"]
    grids = {cell.name: kit_grid(kit(cell)) for cell in cells}
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs += plan(cell, corner, grids[cell.name])
    with multiprocessing.Pool(workers or cores()) as pool:
        outcomes = pool.map(run_job, jobs, chunksize=1)
    written = []
    for corner in corners:
        results = []
        for cell in cells:
            mine = {}
            for job, outcome in zip(jobs, outcomes):
                if job[1] == cell.source and job[2] == corner:
                    mine[job[0], job[4][0] if job[0] == "timing" else None] = outcome
            results.append(assemble(cell, grids[cell.name], mine))
        name = f"{LIBRARY}__{spice.CORNERS[corner].liberty_name}"
        written.append(liberty.write(Path(out) / f"{name}.lib", name, spice.CORNERS[corner], results))
    if verilog_folder is not None:
        typical = next((path for path in written if "tt_" in path.name), None)
        if typical is None:
            raise ValueError("the Verilog delays come from the tt Liberty, which was not written")
        for cell in cells:
            verilog.write(cell, verilog_folder, liberty.delays(typical, cell.name))
    return written


def cores():
    """The cores this process may run on, which a container or taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def kit(cell):
    """The first KIT cell, whose tables give the index values."""
    if not cell.kits:
        raise describe.CellError(f"{cell.name}: no KIT cell names the index values for its tables")
    return cell.kits[0]


def cell_area(cell):
    width = cell.sites * template.SITE if cell.sites else place.place(cell).width
    return width * template.HEIGHT / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowl.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--verilog", default=None)
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    for corner in corners:
        if corner not in spice.CORNERS:
            parser.error(f"unknown corner {corner}; choose from {', '.join(spice.CORNERS)}")
    for path in characterise(options.cells, corners, options.out, options.verilog, options.workers):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
