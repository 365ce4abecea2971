"""Cell schematics, written from the description and never from the layout."""

import os
from pathlib import Path


def origin(cell):
    """The description's path from the working folder, or its file name where it lies outside."""
    if not cell.source:
        return "its description"
    relative = os.path.relpath(cell.source)
    return Path(cell.source).name if relative.startswith("..") else Path(relative).as_posix()


def netlist(cell):
    lines = [f"* {cell.name}: generated from {origin(cell)} by bowl.schematic; do not edit",
             f".subckt {cell.name} {' '.join(cell.port_order)}"]
    for device in cell.devices:
        multiplier = f" m={device.nf}" if device.nf > 1 else ""
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w:g} l={device.l:g}{multiplier}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(cell))
    return path
