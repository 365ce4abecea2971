"""Liberty at each corner from the netlists that `signoff extract` writes."""

import argparse
import itertools
import multiprocessing
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import describe, expression, liberty, place, spice, template, verilog

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
EXTRACTED = Path("build/extracted")
WORK = Path("build/characterise")
START = 0.2e-9
RAMP_SHARE = 0.6                 # a straight ramp's 20-80 % time over its whole time
LIBRARY = "bowl"
VIEWS = Path("lib")

# settling after the slowest ramp, at the heaviest load of the grid and at the least
SETTLE = 15e-9
SETTLE_FLOOR = 3e-9

# transient step ceiling of a deck, from its fastest edge
CEILING = 10e-12
RAMP_FRACTION = 0.5              # of the fastest input ramp, rail to rail
TRANSITION_FRACTION = 0.2        # of the fastest expected output transition, 20-80 %
SURPRISE = 0.9                   # a measured transition this much shorter than expected runs the deck again
RERUNS = 3                       # finer runs of a deck at most
HEAVY_LOADS = 2                  # the heaviest loads of the grid, simulated in a deck of their own
LEAKAGE_GMIN = 1e-15

# KLU gives the same waves as ngspice's default Sparse 1.3 and solves decks of many copies faster
SOLVER = ".options klu"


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
    slews, loads = ([float(value) for value in text.split(",")] for text in table.groups())
    return slews, loads


# step and settling
def ceiling(slews, transitions):
    """The longest transient step for a deck whose fastest input ramp and output transition are these."""
    values = np.asarray(list(slews) + list(transitions), dtype=float)
    if not len(slews) or not len(transitions) or not np.all(np.isfinite(values) & (values > 0)):
        raise spice.MeasureError(f"no step ceiling from slews {list(slews)} and transitions {list(transitions)}")
    return min(CEILING, min(slews) / RAMP_SHARE * RAMP_FRACTION, min(transitions) * TRANSITION_FRACTION)


def settle(loads, grid_loads):
    """Settling time in proportion to the deck's heaviest load, never under SETTLE_FLOOR."""
    return max(SETTLE_FLOOR, SETTLE * max(loads) / max(grid_loads))


def table_rows(text):
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', text)]


def transition_tables(block, template):
    """The smallest rise or fall transition at each grid point over every timing group of a cell (ns)."""
    found = None
    for kind in ("rise_transition", "fall_transition"):
        for text in re.findall(rf'{kind} \("{template}"\) \{{.*?values ?\((.*?)\);', block, re.S):
            rows = np.array(table_rows(text))
            found = rows if found is None else np.minimum(found, rows)
    return found


def expected_transitions(cell, corner_name, grid):
    """Output transitions to expect at each grid point (s): the committed view's at the same corner when it holds
    the cell on this grid, or else those of the kit's cell at tt."""
    slews, loads = grid
    path = VIEWS / f"{LIBRARY}__{spice.CORNERS[corner_name].liberty_name}.lib"
    if path.is_file():
        match = re.search(rf'^    cell \("{re.escape(cell.name)}"\) \{{(.*?)^    \}}', path.read_text(), re.S | re.M)
        if match:
            indices = re.search(r'index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);', match[1])
            found = transition_tables(match[1], "bowl_delay")
            if (indices and found is not None and found.shape == (len(slews), len(loads))
                    and np.allclose([float(value) for value in indices[1].split(",")], slews, rtol=1e-6)
                    and np.allclose([float(value) for value in indices[2].split(",")], loads, rtol=1e-6)):
                return found * 1e-9
    found = transition_tables(kit_block(kit(cell)), "del_1_7_7")
    if found is None or found.shape != (len(slews), len(loads)):
        raise spice.SpiceError(f"{kit(cell)} has no 7 by 7 transition tables in the kit's Liberty")
    return found * 1e-9


def finer_step(slews, measured, expected, step):
    """A finer step when the deck's fastest measured transition came out well short of the expected one."""
    if measured >= SURPRISE * expected:
        return None
    finer = ceiling(slews, [measured])
    return finer if finer < step else None


def refined(simulate, slews, expected, step):
    """The measurements of `simulate(step)`, run again at a finer step while its outputs come out much sharper
    than expected, at most RERUNS times."""
    for _ in range(RERUNS + 1):
        found = simulate(step)
        finer = finer_step(slews, fastest_transition(found), expected, step)
        if finer is None:
            return found
        step = finer
    raise spice.MeasureError(f"outputs still sharper than the step allows after {RERUNS} finer runs "
                             f"(last step {step * 1e12:.3g} ps)")


def fastest_transition(found):
    """The shortest output transition that measure_timing found in a deck (s)."""
    values = [edge[1] for result in found.values() for edges in result.values() for edge in edges.values()]
    if not values:
        raise spice.MeasureError("the deck measured no transition")
    return min(values)


# decks
def subckt_ports(netlist, name):
    """The ports of subcircuit `name` in order, its '+' lines included and any parameters left out."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise spice.SpiceError(f"{netlist} has no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word]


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


def timing_deck(cell, corner, netlist, pin, moved, sides, slews, loads, step, settling, include=None):
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    back = START + max(slews) / RAMP_SHARE + settling
    stop = back + max(slews) / RAMP_SHARE + settling
    lines = [f"* {cell.name} {corner.name}: {pin} switching", spice.models(corner),
             f".include {include or Path(netlist).resolve()}",
             SOLVER, f"vhigh high 0 {vdd}"]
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
    lines += [".control", f"tran 1p {stop:.9g} 0 {step:.6g}", "wrdata waves.txt " + " ".join(vectors), "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors, copies, back, stop


def capacitance_deck(cell, corner, netlist, groups, slew, load, step, settling, include=None):
    """One copy for each pin group and legal state it can leave; the moved pins' sources give the charge."""
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    whole = slew / RAMP_SHARE
    back = START + whole + settling
    stop = back + whole + settling
    lines = [f"* {cell.name} {corner.name}: pin charge", spice.models(corner),
             f".include {include or Path(netlist).resolve()}",
             SOLVER, f"vhigh high 0 {vdd}"]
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
    lines += [".control", f"tran 1p {stop:.9g} 0 {step:.6g}", "wrdata charge.txt " + " ".join(vectors), "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors, copies, back, stop


def leakage_deck(cell, corner, netlist, states, include=None):
    """The power of every source, the supply and each held input, in the operating point of each legal state.
    A data pin of a pass-transistor cell feeds diffusion, so part of the leakage comes in through the inputs,
    and a power tool sees it only in the cell's own figure. gmin is lowered from ngspice's 1e-12 S, which alone
    would put about 2 pA across every reversed junction at 1.8 V and swamp the leakage."""
    ports = subckt_ports(netlist, cell.name)
    vdd = corner.vdd
    lines = [f"* {cell.name} {corner.name}: leakage", spice.models(corner),
             f".include {include or Path(netlist).resolve()}",
             f".option gmin={LEAKAGE_GMIN}"]
    prints = []
    for copy, state in enumerate(states):
        nets = {}
        lines.append(f"vdd{copy} vdd{copy} 0 {vdd}")
        terms = [f"-{vdd}*i(vdd{copy})"]
        for name, bit in state.items():
            level = vdd if bit else 0
            lines.append(f"v{copy}_{name} in{copy}_{name} 0 {level}")
            nets[name] = f"in{copy}_{name}"
            terms.append(f"-{level}*i(v{copy}_{name})")
        for output in cell.outputs:
            nets[output] = f"out{copy}_{output}"
        lines.append(instance(cell, ports, copy, nets))
        prints += [f"let sources{copy} = {' '.join(terms)}", f"print sources{copy}"]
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
            column = f"i(v{copy}_{name})"
            if column not in waves:
                raise spice.MeasureError(f"no current {column} for {name} in copy {copy}")
            current = waves[column]

            # the source gives charge as the pin rises and takes it back as the pin falls
            first = -spice.integral(time, current, START, back)
            second = -spice.integral(time, current, back, stop)
            rise, fall = (first, -second) if state[name] == 0 else (second, -first)
            for edge, charge in (("rise", rise), ("fall", fall)):
                if charge <= 0:
                    raise spice.MeasureError(f"{name} in copy {copy}: a charge of {charge:.4g} C on its {edge}, "
                                             "of the wrong sign")
            entry[name] = (rise / vdd, fall / vdd)
        found.append(entry)
    return found


# jobs
def run_job(job):
    kind, cell_path, corner_name, folder, extra = job
    cell = describe.load(cell_path)
    corner = spice.CORNERS[corner_name]
    extracted = EXTRACTED / f"{cell.name}.spice"
    if not extracted.is_file():
        raise spice.SpiceError(f"no extracted netlist {extracted}; run signoff extract first")

    # ngspice's last digits move with the text of an include's path, so each deck takes a copy of the netlist
    # by its bare name, and the views come out the same wherever the project is checked out
    Path(folder).mkdir(parents=True, exist_ok=True)
    netlist, include = Path(folder) / extracted.name, extracted.name
    shutil.copyfile(extracted, netlist)
    if kind == "timing":
        pin, moved, sides, slews, loads, first_load, step, settling, expected = extra

        def simulate(step):
            deck, vectors, copies, back, stop = timing_deck(cell, corner, netlist, pin, moved, sides, slews, loads,
                                                            step, settling, include)
            spice.run(deck, folder, "timing")
            time, waves = spice.read_columns(Path(folder) / "waves.txt", vectors)
            return measure_timing(time, waves, vectors, copies, cell, pin, moved, sides, corner.vdd, loads, back, stop)

        # an output much sharper than expected was sampled too coarsely, so the deck runs again
        try:
            found = refined(simulate, slews, expected, step)
        except spice.MeasureError as problem:
            raise spice.MeasureError(f"{cell.name}, {pin} at {corner_name} (loads from {first_load}): {problem}") from None
        return {(side, slew, first_load + load): result for (side, slew, load), result in found.items()}
    if kind == "charge":
        groups, slew, load, step, settling = extra
        deck, vectors, copies, back, stop = capacitance_deck(cell, corner, netlist, groups, slew, load, step, settling,
                                                             include)
        spice.run(deck, folder, "charge")
        time, waves = spice.read_columns(Path(folder) / "charge.txt", vectors)
        return measure_charge(time, waves, copies, corner.vdd, back, stop)
    states = extra
    log = spice.run(leakage_deck(cell, corner, netlist, states, include), folder, "leakage")
    values = spice.read_values(log, [f"sources{copy}" for copy in range(len(states))])
    return [values[f"sources{copy}"] for copy in range(len(states))]


def plan(cell, corner_name, grid, expected=None):
    """The jobs of one cell at one corner. Each pin's timing is split by load, so that the light loads, whose
    outputs are fast, settle in a short deck at a fine step."""
    folder = WORK / corner_name / cell.name
    if not cell.inputs:
        # a tie cell: its outputs never move, so only its leakage is measured
        return [("leakage", cell.source, corner_name, str(folder / "leakage"), expression.states([]))]
    slews, loads = grid
    expected = expected_transitions(cell, corner_name, grid) if expected is None else np.asarray(expected)
    seconds = [slew * 1e-9 for slew in slews]
    found = []
    pins = {}
    for arc in arcs(cell):
        entry = pins.setdefault(arc.pin, (arc.moved, []))
        for side in arc.sides:
            if side not in entry[1]:
                entry[1].append(side)
    split = max(1, len(loads) - HEAVY_LOADS)
    groups = [range(0, split), range(split, len(loads))] if split < len(loads) else [range(len(loads))]
    for pin, (moved, sides) in pins.items():
        for indices in groups:
            chosen = [loads[index] for index in indices]
            fastest = float(np.min(expected[:, indices.start:indices.stop]))
            found.append(("timing", cell.source, corner_name, str(folder / f"timing_{pin}_{indices.start}"),
                          (pin, moved, sides, seconds, chosen, indices.start, ceiling(seconds, [fastest]),
                           settle(chosen, loads), fastest)))

    # pin charge at the third slew and the lightest load
    legal = expression.states(cell.inputs, cell.legal)
    groups = []
    for pin, (moved, _) in pins.items():
        for state in legal:
            if state[pin] == 0:
                flipped = dict(state) | {name: 1 - state[name] for name in moved}
                if flipped in legal:
                    groups.append((moved, state))
    found.append(("charge", cell.source, corner_name, str(folder / "charge"),
                  (groups, seconds[2], loads[0], ceiling([seconds[2]], [expected[2, 0]]), settle([loads[0]], loads))))
    found.append(("leakage", cell.source, corner_name, str(folder / "leakage"), legal))
    return found


def weight(job):
    """A rough cost of a job, so that the longest start first."""
    if job[0] != "timing":
        return 0.0
    _, _, sides, slews, loads, _, step, settling, _ = job[4]
    return len(sides) * len(slews) * len(loads) * (max(slews) / RAMP_SHARE + settling) / step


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

        # A power tool adds the internal power of every output that switches, so an edge that moves both rails of
        # a dual-rail cell is split evenly between them and counted once.
        for side in sides:
            for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
                point = points[side, slew_index, load_index]
                for input_edge, (_, _, joules, rose) in point[arc.output].items():
                    moved = sum(input_edge in edges for edges in point.values())
                    key = (arc.pin, arc.output, "rise_power" if rose else "fall_power", slew_index, load_index)
                    energies.setdefault(key, []).append(joules / moved)
    for pin in pin_sides:
        for output in cell.outputs:
            if (pin, output, "rise_power", 0, 0) not in energies:
                continue
            result.energy[pin, output] = {
                kind: [[float(np.mean(energies[pin, output, kind, i, j])) * 1e12 for j in range(len(loads))]
                       for i in range(len(slews))] for kind in ("rise_power", "fall_power")}
    charges = outcomes.get(("charge", None), [])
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
    for state, watts in zip(legal, outcomes["leakage", None]):
        result.leakage[expression.condition(state)] = watts
    return result


def characterise(paths, corners, out, verilog_folder=None, workers=None):
    cells = sorted((describe.load(path) for path in paths), key=lambda cell: cell.name)
    cells = [cell for cell in cells if cell.kind == "logic"]
    grids = {cell.name: kit_grid(kit(cell)) if cell.inputs else ([], []) for cell in cells}
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs += plan(cell, corner, grids[cell.name])
    jobs.sort(key=weight, reverse=True)
    with multiprocessing.Pool(workers or cores()) as pool:
        outcomes = pool.map(run_job, jobs, chunksize=1)
    written = []
    for corner in corners:
        results = []
        for cell in cells:
            mine = {}
            for job, outcome in zip(jobs, outcomes):
                if job[1] == cell.source and job[2] == corner:
                    if job[0] == "timing":
                        mine.setdefault(("timing", job[4][0]), {}).update(outcome)
                    else:
                        mine[job[0], None] = outcome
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
