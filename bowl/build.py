"""Command line: draw cells and write their views.

    python3 -m bowl.build [--only VIEWS] [--out FOLDER] cells/NAME.py ...

Views: gds (FOLDER/gds, with NAME.rows in the schematics' folder where the order was searched),
schematic (cells/), lef (lef/), verilog (verilog/).
"""

import argparse
import sys
from pathlib import Path

from . import describe, layout, lef, schematic, verilog

VIEWS = ("gds", "schematic", "lef", "verilog")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowl.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--only", default=",".join(VIEWS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--verilog", default="verilog")
    parser.add_argument("--sites", type=int, default=None, help="draw at this width instead of the description's")
    options = parser.parse_args(argv)
    views = options.only.split(",")
    for view in views:
        if view not in VIEWS:
            parser.error(f"unknown view {view}; choose from {', '.join(VIEWS)}")
    for path in options.cells:
        cell = describe.load(path)
        if options.sites is not None:
            cell.sites = options.sites
        gds = Path(options.out) / "gds" / f"{cell.name}.gds"
        if "gds" in views:
            drawn = layout.draw(cell)
            layout.write_gds(drawn, gds)
            if drawn.searched:
                layout.write_rows(drawn, options.schematics)
        if "schematic" in views:
            schematic.write(cell, options.schematics)
        if "verilog" in views and cell.kind == "logic":
            verilog.write(cell, options.verilog)
        if "lef" in views:
            lef.write(gds, cell, options.lef)
            lef.write_site(options.lef)
        print(f"{cell.name}: {', '.join(views)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
