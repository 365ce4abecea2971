import contextlib
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bowl import characterise, describe, figures, layout, lef, proof, spice  # noqa: E402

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


# The study's plain deck, run from the repository root on the study's base point, which is drawn and extracted
# first, because the library's bowl_ptm_1 no longer has the base's sizes
STUDY_DECKS = {"base": "benches/study_base.sp"}
STUDY_NETLIST = "build/study/bowl_ptm_1_base/extracted/bowl_ptm_1_base.spice"


def fo4_deck(folder):
    """The library's bowl_ptm_1 on its FO4 deck at tt, as the proof runs the deck."""
    with contextlib.chdir(ROOT):
        if not (ROOT / "build/gds/bowl_ptm_1.gds").is_file():
            subprocess.run(["make", "drawing"], check=True, capture_output=True)
        netlist = figures.extracted(["bowl_ptm_1"])["bowl_ptm_1"]
        library = characterise.subckt_ports("cells/bowl_ptm_1.spice", "bowl_ptm_1")
        return proof.run_deck(Path("benches/fo4_ptm.sp"), "bowl_ptm_1", "bowl_ptm_1", netlist, None,
                              spice.CORNERS["tt"], library, folder)


# The real cells take up to half a minute each to route, the study's deck a third and the FO4 deck ten
# seconds, so all start with the test run and go on beside the modules before the ones that wait on them
@pytest.fixture(scope="session", autouse=True)
def started(request, tmp_path_factory):
    wanted = {name for item in request.session.items for name in item.fixturenames}
    folder = tmp_path_factory.mktemp("library")
    pool = ProcessPoolExecutor(len(DRAWN) + 1)
    drawings = {name: pool.submit(draw, name, folder) for name in DRAWN} if "library" in wanted else {}
    fo4 = pool.submit(fo4_deck, tmp_path_factory.mktemp("fo4_ptm")) if "fo4_ptm" in wanted else None
    decks = {}
    if "logs" in wanted:
        (ROOT / STUDY_NETLIST).unlink(missing_ok=True)
        decks = {name: subprocess.Popen(f"{sys.executable} -m bowl.study --base && ngspice -b {deck}", shell=True,
                                        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                 for name, deck in STUDY_DECKS.items()}
    vector = subprocess.Popen(["ngspice", "-b", "benches/counter_vector.sp"], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True) if "counter_vector" in wanted else None
    yield SimpleNamespace(drawings=drawings, decks=decks, fo4=fo4, vector=vector)
    for process in list(decks.values()) + ([vector] if vector else []):
        if process.poll() is None:
            process.kill()
        process.communicate()
    pool.shutdown(cancel_futures=True)


@pytest.fixture(scope="session")
def library(started):
    return {name: future.result() for name, future in started.drawings.items()}


@pytest.fixture(scope="session")
def fo4_ptm(started):
    return started.fo4.result()


@pytest.fixture(scope="session")
def counter_vector(started):
    out, err = started.vector.communicate()
    return started.vector.returncode, out + err
