"""Cell schematics, written from the description and never from the layout."""

from pathlib import Path


def netlist(cell):
    lines = [f"* {cell.name}: generated from cells/{Path(cell.source).name} "
             "by bowl.schematic; do not edit",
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
