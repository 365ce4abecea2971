import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bowl import describe, layout, lef  # noqa: E402

DRAWN = ("bowl_ptm_1", "bowl_xor2dr_1", "bowl_and2dr_1", "bowl_dly_1")


@pytest.fixture(scope="session")
def cases():
    return CASES


def draw(name, folder):
    cell = describe.load(ROOT / "cells" / f"{name}.py")
    drawing = layout.draw(cell)
    gds = layout.write_gds(drawing, folder / "gds" / f"{name}.gds")
    abstract = lef.write(gds, cell, folder / "lef")
    return SimpleNamespace(cell=cell, layout=drawing, gds=gds, lef=abstract)


# Each real cell takes several seconds to route, so the cells are drawn once for the whole test run,
# side by side
@pytest.fixture(scope="session")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    with ProcessPoolExecutor(len(DRAWN)) as pool:
        drawn = list(pool.map(draw, DRAWN, [folder] * len(DRAWN)))
    return dict(zip(DRAWN, drawn))
