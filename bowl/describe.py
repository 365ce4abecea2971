"""Cell descriptions: the Python modules under cells/, read into one checked form."""

import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

POWER = ["VPWR", "VGND", "VPB", "VNB"]
DIRECTIONS = ("input", "output", "inout")
KINDS = ("logic", "tap", "fill")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    nf: int

    @property
    def polarity(self):
        return tech.KINDS[self.kind][0]

    @property
    def bulk(self):
        return "VNB" if self.polarity == "n" else "VPB"

    @property
    def model(self):
        return tech.model(self.kind, self.w)


@dataclass
class Cell:
    name: str
    kind: str
    ports: dict                      # name: direction, signal ports in order
    power: list                      # supply and body ports
    function: dict = field(default_factory=dict)
    legal: str = ""
    devices: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)   # 'n' or 'p': list of strips, each a list of tokens
    sites: int = 0
    sizes: dict = field(default_factory=dict)
    pitch: dict = field(default_factory=dict)        # strip number: contact to gate distance, um
    kit: str = ""                                    # the sky130_fd_sc_hd cells set beside it
    source: str = ""
    grid: dict = field(default_factory=dict)         # size: the values that the tuning loop tries, in order
    candidates: int = 0                              # the loop's count of grid points
    bench: str = ""                                  # the FO4 bench that the specification's rows name

    @property
    def kits(self):
        return self.kit.split()

    @property
    def port_order(self):
        return list(self.ports) + self.power

    @property
    def inputs(self):
        return [name for name, direction in self.ports.items() if direction == "input"]

    @property
    def outputs(self):
        return [name for name, direction in self.ports.items() if direction == "output"]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.name}: no device '{name}'")


def lines(text):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            yield number, line


def parse_ports(name, text):
    ports = {}
    for number, line in lines(text):
        words = line.split()
        if len(words) != 2 or words[1] not in DIRECTIONS:
            raise CellError(f"{name}: PORTS line {number} '{line}' must be 'NAME {'|'.join(DIRECTIONS)}'")
        if words[0] in ports or words[0] in POWER:
            raise CellError(f"{name}: port {words[0]} is given twice")
        ports[words[0]] = words[1]
    return ports


def number(name, line_number, line, field_name, text, kind):
    try:
        value = kind(text)
    except ValueError:
        raise CellError(f"{name}: DEVICES line {line_number} '{line}': {field_name} '{text}' is not a number") from None
    if value <= 0:
        raise CellError(f"{name}: DEVICES line {line_number} '{line}': {field_name} must be positive")
    return value


def parse_devices(name, text, sizes):
    devices = []
    for line_number, line in lines(text):
        try:
            line = line.format(**sizes)
        except (KeyError, IndexError, ValueError) as problem:
            raise CellError(f"{name}: DEVICES line {line_number} '{line}' names an unknown size {problem}") from None
        words = line.split()
        if len(words) != 8:
            raise CellError(f"{name}: DEVICES line {line_number} '{line}' has {len(words)} fields, "
                            "not 'name kind drain gate source w l nf'")
        device_name, kind, drain, gate, source = words[:5]
        if kind not in tech.KINDS:
            raise CellError(f"{name}: DEVICES line {line_number} '{line}': unknown kind '{kind}'")
        w = number(name, line_number, line, "w", words[5], float)
        l = number(name, line_number, line, "l", words[6], float)
        nf = number(name, line_number, line, "nf", words[7], int)
        try:
            tech.check_size(kind, w, l, f"{name}/{device_name}")
        except tech.SizeError as problem:
            raise CellError(str(problem)) from None
        if any(device.name == device_name for device in devices):
            raise CellError(f"{name}: device {device_name} is given twice")
        devices.append(Device(device_name, kind, drain, gate, source, w, l, nf))
    return devices


def parse_rows(name, text, devices):
    rows = {}
    for line_number, line in lines(text):
        match = re.fullmatch(r"([np])\s*:\s*(.*)", line)
        if not match or match[1] in rows:
            raise CellError(f"{name}: ROWS line {line_number} '{line}' must start with 'n:' or 'p:', once each")
        rows[match[1]] = [strip.split() for strip in match[2].split("|")]
    check_rows(name, rows, devices)
    return rows


def check_rows(name, rows, devices):
    """Both rows with their strips matched, and every finger once in its own row between its own nets."""
    if set(rows) != {"n", "p"}:
        raise CellError(f"{name}: ROWS needs an 'n:' and a 'p:' line")
    if len(rows["n"]) != len(rows["p"]):
        raise CellError(f"{name}: the n and p rows have different numbers of strips")
    by_name = {device.name: device for device in devices}
    seen = {device.name: 0 for device in devices}
    for polarity, strips in rows.items():
        for index, strip in enumerate(strips):
            other = rows["p" if polarity == "n" else "n"][index]
            if len(strip) != len(other) or len(strip) % 2 == 0:
                raise CellError(f"{name}: strip {index + 1} must have the same odd number of columns in both rows "
                                "(net device net ... net), with '.' for an empty place")
            filled = [position for position, token in enumerate(strip) if token != "."]
            if filled and filled != list(range(filled[0], filled[-1] + 1)):
                raise CellError(f"{name}: strip {index + 1} of the {polarity} row has a gap; '.' may stand only at its ends")
            for position in range(1, len(strip), 2):
                token = strip[position]
                if token == ".":
                    continue
                device = by_name.get(token)
                if device is None:
                    raise CellError(f"{name}: ROWS names '{token}', which is not a device")
                if device.polarity != polarity:
                    raise CellError(f"{name}: {token} is a {device.polarity}-type device in the {polarity} row")
                left, right = strip[position - 1], strip[position + 1]
                if {left, right} != {device.drain, device.source}:
                    raise CellError(f"{name}: {token} joins {device.drain} and {device.source}, "
                                    f"but stands between {left} and {right}")
                seen[token] += 1
    for device in devices:
        if seen[device.name] != device.nf:
            raise CellError(f"{name}: {device.name} has {device.nf} finger(s) but stands {seen[device.name]} time(s) in ROWS")


def check_nets(cell):
    known = set(cell.ports) | set(POWER)
    for device in cell.devices:
        for terminal in ("drain", "gate", "source"):
            net = getattr(device, terminal)
            if net.upper() == net and net not in known:
                raise CellError(f"{cell.name}: {device.name}'s {terminal} is on {net}, which is not a port "
                                "(ports are upper case, inner nets lower case)")

    # inner nets
    # A net named once is most likely a misspelt port. The schematic and the layout are both drawn from
    # this description, so they would float it alike and LVS would not notice.
    reached = {}
    for device in cell.devices:
        for terminal in ("drain", "gate", "source"):
            net = getattr(device, terminal)
            if net not in known:
                reached.setdefault(net, []).append((device.name, terminal))
    for net, terminals in reached.items():
        named = ", ".join(f"{device}'s {terminal}" for device, terminal in terminals)
        if len(terminals) < 2:
            raise CellError(f"{cell.name}: inner net {net} reaches only {named}; an inner net joins two device "
                            "terminals or more (is it a misspelt port?)")
        if all(terminal == "gate" for _, terminal in terminals):
            raise CellError(f"{cell.name}: inner net {net} reaches only gates ({named}); "
                            "no drain or source drives it")

    used = {getattr(device, terminal) for device in cell.devices for terminal in ("drain", "gate", "source")}
    for port in cell.ports:
        if port not in used:
            raise CellError(f"{cell.name}: port {port} reaches no device")
    for output, expression in cell.function.items():
        if cell.ports.get(output) != "output":
            raise CellError(f"{cell.name}: FUNCTION gives {output}, which is not an output port")
        for word in re.findall(r"[A-Za-z_][A-Za-z_0-9]*", expression):
            if cell.ports.get(word) != "input":
                raise CellError(f"{cell.name}: FUNCTION of {output} reads {word}, which is not an input port")
    for output in cell.outputs:
        if output not in cell.function:
            raise CellError(f"{cell.name}: output {output} has no FUNCTION")


def check_grid(cell, grid, candidates, bench):
    """The tuning grid: sizes of SIZES, each with a list of values, and a count of candidates."""
    if not grid:
        if candidates or bench:
            raise CellError(f"{cell.name}: CANDIDATES and BENCH go with a GRID")
        return
    if not isinstance(grid, dict):
        raise CellError(f"{cell.name}: GRID must map size names to lists of values")
    for key, values in grid.items():
        if key not in cell.sizes:
            raise CellError(f"{cell.name}: GRID moves '{key}', which is not in SIZES")
        if not isinstance(values, (list, tuple)) or not values:
            raise CellError(f"{cell.name}: GRID gives '{key}' no list of values")
        if len(set(values)) != len(values):
            raise CellError(f"{cell.name}: GRID gives '{key}' a value twice")
        kinds = {type(value) for value in values} | {type(cell.sizes[key])}
        if not kinds <= {int, float} and len(kinds) != 1:
            raise CellError(f"{cell.name}: GRID gives '{key}' values of another type than its SIZES entry")
    if isinstance(candidates, bool) or not isinstance(candidates, int) or candidates < 1:
        raise CellError(f"{cell.name}: CANDIDATES must be a positive whole number")
    if not bench:
        raise CellError(f"{cell.name}: a cell with a GRID names its BENCH")
    cell.grid = {key: list(values) for key, values in grid.items()}
    cell.candidates = candidates
    cell.bench = bench


def from_module(module, sizes=None):
    name = getattr(module, "NAME", None)
    if not name:
        raise CellError(f"{module.__name__}: no NAME")
    kind = getattr(module, "KIND", "logic")
    if kind not in KINDS:
        raise CellError(f"{name}: KIND must be one of {', '.join(KINDS)}")
    chosen = dict(getattr(module, "SIZES", {}))
    for key, value in (sizes or {}).items():
        if key not in chosen:
            raise CellError(f"{name}: no size parameter '{key}' (has {', '.join(chosen) or 'none'})")
        chosen[key] = value
    cell = Cell(name=name, kind=kind, ports=parse_ports(name, getattr(module, "PORTS", "")),
                power=list(getattr(module, "POWER", POWER)), sizes=chosen, legal=getattr(module, "LEGAL", ""),
                function=dict(getattr(module, "FUNCTION", {})), sites=getattr(module, "SITES", 0),
                pitch=dict(getattr(module, "PITCH", {})), kit=getattr(module, "KIT", ""))
    for port in cell.power:
        if port not in POWER:
            raise CellError(f"{name}: {port} is not a supply or body port")
    if kind == "logic":
        if cell.power != POWER:
            raise CellError(f"{name}: a logic cell has the ports {' '.join(POWER)}")
        if not hasattr(module, "DEVICES"):
            raise CellError(f"{name}: a logic cell needs DEVICES")
        cell.devices = parse_devices(name, module.DEVICES, chosen)
        if hasattr(module, "ROWS"):
            cell.rows = parse_rows(name, module.ROWS, cell.devices)
        elif not cell.sites:
            raise CellError(f"{name}: a cell that leaves its order open (no ROWS) must give its SITES")
        elif cell.pitch:
            raise CellError(f"{name}: PITCH numbers the strips of ROWS, which this cell leaves open")
        check_nets(cell)
        check_grid(cell, getattr(module, "GRID", {}), getattr(module, "CANDIDATES", 0), getattr(module, "BENCH", ""))
    elif cell.sites <= 0:
        raise CellError(f"{name}: a {kind} cell needs SITES")
    return cell


def load(path, sizes=None):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell description at {path}")
    spec = importlib.util.spec_from_file_location(f"bowl_cell_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = from_module(module, sizes)
    cell.source = str(path)
    return cell
