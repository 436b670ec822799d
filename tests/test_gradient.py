"""Gradient study tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import idac_gradient as study  # noqa: E402
from idac_measure import MeasureError  # noqa: E402


def test_every_drawn_cell_has_its_centroid_at_the_centre():
    print("reading the placement table")
    placement, _ = study.read_placement()
    assert len(placement) == 31
    for quarters in placement:
        assert len(quarters) == 4
        assert np.allclose(np.mean(quarters, axis=0), 0.0, atol=1e-9)


def test_linear_gradients_cancel_in_every_drawn_cell():
    placement, sizes = study.read_placement()
    for name, gradient in study.gradients(sizes).items():
        if name.startswith("linear"):
            assert np.allclose(study.cell_factors(placement, gradient), 1.0, atol=1e-12)


def test_raster_order_follows_a_gradient_along_the_columns():
    _, sizes = study.read_placement()
    gradient = study.gradients(sizes)["linear along the columns"]
    factors = study.cell_factors(study.raster_placement(sizes), gradient)
    assert np.all(np.diff(factors) > 0)
    # Row 0 sits 15.5 rows below the centre, so 0.5 % of 15.5 / 16 low
    assert factors[0] == pytest.approx(1 - 0.005 * 15.5 / 16, abs=1e-12)


def test_parabolic_gradient_raises_outer_cells_more():
    placement, sizes = study.read_placement()
    factors = study.cell_factors(placement, study.gradients(sizes)["parabolic from the centre"])
    # Cell 0 is next to the centre in the inner columns, cell 3 far out in the outer ones
    assert factors[3] > factors[0] > 1.0


def test_a_table_with_a_missing_cell_is_refused(tmp_path):
    text = study.LAYOUT.read_text().replace("    28 inner  7", "    spare2 inner  7")
    (tmp_path / "unary_array.tcl").write_text(text)
    with pytest.raises(MeasureError):
        study.read_placement(tmp_path / "unary_array.tcl")


def test_a_garbled_entry_is_refused(tmp_path):
    text = study.LAYOUT.read_text().replace("16 inner  4", "16 middle  4")
    (tmp_path / "unary_array.tcl").write_text(text)
    with pytest.raises(MeasureError):
        study.read_placement(tmp_path / "unary_array.tcl")
