#!/usr/bin/env python3
"""Gradient study of the unary array on the model"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_model as model  # noqa: E402
from idac_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout/unary_array.tcl"
UNARY = 31
COLUMNS = 4
ROWS = 32

# Gradient sizes: the linear one spans 1 % over the array's height or
# diagonal, the parabolic one rises by 1 % from the centre to a corner.
GRADIENT_PCT = 1.0


def read_placement(path=LAYOUT):
    """Quarter places (x, y) in um of each unary cell in switching order, from the layout script."""
    text = Path(path).read_text()
    found = re.search(r"^set placement \{(.*?)^\}", text, re.S | re.M)
    if not found:
        raise MeasureError(f"{path}: no placement table")
    sizes = {}
    for name in ("site_x", "site_y"):
        match = re.search(rf"^set {name} ([0-9.]+)$", text, re.M)
        if not match:
            raise MeasureError(f"{path}: no {name}")
        sizes[name] = float(match.group(1))
    words = found.group(1).split()
    if len(words) % 3:
        raise MeasureError(f"{path}: the placement table is not in threes")
    places = {}
    for cell, side, offset in zip(words[0::3], words[1::3], words[2::3]):
        if side not in ("inner", "outer") or not offset.isdigit():
            raise MeasureError(f"{path}: unreadable placement entry {cell} {side} {offset}")
        columns = (1, 2) if side == "inner" else (0, 3)
        rows = (16 + int(offset), 15 - int(offset))
        # Same place rule as the script: mirror images about both centre lines
        places[cell] = [((column - 1.5) * sizes["site_x"], (row - 15.5) * sizes["site_y"])
                        for row in rows for column in columns]
    cells = [str(k) for k in range(UNARY)]
    missing = [cell for cell in cells if cell not in places]
    if missing:
        raise MeasureError(f"{path}: cells {missing} are not placed")
    all_places = [place for quarters in places.values() for place in quarters]
    if len(set(all_places)) != COLUMNS * ROWS:
        raise MeasureError(f"{path}: the table does not fill the {COLUMNS * ROWS} quarter sites once each")
    return [places[cell] for cell in cells], sizes


def raster_placement(sizes):
    """Cell k on row k, its four quarters side by side, switched in row order."""
    return [[((column - 1.5) * sizes["site_x"], (row - 15.5) * sizes["site_y"]) for column in range(COLUMNS)]
            for row in range(UNARY)]


def gradients(sizes):
    """Relative current of a unit at (x, y), for each gradient of the study."""
    half_height = ROWS / 2 * sizes["site_y"]
    half_width = COLUMNS / 2 * sizes["site_x"]
    corner = np.hypot(half_width, half_height)
    share = GRADIENT_PCT / 100
    return {
        "linear along the columns": lambda x, y: 1 + share / 2 * y / half_height,
        "linear along the diagonal": lambda x, y: 1 + share / 2 * (x / half_width + y / half_height) / 2,
        "parabolic from the centre": lambda x, y: 1 + share * (x * x + y * y) / corner ** 2,
    }


def cell_factors(placement, gradient):
    """Mean relative current of each cell's quarters."""
    return np.array([np.mean([gradient(x, y) for x, y in quarters]) for quarters in placement])


def parameters_for(factors):
    """Model parameters with the unary cells scaled; the binary cells take the array's mean."""
    parameters = model.ideal_parameters()
    for k, factor in enumerate(factors):
        parameters[f"cell_current_{k}"] *= factor
    mean = float(np.mean(factors))
    for b in range(5):
        parameters[f"cell_current_{UNARY + b}"] *= mean
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="gradient study of the unary array on the model")
    parser.add_argument("--out", required=True, help="folder for the model runs and the table")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        drawn, sizes = read_placement()
        orders = {"hierarchical symmetrical (drawn)": drawn, "raster": raster_placement(sizes)}
        binary = model.compile_model(folder)
        lines = ["gradient | order | inl_max_lsb | worst code"]
        for gradient_name, gradient in gradients(sizes).items():
            for order_name, placement in orders.items():
                path = folder / "gradient.params"
                model.write_parameters(path, parameters_for(cell_factors(placement, gradient)),
                                       [f"{gradient_name}, {order_name}"])
                value, where = model.inl_figures(model.run_model(path, list(range(1024)), folder, binary))
                line = f"{gradient_name} | {order_name} | {abs(value):.4f} | {where}"
                print(line, flush=True)
                lines.append(line)
        (folder / "gradient.txt").write_text("\n".join(lines) + "\n")
    except MeasureError as error:
        print(f"gradient error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
