"""ngspice runs in their own folders, and the measurements taken from what they write."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find a valid modelname|singular matrix", re.I | re.M)


class SpiceError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_name(self):
        """As the kit names its corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95."""
        temperature = f"n{-self.temp:.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        return f"{self.process}_{temperature}C_{self.vdd:.2f}".replace(".", "v")


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
}


def models(corner):
    """The kit's model section for the corner, without its legacy discrete models.

    The section's continuous models hold every FET that a cell here draws, and the legacy corner file
    adds the narrow special_nfet_01v8 and special_pfet_01v8_hvt that Magic extracts in standard cells. The
    other legacy files (RF devices, vpp caps, SONOS, SRAM) take about 11 s of the 11.2 s that ngspice
    spends reading the section, and no cell here uses them. A device that needs one fails its run on
    'could not find a valid modelname'.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SpiceError(f"the kit's combined models are not at {path}")
    section = re.search(rf"^\.lib {corner.process}\s*$(.*?)^\.endl {corner.process}\s*$", path.read_text(), re.M | re.S)
    if not section:
        raise SpiceError(f"{path} has no section {corner.process}")
    lines = []
    for line in section[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:1] == [".include"]:
            name = words[1].strip('"')
            if not name.startswith("continuous/"):
                continue
            line = f".include {path.parent / name}"
        lines.append(line)
    legacy = path.parent / "corners" / f"{corner.process}.spice"
    special = re.findall(r'^\.include\s+"([^"]*/sky130_fd_pr__special_[np]fet_01v8[^"/]*)"\s*$',
                         legacy.read_text() if legacy.is_file() else "", re.M)
    if len(special) != 4:
        raise SpiceError(f"{legacy} names {len(special)} files of the narrow special FETs, not 4")
    lines += [f".include {(legacy.parent / name).resolve()}" for name in special]
    return "\n".join(lines) + f"\n.temp {corner.temp}\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode with one thread; returns the log. Any error in the log fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        line = next((line for line in log.splitlines() if ERRORS.search(line)), f"exit status {done.returncode}")
        raise SpiceError(f"ngspice failed on {path}: {line.strip()}")
    return log


def read_columns(path, names):
    """Vectors written by `wrdata path v1 v2 ...`: a time column before each value column."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number} is not a row of numbers") from None
        if not all(np.isfinite(row)):
            raise SpiceError(f"{path}:{number} holds a value that is not finite")
        if len(row) != 2 * len(names):
            raise SpiceError(f"{path}:{number} has {len(row)} columns, not {2 * len(names)}")
        rows.append(row)
    if len(rows) < 3:
        raise SpiceError(f"{path} holds {len(rows)} time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_values(log, names):
    """name = value lines that `print` leaves in a log, one value for each name."""
    found = {}
    for name in names:
        match = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(match) != 1:
            raise SpiceError(f"the log has {len(match)} values of {name}, not one")
        try:
            found[name] = float(match[0])
        except ValueError:
            raise SpiceError(f"{name} = {match[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise SpiceError(f"{name} = {match[0]} is not finite")
    return found


def crossing(time, wave, level, rising, after=0.0, before=None):
    """The first time after `after` (and before `before`) that the wave passes the level in one direction."""
    before = time[-1] if before is None else before
    above = wave >= level
    for index in range(1, len(time)):
        if time[index] < after or time[index - 1] >= before:
            continue
        if (rising and not above[index - 1] and above[index]) or (not rising and above[index - 1] and not above[index]):
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if after <= found <= before:
                return float(found)
    raise MeasureError(f"the wave never {'rises' if rising else 'falls'} through {level:.4g} V "
                       f"between {after * 1e9:.4g} ns and {before * 1e9:.4g} ns")


def integral(time, wave, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated; an end that a printed stop
    time rounds past the run's last point by under a picosecond is taken at that point."""
    if time[-1] < stop <= time[-1] + 1e-12:
        stop = float(time[-1])
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"[{start:.4g}, {stop:.4g}] s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def edge(time, before, after, vdd, rising, start, stop):
    """50 % delay from an input edge to an output edge, and the output's 20-80 % transition."""
    begin = crossing(time, before, vdd / 2, rising[0], start, stop)
    middle = crossing(time, after, vdd / 2, rising[1], start, stop)
    low = crossing(time, after, 0.2 * vdd, rising[1], start, stop)
    high = crossing(time, after, 0.8 * vdd, rising[1], start, stop)
    return middle - begin, abs(high - low)


def settled(time, wave, vdd, high, at):
    """Whether the wave sits within 10 % of its rail at time `at`."""
    level = float(np.interp(at, time, wave))
    return level >= 0.9 * vdd if high else level <= 0.1 * vdd
