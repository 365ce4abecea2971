"""Each Bowl logic cell's figures beside its sky130_fd_sc_hd equivalent at tt, written to a short CSV.

    python3 -m bowl.figures --out doc/cells.csv [--workers N] cells/NAME.py ...
"""

import argparse
import csv
import datetime
import multiprocessing
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import characterise, describe, expression, spice, template

EXTRACTED = characterise.EXTRACTED
LEF = Path("lef")
WORK = Path("build/figures")
CONFIG = "signoff/bowl.toml"
EXTRACT = ["signoff", "extract"]
CORNER = spice.CORNERS["tt"]
SLEW_INDEX = 2
START = 0.2e-9
SETTLE = 4e-9
MAX_STEP = 5e-12
HEIGHT = template.HEIGHT / 1000

# ngspice puts its gmin (1e-12 S by default) across every junction, which at 1.8 V adds 1.8 pA a junction and
# swamps the cells' own leakage of a few pA, so we take it down out of the way
GMIN = 1e-18

# FO4 load: A0 of four bowl_ptm_1 with their A0 transmission gate on
LOAD = "bowl_ptm_1"
LOAD_COUNT = 4

# input drivers: a fixed inverter whatever the cells' own sizes, with the junctions Magic extracts for it
DRIVER_N = ("sky130_fd_pr__nfet_01v8", 0.42)
DRIVER_P = ("sky130_fd_pr__pfet_01v8_hvt", 0.63)
DRIVER_L = 0.15
DIFFUSION = 0.28
NET_CAP = 2e-15

ENERGY = ("per edge, the integral of V*I over every source of the copy except the load cells' own supply, less the "
          "switching pins' own sources (each one's ramp and, for a data pin, its driver's supply), which only charge "
          "the pin's net, less Q(Y)*VDD on an edge where Y rises, Q(Y) being the charge from Y into the load through "
          "a 0 V source; the mean over every edge")
LEAKAGE = (f"V*I summed over the supply and every held input (ideal sources) in a DC operating point with gmin "
           f"{GMIN:g} S, output open; the mean over the legal states")


class FiguresError(RuntimeError):
    pass


@dataclass
class Bench:
    """One cell as simulated: its description, netlists, data pins and area."""
    cell: object
    netlist: Path
    load_netlist: Path
    data: tuple
    area: float
    beside: str = ""
    load_name: str = LOAD


@dataclass
class Copy:
    pin: str
    moved: tuple
    side: dict
    sources: dict = field(default_factory=dict)      # source name: (node, level, or None for a ramp)
    switching: list = field(default_factory=list)


@dataclass
class Edge:
    pin: str
    side: dict
    input_edge: str
    output: str
    output_rose: bool
    delay: float
    energy: float


@dataclass
class Result:
    name: str
    edges: list
    leakage: list      # watts in each state
    sources: list      # each state's {source: watts}


# cells and their netlists
def extracted(names, folder=EXTRACTED, config=CONFIG):
    """The extracted netlist of each cell, running `signoff extract` for the ones not there yet."""
    folder = Path(folder)
    missing = [name for name in names if not (folder / f"{name}.spice").is_file()]
    if missing:
        if not Path(config).is_file():
            raise FiguresError(f"no netlist for {', '.join(missing)} in {folder}, and no {config} to extract them")
        done = subprocess.run(EXTRACT + [str(config)] + missing + ["--to", str(folder)], capture_output=True, text=True)
        if done.returncode != 0:
            lines = (done.stdout + done.stderr).strip().splitlines() or [f"exit status {done.returncode}"]
            raise FiguresError(f"signoff extract failed for {', '.join(missing)}: {lines[-1]}")
        still = [name for name in missing if not (folder / f"{name}.spice").is_file()]
        if still:
            raise FiguresError(f"signoff extract wrote no netlist for {', '.join(still)} in {folder}")
    return {name: folder / f"{name}.spice" for name in names}


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no LEF at {path}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if len(sizes) != 1:
        raise FiguresError(f"{path} holds {len(sizes)} SIZE statements, not one")
    try:
        width, height = (float(text) for text in sizes[0])
    except ValueError:
        raise FiguresError(f"{path}: SIZE {' BY '.join(sizes[0])} is not two numbers") from None
    if abs(height - HEIGHT) > 0.0005 or width <= 0:
        raise FiguresError(f"{path}: a cell of {width} by {height} um is not one {HEIGHT} um row high")
    return width * HEIGHT


def kit_block(name):
    try:
        return characterise.kit_block(name)
    except spice.SpiceError as problem:
        raise FiguresError(str(problem)) from None


def kit_cell(name, block=None):
    """A kit cell as a description: its pins and functions from the kit's Liberty, with no legal expression."""
    block = kit_block(name) if block is None else block
    area = re.findall(r"^        area\s*:\s*([-+0-9.eE]+)\s*;", block, re.M)
    if len(area) != 1:
        raise FiguresError(f"{name}: the kit's Liberty gives {len(area)} areas")
    ports, functions = {}, {}
    for pin, body in re.findall(r'\n        pin \("(\w+)"\) \{(.*?)\n        \}', block, re.S):
        direction = re.findall(r'^            direction : "(\w+)";', body, re.M)
        if len(direction) != 1 or direction[0] not in ("input", "output"):
            raise FiguresError(f"{name}: pin {pin} has no input or output direction in the kit's Liberty")
        ports[pin] = direction[0]
        function = re.findall(r'^            function : "([^"]*)";', body, re.M)
        if direction[0] == "output":
            if len(function) != 1:
                raise FiguresError(f"{name}: output {pin} has no function in the kit's Liberty")
            functions[pin] = function[0]
    cell = describe.Cell(name=name, kind="logic", ports=ports, power=list(describe.POWER), function=functions)
    if not cell.outputs:
        raise FiguresError(f"{name}: the kit's Liberty gives no outputs")
    for text in functions.values():
        for word in expression.names(expression.parse(text)):
            if word not in cell.inputs:
                raise FiguresError(f"{name}: the function '{text}' reads {word}, which is not an input")
    return cell, float(area[0])


def data_pins(cell):
    """Inputs that reach a source or drain in the description."""
    ends = {net for device in cell.devices for net in (device.drain, device.source)}
    return tuple(pin for pin in cell.inputs if pin in ends)


def netlist_data_pins(netlist, name, inputs):
    """The same for a cell with no description: inputs on a source or drain of an extracted transistor."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FiguresError(f"{netlist} has no subcircuit {name}")
    devices = [line.split() for line in body[1].splitlines() if re.match(r"[XM]", line.strip(), re.I)]
    if not devices or any(len(words) < 6 for words in devices):
        raise FiguresError(f"{netlist}: {name} holds no transistors, or one line is not 'name d g s b model'")
    ends = {words[index] for words in devices for index in (1, 3)}
    return tuple(pin for pin in inputs if pin in ends)


def input_slew(kits):
    """The kit's third slew index, which must be the same for every kit cell in the run (seconds)."""
    values = {kit: characterise.kit_grid(kit)[0][SLEW_INDEX] for kit in kits}
    if len(set(values.values())) != 1:
        raise FiguresError(f"the kit cells' third slew indices differ: {values}")
    return next(iter(values.values())) * 1e-9


# benches
def copies(cell):
    """One copy for each switching pin and side state that moves an output."""
    found = []
    for arc in characterise.arcs(cell):
        for side in arc.sides:
            if not any(copy.pin == arc.pin and copy.side == side for copy in found):
                found.append(Copy(arc.pin, arc.moved, dict(side)))
    if not found and cell.inputs:
        raise FiguresError(f"{cell.name}: no input edge moves an output")
    return found


def driver(name, pin_net, gate, supply):
    lines = []
    for kind, (model, width), rail in (("n", DRIVER_N, "0"), ("p", DRIVER_P, supply)):
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
        lines.append(f"x{name}{kind} {pin_net} {gate} {rail} {rail} {model} "
                     f"w={width} l={DRIVER_L} ad={area:.6g} pd={perimeter:.6g} as={area:.6g} ps={perimeter:.6g}")
    return lines


def copy_lines(bench, ports, load_ports, copy, index, whole, back, vdd):
    cell, k = bench.cell, index
    lines = [f"* copy {k}: {copy.pin} switching, {expression.condition(copy.side) or 'no side pins'}",
             f"vdd{k} pwr{k} 0 {vdd}"]
    copy.sources = {f"vdd{k}": (f"pwr{k}", vdd)}
    copy.switching = []
    nets = {"VPWR": f"pwr{k}", "VPB": f"pwr{k}", "VGND": "0", "VNB": "0"}
    for pin in cell.inputs:
        net = nets[pin] = f"p{k}_{pin}"
        data = pin in bench.data
        source, node = f"v{k}_{pin}", f"g{k}_{pin}" if data else net
        if pin in copy.moved:
            low, high = (0, vdd) if copy.moved.index(pin) == 0 else (vdd, 0)
            if data:
                low, high = high, low
            lines.append(f"{source} {node} 0 {characterise.ramp(low, high, START, whole, back)}")
            copy.sources[source] = (node, None)
            copy.switching.append(source)
        else:
            level = (1 - copy.side[pin]) * vdd if data else copy.side[pin] * vdd
            lines.append(f"{source} {node} 0 {level}")
            copy.sources[source] = (node, level)
        if data:
            supply = f"vdrv{k}_{pin}"
            lines += [f"{supply} drv{k}_{pin} 0 {vdd}", f"c{k}_{pin} {net} 0 {NET_CAP:.6g}"]
            lines += driver(f"drv{k}_{pin}", net, node, f"drv{k}_{pin}")
            copy.sources[supply] = (f"drv{k}_{pin}", vdd)
            if pin in copy.moved:
                copy.switching.append(supply)
    lines.append(f"vload{k} ld{k} 0 {vdd}")
    load = SimpleNamespace(name=bench.load_name)
    for output in cell.outputs:
        nets[output] = f"y{k}_{output}"
        lines.append(f"vy{k}_{output} y{k}_{output} l{k}_{output} 0")
        for number in range(LOAD_COUNT):
            wired = {"A0": f"l{k}_{output}", "A1": "0", "S": "0", "S_N": f"ld{k}", "Y": f"lo{k}_{output}_{number}",
                     "VPWR": f"ld{k}", "VPB": f"ld{k}"}
            lines.append(characterise.instance(load, load_ports, f"{k}_{output}_{number}", wired))
    lines.append(characterise.instance(cell, ports, k, nets))
    return lines


def vectors(cell, copy, index):
    found = [f"v(p{index}_{copy.pin})"]
    for output in cell.outputs:
        found += [f"v(y{index}_{output})", f"i(vy{index}_{output})"]
    for name, (node, level) in copy.sources.items():
        found.append(f"i({name})")
        if level is None:
            found.append(f"v({node})")
    return found


def leakage_lines(bench, ports, states, vdd):
    cell = bench.cell
    lines, currents = [], []
    for index, state in enumerate(states):
        nets = {"VPWR": f"pwrl{index}", "VPB": f"pwrl{index}", "VGND": "0", "VNB": "0"}
        lines.append(f"vddl{index} pwrl{index} 0 {vdd}")
        sources = {f"vddl{index}": vdd}
        for pin, bit in state.items():
            nets[pin] = f"ql{index}_{pin}"
            lines.append(f"vl{index}_{pin} ql{index}_{pin} 0 {bit * vdd}")
            sources[f"vl{index}_{pin}"] = bit * vdd
        for output in cell.outputs:
            nets[output] = f"ol{index}_{output}"
        lines.append(characterise.instance(cell, ports, f"l{index}", nets))
        currents.append(sources)
    return lines, currents


def deck(bench, slew, corner=CORNER, leaks=True, extra=None):
    """The cell's bench: its edges as copies in one transient, and its leakage states in the operating point
    unless `leaks` is false. `extra` is (lines, file, vectors): more of the circuit, in the same transient, and
    the vectors to write to that file."""
    cell = bench.cell
    ports = characterise.subckt_ports(bench.netlist, cell.name)
    load_ports = characterise.subckt_ports(bench.load_netlist, bench.load_name)
    whole = slew / characterise.RAMP_SHARE
    back = START + whole + SETTLE
    stop = back + whole + SETTLE
    includes = [f".include {bench.netlist.resolve()}"]
    if bench.load_netlist.resolve() != bench.netlist.resolve():
        includes.append(f".include {bench.load_netlist.resolve()}")
    title = "FO4 edges and sleep leakage" if leaks else "FO4 edges"
    lines = [f"* {cell.name} at {corner.name}: {title}", spice.models(corner).rstrip(),
             f".option gmin={GMIN:g}"] + includes
    planned = copies(cell)
    written = []
    for index, copy in enumerate(planned):
        lines += copy_lines(bench, ports, load_ports, copy, index, whole, back, corner.vdd)
        written += vectors(cell, copy, index)
    currents = []
    if leaks:
        states = expression.states(cell.inputs, cell.legal)
        leakage, currents = leakage_lines(bench, ports, states, corner.vdd)
        lines += ["* leakage states"] + leakage
    more, file, names = extra or ((), None, ())
    lines += list(more)
    prints = [f"print i({name})" for sources in currents for name in sources]
    lines += [".control"] + (["op"] + prints if leaks else [])
    if planned:
        lines += [f"tran 1p {stop:.9g} 0 {MAX_STEP:.6g}", "wrdata waves.txt " + " ".join(written)]
    if file:
        lines.append(f"wrdata {file} " + " ".join(names))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", planned, written, currents, back, stop


# measurement
def read_waves(path, names):
    return spice.read_columns(path, names)


def delay(time, pin, output, vdd, rising, rose, start, end):
    """50 % of the pin's swing to 50 % of the output's, each swing taken from the window's two ends."""
    for wave, what, high in ((pin, "the pin", rising), (output, "the output", rose)):
        if not spice.settled(time, wave, vdd, not high, start):
            raise spice.MeasureError(f"{what} is not at its rail when the edge starts at {start * 1e9:.4g} ns")
        if not spice.settled(time, wave, vdd, high, end):
            raise spice.MeasureError(f"{what} does not settle by {end * 1e9:.4g} ns")
    middles = [(np.interp(start, time, wave) + np.interp(end, time, wave)) / 2 for wave in (pin, output)]
    begin = spice.crossing(time, pin, middles[0], rising, start, end)
    return spice.crossing(time, output, middles[1], rose, start, end) - begin


def energy(time, waves, copy, index, rose, vdd, start, end):
    """The energy of one edge, as ENERGY defines it."""
    drawn = {}
    for name, (node, level) in copy.sources.items():
        volts = waves[f"v({node})"] if level is None else level
        drawn[name] = -spice.integral(time, volts * waves[f"i({name})"], start, end)
    load = sum(vdd * spice.integral(time, waves[f"i(vy{index}_{output})"], start, end)
               for output, high in rose.items() if high)
    return sum(drawn.values()) - sum(drawn[name] for name in copy.switching) - load


def measure(time, waves, cell, planned, vdd, back, stop):
    functions = {output: expression.parse(text) for output, text in cell.function.items()}
    edges = []
    for index, copy in enumerate(planned):
        low = copy.side | {name: int(number != 0) for number, name in enumerate(copy.moved)}
        high = copy.side | {name: int(number == 0) for number, name in enumerate(copy.moved)}
        pin = waves[f"v(p{index}_{copy.pin})"]
        for input_edge, start, end, before, after in (("rise", START, back, low, high), ("fall", back, stop, high, low)):
            moved = {output: expression.value(tree, after) for output, tree in functions.items()
                     if expression.value(tree, before) != expression.value(tree, after)}
            if not moved:
                raise spice.MeasureError(f"{cell.name}: copy {index} ({copy.pin}) moves no output")
            joules = energy(time, waves, copy, index, {output: bool(bit) for output, bit in moved.items()}, vdd, start, end)
            for output, bit in moved.items():
                try:
                    seconds = delay(time, pin, waves[f"v(y{index}_{output})"], vdd, input_edge == "rise", bool(bit), start, end)
                except spice.MeasureError as problem:
                    raise spice.MeasureError(f"{cell.name}: {copy.pin} {input_edge} to {output}, "
                                             f"{expression.condition(copy.side)}: {problem}") from None
                edges.append(Edge(copy.pin, copy.side, input_edge, output, bool(bit), seconds, joules))
    return edges


def leakage(log, currents):
    """The power that each source gives in each leakage state, from the printed currents."""
    values = spice.read_values(log, [f"i({name})" for sources in currents for name in sources])
    return [{name: -volts * values[f"i({name})"] for name, volts in sources.items()} for sources in currents]


def edge_text(edge):
    side = " ".join(f"{name}={bit}" for name, bit in edge.side.items())
    return f"{edge.pin} {edge.input_edge} to {edge.output} {'rise' if edge.output_rose else 'fall'} ({side})"


def spread(delays):
    """Slowest less fastest, and the mean."""
    if not len(delays):
        raise spice.MeasureError("no edge to take a spread over")
    return max(delays) - min(delays), float(np.mean(delays))


def run_bench(job):
    """(bench, slew, folder), or (bench, slew, folder, corner, leaks) at another corner or for the edges alone."""
    bench, slew, folder, *rest = job
    corner, leaks = rest or (CORNER, True)
    text, planned, written, currents, back, stop = deck(bench, slew, corner, leaks)
    (Path(folder) / "waves.txt").unlink(missing_ok=True)
    log = spice.run(text, folder, "figures")
    edges = []
    if planned:
        time, waves = read_waves(Path(folder) / "waves.txt", written)
        edges = measure(time, waves, bench.cell, planned, corner.vdd, back, stop)
    powers = leakage(log, currents) if leaks else []
    return Result(bench.cell.name, edges, [sum(state.values()) for state in powers], powers)


def workers(jobs, requested=None, cores=None):
    cores = cores or characterise.cores()
    if requested is not None and requested < 1:
        raise FiguresError(f"{requested} workers")
    return max(1, min(jobs, cores, requested or cores))


# the run
def benches(paths):
    cells = [cell for cell in (describe.load(path) for path in paths) if cell.kind == "logic"]
    if not cells:
        raise FiguresError("no logic cell among the descriptions")
    for cell in cells:
        if not cell.kits:
            raise FiguresError(f"{cell.name}: no KIT names its sky130_fd_sc_hd equivalent")
    names = [LOAD] + [name for cell in cells for name in [cell.name] + cell.kits if name != LOAD]
    netlists = extracted(list(dict.fromkeys(names)))
    found = []
    for cell in cells:
        found.append(Bench(cell, netlists[cell.name], netlists[LOAD], data_pins(cell), lef_area(LEF / f"{cell.name}.lef")))
        for name in cell.kits:
            kit, area = kit_cell(name)
            pins = netlist_data_pins(netlists[name], name, kit.inputs)
            found.append(Bench(kit, netlists[name], netlists[LOAD], pins, area, beside=cell.name))
    return found, input_slew([name for cell in cells if cell.inputs for name in cell.kits])


def figures(paths, requested=None):
    found, slew = benches(paths)
    jobs = [(bench, slew, str(WORK / bench.cell.name)) for bench in found]
    with multiprocessing.Pool(workers(len(jobs), requested)) as pool:
        results = pool.map(run_bench, jobs, chunksize=1)
    rows = []
    for bench, result in zip(found, results):
        row = {"cell": bench.cell.name, "beside": bench.beside, "area_um2": f"{bench.area:.4f}",
               "fo4_spread_ps": "", "fo4_mean_ps": "", "energy_fj": "",
               "sleep_leakage_pw": picowatts(np.mean(result.leakage))}
        # a tie cell has no edges, so only its area and leakage are given
        if bench.cell.inputs:
            width, mean = spread([edge.delay for edge in result.edges])
            row |= {"fo4_spread_ps": f"{width * 1e12:.1f}", "fo4_mean_ps": f"{mean * 1e12:.1f}",
                    "energy_fj": f"{np.mean([edge.energy for edge in result.edges]) * 1e15:.2f}"}
        rows.append(row)
    return rows, slew


def picowatts(watts):
    """A leakage in pW to three places. A tie cell leaks nothing, and a sliver below zero reads as 0.000."""
    text = f"{watts * 1e12:.3f}"
    return "0.000" if text == "-0.000" else text


def commit(report=None):
    """The commit the figures were made at, with '+changes' where the work tree differs from it; the report
    that is being written does not count as a change."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", "."]
                            + ([f":(exclude){report}"] if report else []), capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise FiguresError(f"git can't name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


COLUMNS = ["cell", "beside", "area_um2", "fo4_spread_ps", "fo4_mean_ps", "energy_fj", "sleep_leakage_pw"]


def write(path, command, slew, rows, made=None, revision=None):
    made = made or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = revision or commit(path)
    lines = [f"# generated by bowl.figures: `{command}`, {made}, commit {revision}",
             f"# {CORNER.process}, {CORNER.vdd:.2f} V, {CORNER.temp} C; inputs are straight ramps of "
             f"{slew * 1e12:.2f} ps from 20 % to 80 % (the kit's third slew index); a data pin (one on a source or drain) "
             f"is driven by a fixed inverter of {DRIVER_N[1]:g}/{DRIVER_P[1]:g} um (nfet_01v8, pfet_01v8_hvt) with "
             f"{NET_CAP * 1e15:g} fF on its net, and the ramp is at that inverter's input; the two rails of a pair "
             "ramp at the same instant (at their drivers' inputs for a data pair), so skew between them is not in "
             "these figures",
             f"# FO4 load: A0 of {LOAD_COUNT} {LOAD} with S = 0 and S_N = 1, on a supply of their own; delays "
             "from 50 % of the pin's swing to 50 % of the output's",
             "# fo4_spread_ps: the slowest less the fastest delay over every arc, edge and legal side state; "
             "fo4_mean_ps: the mean of those delays, over every edge",
             f"# energy_fj: {ENERGY}",
             f"# sleep_leakage_pw: {LEAKAGE}",
             "# a tie cell has no input, so no edge: its FO4 and energy columns are empty"]
    return write_csv(path, lines, COLUMNS, rows)


def read_csv(path, columns, what, make, error):
    """The rows of a table that write_csv wrote, as dicts of texts, and its comment lines. `what` names the
    table, `make` the target that writes it, and `error` is the exception that a missing or garbled table
    raises."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}; `make {make}` writes it")
    text = path.read_text().splitlines()
    lines = [line for line in text if line and not line.startswith("#")]
    if not lines:
        raise error(f"{path} holds no header")
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        missing = [column for column in columns if column not in reader.fieldnames]
        unknown = [column for column in reader.fieldnames if column not in columns]
        raise error(f"{path}: the columns are not the {what}'s; missing {', '.join(missing) or 'none'}, unknown "
                    f"{', '.join(unknown) or 'none'}{'' if missing or unknown else ', out of order'}; "
                    f"`make {make}` writes the table anew")
    return list(reader), [line for line in text if line.startswith("#")]


def write_csv(path, header, columns, rows):
    """A table under its comment lines, each row a dict of texts."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("\n".join(header + [",".join(columns)]) + "\n")
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writerows(rows)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m bowl.figures")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(argv)
    command = "python3 -m bowl.figures " + shlex.join(argv)
    revision = commit(options.out)
    rows, slew = figures(options.cells, options.workers)
    print(f"wrote {write(options.out, command, slew, rows, revision=revision)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
