"""doc/render.py: refuses a missing, garbled or empty GDS and draws bowl_ptm_1."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
RENDER = ROOT / "doc" / "render.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def render(gds, png):
    return subprocess.run([sys.executable, str(RENDER), str(gds), str(png)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


def no_cell(path):
    gdstk.Library().write_gds(str(path))


def empty_cell(path):
    library = gdstk.Library()
    library.new_cell("bowl_empty")
    library.write_gds(str(path))


def garbled(path):
    path.write_bytes(b"this is not a GDS stream\n" * 8)


@pytest.mark.parametrize("make", [None, no_cell, empty_cell, garbled], ids=["missing", "no_cell", "empty_cell", "garbled"])
def test_bad_gds_fails_without_an_image(tmp_path, make):
    gds = tmp_path / "input.gds"
    if make:
        make(gds)
    png = tmp_path / "out.png"
    result = render(gds, png)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert str(gds) in result.stderr
    assert not png.exists()


def test_ptm_renders(tmp_path):
    gds = ROOT / "build" / "gds" / "bowl_ptm_1.gds"
    if not gds.exists():
        subprocess.run(["make", "-C", str(ROOT), "build/stamp/bowl_ptm_1"], check=True, capture_output=True, timeout=300)
    png = tmp_path / "bowl_ptm_1.png"
    result = render(gds, png)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    width = int.from_bytes(data[16:20], "big")
    assert width == 1600
    assert png.stat().st_size > 0
