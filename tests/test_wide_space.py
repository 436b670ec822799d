"""Tests of the wide-metal spacing check, with drawn cases of known answer"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import wide_space  # noqa: E402
from test_layout import draw  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER = {"M1": 8, "M2": 10, "M3": 30, "M4": 50}


def gds(tmp_path, boxes, name="case"):
    """A one-cell GDS of (metal, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for metal, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(LAYER[metal], 0)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def counts(tmp_path, boxes):
    found = wide_space.violations(gds(tmp_path, boxes), wide_space.load_rules(PDK_ROOT))
    return {name: len(places) for name, places in found.items() if places}


def pair(metal, low_width, gap, high_width, run=4.0, length=4.0):
    """Two horizontal lines length long, the lower one low_width high, gap apart, overlapping by run."""
    return [(metal, 0.0, 0.0, length, low_width),
            (metal, length - run, low_width + gap, 2 * length - run, low_width + gap + high_width)]


def test_two_wide_lines_too_close_count_once(tmp_path):
    assert counts(tmp_path, pair("M2", 0.5, 0.23, 0.5)) == {"M2.e": 1}


def test_two_wide_lines_far_enough(tmp_path):
    assert counts(tmp_path, pair("M2", 0.5, 0.25, 0.5)) == {}


def test_two_narrow_lines_are_not_wide(tmp_path):
    assert counts(tmp_path, pair("M2", 0.3, 0.22, 0.3)) == {}


@pytest.mark.parametrize("low, high", [(0.5, 0.3), (0.3, 0.5)])
def test_one_wide_line_is_enough_in_either_order(tmp_path, low, high):
    assert counts(tmp_path, pair("M2", low, 0.22, high)) == {"M2.e": 1}


@pytest.mark.parametrize("run, expected", [(0.9, {}), (1.1, {"M2.e": 1})])
def test_parallel_run(tmp_path, run, expected):
    assert counts(tmp_path, pair("M2", 0.5, 0.22, 0.5, run=run)) == expected


def test_place_is_the_gap(tmp_path):
    found = wide_space.violations(gds(tmp_path, pair("M2", 0.5, 0.22, 0.5)), wide_space.load_rules(PDK_ROOT))
    assert found["M2.e"] == [pytest.approx((2.0, 0.61))]


def test_metal1_rule(tmp_path):
    assert counts(tmp_path, pair("M1", 0.35, 0.2, 0.35)) == {"M1.e": 1}
    assert counts(tmp_path, pair("M1", 0.3, 0.2, 0.3)) == {}


def test_rule_follows_the_layer(tmp_path):
    assert counts(tmp_path, pair("M3", 0.5, 0.22, 0.5)) == {"M3.e": 1}


def test_very_wide_lines(tmp_path):
    assert counts(tmp_path, pair("M4", 12.0, 0.5, 12.0, run=11.0, length=30.0)) == {"M4.f": 1}
    assert counts(tmp_path, pair("M4", 12.0, 0.5, 12.0, run=9.0, length=30.0)) == {}
    assert counts(tmp_path, pair("M4", 8.0, 0.5, 8.0, run=20.0, length=30.0)) == {}


def test_command_exit_status(tmp_path):
    bad = gds(tmp_path, pair("M2", 0.5, 0.22, 0.5), "bad")
    good = gds(tmp_path, pair("M2", 0.5, 0.25, 0.5), "good")
    tool = [sys.executable, str(ROOT / "tools/wide_space.py")]
    run = subprocess.run(tool + [str(bad)], capture_output=True, text=True)
    assert run.returncode == 1 and "wide_space: M2.e: 1 at (2, 0.61)" in run.stdout
    assert subprocess.run(tool + [str(good)], capture_output=True).returncode == 0


@pytest.mark.parametrize("content", [None, b"garbled, not a GDS"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "x.gds"
    if content is not None:
        path.write_bytes(content)
    run = subprocess.run([sys.executable, str(ROOT / "tools/wide_space.py"), str(path)], capture_output=True, text=True)
    assert run.returncode == 2 and "error" in run.stderr


def test_unknown_top_cell_fails(tmp_path):
    with pytest.raises(wide_space.CheckError):
        wide_space.violations(gds(tmp_path, pair("M2", 0.5, 0.25, 0.5)), wide_space.load_rules(PDK_ROOT), "nocell")


def test_rule_values_missing_fails(tmp_path):
    rules = tmp_path / wide_space.RULES_JSON
    rules.parent.mkdir(parents=True)
    rules.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    with pytest.raises(wide_space.CheckError):
        wide_space.load_rules(tmp_path)
    with pytest.raises(wide_space.CheckError):
        wide_space.load_rules(tmp_path / "nokit")


def test_drawn_array_keeps_wide_metal_spacing(tmp_path):
    log, path = draw(tmp_path)
    found = wide_space.violations(path, wide_space.load_rules(PDK_ROOT), "unary_array")
    assert {name: places for name, places in found.items() if places} == {}


def test_planted_narrow_strap_gap_is_found(tmp_path):
    log, path = draw(tmp_path, "narrow_strap_gap.patch")
    found = wide_space.violations(path, wide_space.load_rules(PDK_ROOT), "unary_array")
    assert {name: len(places) for name, places in found.items() if places} == {"M2.e": 159}
