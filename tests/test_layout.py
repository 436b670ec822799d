"""Layout script tests: the drawn array and its planted centroid bug"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, patch=None):
    """Run the layout script, optionally with a planted bug, in a copy."""
    copy = tmp_path / "src"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout/unary_array.tcl", copy / "layout")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy, check=True)
    out = tmp_path / "build"
    out.mkdir()
    env = dict(os.environ, OUT_DIR=str(out), PDK="ihp-sg13g2")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                          str(copy / "layout/unary_array.tcl")],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, timeout=300)
    return run.stdout + run.stderr, out / "unary_array.gds"


def test_drawn_array_centroid_holds(tmp_path):
    log, gds = draw(tmp_path)
    assert "every cell's centroid within 5 nm of the array centre, 128 quarter sites filled" in log
    assert gds.stat().st_size > 0


def test_magic_is_installed():
    assert shutil.which("magic"), "Magic is needed to draw the array"


def test_centroid_off_by_one_stops_the_script(tmp_path):
    log, gds = draw(tmp_path, "centroid_off_by_one.patch")
    assert "common centroid fails for 31 cells, 124 of 128 quarter sites filled" in log
    assert "cell 0 centroid is 0.000, -2.200 um from the centre" in log
    assert not gds.exists()
