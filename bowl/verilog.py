"""Functional Verilog models of the logic cells, with supply ports under USE_POWER_PINS as in the kit."""

import re
from pathlib import Path


def expression(text):
    """The description's function as a Verilog expression, its constants one bit wide."""
    return re.sub(r"\b([01])\b", r"1'b\1", re.sub(r"!", "~", text))


def model(cell, delays=None):
    """The module; `delays` maps (input, output) to (rise, fall) in ns for a specify block."""
    signals = list(cell.ports)
    lines = [f"// {cell.name}: generated from its description by bowl.verilog; do not edit",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             f"module {cell.name} ("]
    lines += [f"    {port}," for port in signals[:-1]] + [f"    {signals[-1]}"] if signals else []
    lines += ["`ifdef USE_POWER_PINS"] + [f"    , {port}" for port in cell.power] + ["`endif", ");"]
    lines += [f"    {cell.ports[port]} wire {port};" for port in signals]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout wire {port};" for port in cell.power] + ["`endif"]
    lines += [f"    assign {output} = {expression(function)};" for output, function in cell.function.items()]
    if delays:
        lines += ["    specify"]
        lines += [f"        ({pin} => {output}) = ({rise:.4f}, {fall:.4f});" for (pin, output), (rise, fall) in delays.items()]
        lines += ["    endspecify"]
    lines += ["endmodule", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def write(cell, folder, delays=None):
    path = Path(folder) / f"{cell.name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model(cell, delays))
    return path
