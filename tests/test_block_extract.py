import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bowl import counter, spice
from test_block import SOURCE, instances

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "block" / "extracted" / "bowl_counter.spice"
VDD = 1.8
# Magic gives an nfet narrower than 0.42 um as the special model, as in the cells' own extracted netlists
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}

INPUTS = counter.INPUTS
PORTS = ["A", "A_N", "B", "B_N", "C", "C_N", "D", "D_N", "CIN", "CIN_N", "S", "S_N", "CO", "CO_N", "COUT",
         "COUT_N", "S2", "S2_N", "CO2", "CO2_N", "COUT2", "COUT2_N", "SPARE", "VPWR", "VGND"]


def expected(a, b, c, d, cin):
    """Every output of the block: the first copy, the second on A = S, B = CO, CIN = COUT and C = D = 0, and
    the spare chain's 0."""
    first = counter.outputs(a << 3 | b << 2 | c << 1 | d, cin)
    second = counter.outputs(first["S"] << 3 | first["CO"] << 2, first["COUT"])
    renamed = {rail.replace("_N", "2_N") if rail.endswith("_N") else f"{rail}2": bit for rail, bit in second.items()}
    return first | renamed | {"SPARE": 0}


# netlist reading
def cards(text):
    """The netlist's lines with continuations joined and comments left out."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"no extracted block: {NETLIST.relative_to(ROOT)} is missing; build it with `make block` and "
                    "run the tests again", pytrace=False)
    return cards(NETLIST.read_text())


def body(lines):
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    assert len(heads) == 1, f"the netlist holds {len(heads)} subcircuits, not one"
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    assert ends and ends[0] > heads[0], "the subcircuit has no .ends"
    return lines[heads[0]], lines[heads[0] + 1:ends[0]]


def schematic_devices(cell):
    """Transistors of a cell's schematic, each finger counted."""
    count = 0
    for line in cards((ROOT / "cells" / f"{cell}.spice").read_text()):
        if line[0] in "XxMm" and "sky130_fd_pr__" in line:
            fingers = re.search(r"\bm=(\d+)", line)
            count += int(fingers.group(1)) if fingers else 1
    return count


def test_extracted_netlist_is_the_block_with_its_supplies():
    head, _ = body(extracted())
    assert head.split()[1] == "bowl_counter"
    assert head.split()[2:] == PORTS


def test_extracted_netlist_holds_kit_devices_and_wire_capacitors():
    _, elements = body(extracted())
    devices = [line.split() for line in elements if line[0] in "Xx"]
    capacitors = [line.split() for line in elements if line[0] in "Cc"]
    assert len(devices) + len(capacitors) == len(elements), "the subcircuit holds more than devices and capacitors"
    assert {words[5] for words in devices} <= KIT_DEVICES
    wanted = sum(schematic_devices(cell) for cell in instances(SOURCE.read_text()).values())
    assert len(devices) == wanted
    assert len(capacitors) > 0


def operating_points():
    """Every output's voltage at the DC operating point of each A B C D with CIN low, from one ngspice run."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    nodes = {port: port.lower() for port in PORTS} | {"VGND": "0"}
    lines = ["* bowl_counter extracted, at its DC operating points with CIN low", spice.models(spice.CORNERS["tt"]),
             f".include {NETLIST}", f"vpwr {nodes['VPWR']} 0 {VDD}", f"vcin {nodes['CIN']} 0 0",
             f"vcin_n {nodes['CIN_N']} 0 {VDD}"]
    lines += [f"v{name.lower()}{rail} {name.lower()}{rail} 0 0" for name in INPUTS for rail in ("", "_n")]
    lines += [f"xblock {' '.join(nodes[port] for port in PORTS)} bowl_counter", ".control"]
    outputs = PORTS[PORTS.index("S"):PORTS.index("VPWR")]
    for value in range(16):
        for index, name in enumerate(INPUTS):
            bit = (value >> (3 - index)) & 1
            lines += [f"alter v{name.lower()} dc = {bit * VDD}", f"alter v{name.lower()}_n dc = {(1 - bit) * VDD}"]
        lines += ["op", f"echo vector {value}", "print " + " ".join(f"v({nodes[port]})" for port in outputs)]
    lines += ["quit", ".endc", ".end"]
    done = subprocess.run(["ngspice", "-b"], input="\n".join(lines) + "\n", capture_output=True, text=True,
                          cwd=NETLIST.parent)
    found, vector = {}, None
    for line in done.stdout.splitlines():
        if match := re.match(r"vector (\d+)$", line.strip()):
            vector = int(match.group(1))
            found[vector] = {}
        elif (match := re.match(r"v\((\w+)\) = (\S+)$", line.strip())) and vector is not None:
            found[vector][match.group(1)] = float(match.group(2))
    if done.returncode != 0 or len(found) != 16 or any(len(points) != len(outputs) for points in found.values()):
        raise RuntimeError(f"ngspice gave {len(found)} of 16 operating points:\n{done.stdout[-2000:]}"
                           f"{done.stderr[-2000:]}")
    return {value: {port: points[nodes[port]] for port in outputs} for value, points in found.items()}


def test_operating_points_give_the_counter_function():
    extracted()
    wrong = []
    for value, volts in operating_points().items():
        a, b, c, d = ((value >> (3 - index)) & 1 for index in range(4))
        for port, bit in expected(a, b, c, d, 0).items():
            if abs(volts[port] - bit * VDD) > 0.1 * VDD:
                wrong.append(f"A B C D = {a}{b}{c}{d}: {port} at {volts[port]:.3f} V, not {bit}")
    assert wrong == []
